* thresh-ager terminal currents of every transistor of {{ cell }} at {{ when }}
.include "{{ model_header }}"
.option temp={{ temp }} gmin={{ gmin }}

* the written netlist, each transistor's terminals behind 0 V sources
{{ subcircuit }}
* supplies
{% for port, volts in supplies %}
Vsupply_{{ port }} {{ port|lower }} 0 {{ volts }}
{% endfor %}

* inputs
{% for pin, volts in levels %}
Vin_{{ pin }} {{ pin|lower }} 0 {{ volts }}
{% endfor %}

Xdut {{ ports|join(' ')|lower }} {{ cell }}
{% if nodeset %}

* the latch state to hold
.nodeset{% for node, volts in nodeset %} v({{ node }})={{ volts }}{% endfor %}

{% endif %}

.control
set num_threads=1
set numdgt=12
* the leakage's options: no transient op, and the gmin above
optran 1 1 1 0 0 0
op
echo @@point {{ label }}
{% for name, vector in vectors %}
let {{ name }} = {{ vector }}
print {{ name }}
{% endfor %}
echo @@end {{ label }}
.endc
.end
