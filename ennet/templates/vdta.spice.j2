* VDTA {{ name }}: gm1 from P - N to Z and its copies, gm2 from Z - VCM to the X copies
.subckt {{ name }} {{ ports | join(" ") }}
{% for title, instances in groups.items() %}

* {{ title }}
{% for role, nets in instances.items() %}
X{{ role }} {{ nets | join(" ") }} {{ name }}_{{ role }}
{% endfor %}
{% endfor %}
.ends {{ name }}
