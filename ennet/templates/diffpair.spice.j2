* common-centroid differential pair {{ name }}
.subckt {{ name }} D1 D2 G1 G2 S B
{% for device in devices %}
XM{{ loop.index0 }} {{ device.d }} {{ device.g }} {{ device.s }} B {{ model }} w={{ w }}u l={{ l }}u ng=1
{% endfor %}
.ends {{ name }}
