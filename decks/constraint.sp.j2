* thresh-ager constraint probes of {{ cell }}, {{ data }} against {{ enable }}

.include "{{ model_header }}"
.include "{{ netlist }}"
.option temp={{ temp }}{% if options %} {{ options }}{% endif %}

{% for name, value in points[0].params %}
.param {{ name }}={{ value }}
{% endfor %}

* supplies
{% for port, volts in supplies %}
Vsupply_{{ port }} {{ port|lower }} 0 {{ volts }}
{% endfor %}

* data input: one edge, or a level held
Vdata {{ data|lower }} 0 PWL({{ data_wave }})

* enable input: the lower of a rising and a falling edge, so a pulse narrower than its ramps is a triangle
Venable_rise enable_rise 0 PWL({{ rise_wave }})
Venable_fall enable_fall 0 PWL({{ fall_wave }})
Benable {{ enable|lower }} 0 V=min(v(enable_rise), v(enable_fall))

Xdut {{ ports|join(' ')|lower }} {{ cell }}
Cload {{ output|lower }} 0 {{ load }}
{% if nodeset %}

* the latch state to hold
.nodeset{% for node, volts in nodeset %} v({{ node }})={{ volts }}{% endfor %}

{% endif %}

.control
set num_threads=1
{% for point in points %}
echo @@point {{ point.label }}
{% for name, value in point.params %}
alterparam {{ name }}={{ value }}
{% endfor %}
reset
tran {{ point.step }} {{ point.stop }} 0 {{ point.step }}
{% for measure in point.measures %}
meas tran {{ measure }}
{% endfor %}
echo @@end {{ point.label }}
{% endfor %}
.endc
.end
