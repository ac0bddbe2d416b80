* interleaved MIM capacitor array {{ name }} from ennet.primitives.caps, C1:C2 = {{ counts[0] }}:{{ counts[1] }} units of {{ unit }} um in a dummy frame {{ frame }} um wide
.subckt {{ name }} T1 B1 T2 B2 VSS
{% for top, bottom, width, length in units %}
XC{{ loop.index0 }} {{ top }} {{ bottom }} cap_cmim w={{ width }}u l={{ length }}u
{% endfor %}
.ends {{ name }}
