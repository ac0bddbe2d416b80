* interleaved MIM capacitor array {{ name }}, C1:C2 = {{ counts[0] }}:{{ counts[1] }} units of {{ unit }} um
.subckt {{ name }} T1 B1 T2 B2 VSS
{% for top, bottom in units %}
XC{{ loop.index0 }} {{ top }} {{ bottom }} cap_cmim w={{ unit }}u l={{ unit }}u
{% endfor %}
.ends {{ name }}
