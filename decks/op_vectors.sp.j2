* thresh-ager operating points of {{ cell }} over its input vectors
.include "{{ model_header }}"
.include "{{ netlist }}"
.option temp={{ temp }} gmin={{ gmin }}

* supplies
{% for port, volts in supplies %}
Vsupply_{{ port }} {{ port|lower }} 0 {{ volts }}
{% endfor %}

* inputs
{% for pin in inputs %}
Vin_{{ pin }} {{ pin|lower }} 0 0
{% endfor %}

Xdut {{ ports|join(' ')|lower }} {{ cell }}
{% if nodeset %}

* the latch state to hold
.nodeset{% for node, volts in nodeset %} v({{ node }})={{ volts }}{% endfor %}

{% endif %}

.control
set num_threads=1
* no transient op: it would stop after 10 us, long before floating nodes settle on femtoamps
optran 1 1 1 0 0 0
{% for vector in vectors %}
echo @@point {{ vector.label }}
{% for pin, volts in vector.levels %}
alter Vin_{{ pin }} dc={{ volts }}
{% endfor %}
op
{% for net in nets %}
let n{{ loop.index }} = v({{ net.node }})
print n{{ loop.index }}
{% endfor %}
{% for port, volts in supplies %}
let i{{ loop.index }} = i(vsupply_{{ port|lower }})
print i{{ loop.index }}
{% endfor %}
echo @@end {{ vector.label }}
{% endfor %}
.endc
.end
