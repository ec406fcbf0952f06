* thresh-ager ring {{ ring }}: {{ purpose }}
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

* side pins tied at their running levels
{% for node, volts in ties %}
V{{ node }} {{ node }} 0 {{ volts }}
{% endfor %}
{% endif %}

* the enable pin of the first stage: parked at the operating point{{ ", then released" if "PWL" in enable_source else "" }}
Venable {{ enable_node }} 0 {{ enable_source }}

* stages
{% for label, nodes, subckt in instances %}
{{ label }} {{ nodes|join(' ') }} {{ subckt }}
{% endfor %}
{% if capacitors %}

* wire capacitance of every ring node, as in the ring's SPEF
{% for name, node, farads in capacitors %}
{{ name }} {{ node }} 0 {{ farads }}
{% endfor %}
{% endif %}

.control
set num_threads=1
echo @@point ring
tran {{ step }} {{ stop }} 0 {{ step }}
{% for line in measures %}
meas tran {{ line }}
{% endfor %}
echo @@end ring
.endc
.end
