{% extends "stage_delay.sp.j2" %}
{% block title %}
* thresh-ager delvto cross-check of {{ cell }}: gate sources against alter
{% endblock %}
{% block setup %}
* delvto of each instance as the kit's device subcircuit sets it, printed to the nV
set numdgt=12
echo @@point kit
{% for device in altered %}
let delvto_{{ device.name|lower }} = @{{ device.instance }}[delvto]
print delvto_{{ device.name|lower }}
{% endfor %}
echo @@end kit
{% endblock %}
{% block alters %}
{% for device in altered %}
alter @{{ device.instance }}[delvto] = delvto_{{ device.name|lower }} + ({{ point.changes[device.name] }})
let set_{{ device.name|lower }} = @{{ device.instance }}[delvto]
print set_{{ device.name|lower }}
{% endfor %}
{% endblock %}
