* thresh-ager transients of {{ cell }}, {{ pin }} switching{% if output %} to {{ output }}{% endif %}

.include "{{ model_header }}"
.include "{{ netlist }}"
.option temp={{ temp }}{% if options %} {{ options }}{% endif %}

.param cl={{ points[0].load }}
{% for name, value in points[0].breaks %}
.param {{ name }}={{ value }}
{% endfor %}

* supplies
{% for port, volts in supplies %}
Vsupply_{{ port }} {{ port|lower }} 0 {{ volts }}
{% endfor %}

* side inputs held
{% for pin_name, volts in side %}
Vside_{{ pin_name }} {{ pin_name|lower }} 0 {{ volts }}
{% endfor %}

* driven input: the header's driver waveform, rising then falling
Vin {{ pin|lower }} 0 PWL({{ pwl }})

Xdut {{ ports|join(' ')|lower }} {{ cell }}
Cload {{ load_node }} 0 {cl}
{% if nodeset %}

* the level the latch holds at the start
.nodeset{% for node, volts in nodeset %} v({{ node }})={{ volts }}{% endfor %}

{% endif %}

.control
set num_threads=1
{% for point in points %}
echo @@point {{ point.label }}
alterparam cl={{ point.load }}
{% for name, value in point.breaks %}
alterparam {{ name }}={{ value }}
{% endfor %}
reset
tran {{ point.step }} {{ point.stop }} 0 {{ point.max_step }}
{% for measure in point.measures %}
meas tran {{ measure }}
{% endfor %}
echo @@end {{ point.label }}
{% endfor %}
.endc
.end
