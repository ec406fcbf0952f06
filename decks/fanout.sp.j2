{% block title %}
* thresh-ager fanout-of-four stage delay of {{ cell }}, {{ pin }} to {{ output }}
{% endblock %}
.include "{{ model_header }}"
.include "{{ netlist }}"
.option temp={{ temp }} {{ options }}

* supplies
{% for port, volts in supplies %}
Vsupply_{{ port }} {{ port|lower }} 0 {{ volts }}
{% endfor %}

* input of the first stage: the header's driver waveform, rising then falling
Vin {{ source }} 0 PWL({{ pwl }})

* driver, cell under test and its neighbours on the driver output, then its four loads
{% for stage in stages %}
X{{ stage.label }} {{ stage.nodes|join(' ') }} {{ cell }}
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
{% for edge in edges %}
meas tran dut_{{ edge.name }} TRIG v({{ input }}) VAL={{ edge.input_volts }} {{ edge.input }}=1 TARG v({{ target }}) VAL={{ edge.output_volts }} {{ edge.name|upper }}=1
{% endfor %}
meas tran dut_rise_transition TRIG v({{ target }}) VAL={{ slew_lower }} RISE=1 TARG v({{ target }}) VAL={{ slew_upper }} RISE=1
meas tran dut_fall_transition TRIG v({{ target }}) VAL={{ slew_upper }} FALL=1 TARG v({{ target }}) VAL={{ slew_lower }} FALL=1
echo @@end {{ point.label }}
{% endfor %}
.endc
.end
