{% extends "fanout.sp.j2" %}
{% block title %}
* thresh-ager fanout-of-four alter delvto check of {{ cell }}: every instance moved by its corner shift
{% endblock %}
{% block setup %}
* delvto of each instance as the kit's device subcircuit sets it, printed to the nV
set numdgt=12
echo @@point kit
{% for device in altered %}
let delvto_{{ device.name }} = @{{ device.instance }}[delvto]
print delvto_{{ device.name }}
{% endfor %}
echo @@end kit
{% endblock %}
{% block alters %}
{% for device in altered %}
alter @{{ device.instance }}[delvto] = delvto_{{ device.name }} + ({{ point.changes[device.device] }})
let set_{{ device.name }} = @{{ device.instance }}[delvto]
print set_{{ device.name }}
{% endfor %}
{% endblock %}
