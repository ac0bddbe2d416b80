* cascoded current mirror {{ name }}
.subckt {{ name }} {{ ports | join(" ") }}
{% for device in devices %}
XM{{ loop.index0 }} {{ device.d }} {{ device.g }} {{ device.s }} B {{ model }} w={{ w }}u l={{ device.l }}u ng=1
{% endfor %}
.ends {{ name }}
