{% block title %}
* thresh-ager stage delays of {{ cell }}, {{ pin }} to {{ output }}
{% endblock %}
.include "{{ model_header }}"
{% for stage in stages %}
.include "{{ stage.netlist }}"
{% endfor %}
.option temp={{ temp }} {{ options }}

* supplies
{% for port, volts in supplies %}
Vsupply_{{ port }} {{ port|lower }} 0 {{ volts }}
{% endfor %}

* driven input: the header's driver waveform, rising then falling
Vin {{ pin|lower }} 0 PWL({{ pwl }})

{% for stage in stages %}
X{{ stage.label }} {{ stage.nodes|join(' ') }} {{ stage.cell }}
Cload_{{ stage.label }} {{ stage.output }} 0 {{ load }}
{% endfor %}

.control
set num_threads=1
{% block setup %}
{% endblock %}
{% for point in points %}
echo @@point {{ point.label }}
{% block alters scoped %}
{% endblock %}
tran {{ step }} {{ stop }} 0 {{ step }}
{% for stage in stages %}
{% for edge in edges %}
meas tran {{ stage.label }}_{{ edge.name }} TRIG v({{ pin|lower }}) VAL={{ edge.input_volts }} {{ edge.input }}=1 TARG v({{ stage.output }}) VAL={{ edge.output_volts }} {{ edge.name|upper }}=1
{% endfor %}
{% endfor %}
echo @@end {{ point.label }}
{% endfor %}
.endc
.end
