* thresh-ager operating points of {{ cell }} over its input vectors
.lib "{{ models }}" {{ process }}
.include "{{ netlist }}"
.option temp={{ temp }}

* supplies
{% for port, volts in supplies %}
Vsupply_{{ port }} {{ port|lower }} 0 {{ volts }}
{% endfor %}

* inputs
{% for pin in inputs %}
Vin_{{ pin }} {{ pin|lower }} 0 0
{% endfor %}

Xdut {{ ports|join(' ')|lower }} {{ cell }}

.control
set num_threads=1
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
