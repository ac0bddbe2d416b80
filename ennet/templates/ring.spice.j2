* {{ kind }} guard ring {{ name }} around {{ inner }}
.subckt {{ name }} {{ ports | join(" ") }}
X{{ inner }} {{ pins | join(" ") }} {{ inner }}
.ends {{ name }}
