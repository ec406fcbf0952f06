* thresh-ager thresholds of the transistors of {{ cell }}
.include "{{ model_header }}"
.option temp={{ temp }}

* gate sweep, mirrored below ground for the PMOS devices
Vsweep sweep 0 0

{% for device in devices %}
* {{ device.label }}
Vdrain_{{ device.label }} {{ device.drain }} 0 {{ device.drain_volts }}
Egate_{{ device.label }} {{ device.gate_net }} 0 sweep 0 {{ device.gain }}
{% if device.gate_source %}
{{ device.gate_source }}
{% endif %}
{{ device.line }}

{% endfor %}
.control
set num_threads=1
dc Vsweep 0 {{ stop }} {{ step }}
{% for device in devices %}
echo @@point {{ device.label }}
let current = {{ device.current }}
meas dc vth WHEN current={{ device.target }}
echo @@end {{ device.label }}
{% endfor %}
.endc
.end
