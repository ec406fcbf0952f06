* thresh-ager path delays of {{ design }} from {{ start }}
.include "{{ model_header }}"
{% for path in netlists %}
.include "{{ path }}"
{% endfor %}
.option temp={{ temp }} {{ options }}

* supplies
{% for port, volts in supplies %}
Vsupply_{{ port|lower }} {{ port|lower }} 0 {{ volts }}
{% endfor %}
{% if ties %}

* constant pins
{% for node, volts in ties %}
V{{ node }} {{ node }} 0 {{ volts }}
{% endfor %}
{% endif %}
{% if held %}

* inputs held by the caller's sensitisation
{% for node, volts in held %}
Vhold_{{ node }} {{ node }} 0 {{ volts }}
{% endfor %}
{% endif %}

* start port: the header's driver waveform, rising then falling
Vstart {{ start_node }} 0 PWL({{ pwl }})

* cells
{% for label, nodes, subckt in instances %}
{{ label }} {{ nodes|join(' ') }} {{ subckt }}
{% endfor %}

* wires and port loads
{% for name, node, farads in capacitors %}
{{ name }} {{ node }} 0 {{ farads }}
{% endfor %}

.control
set num_threads=1
echo @@point path
tran {{ step }} {{ stop }} 0 {{ step }}
{% for line in measures %}
meas tran {{ line }}
{% endfor %}
echo @@end path
.endc
.end
