* MIM capacitor {{ name }} from ennet.primitives.caps, {{ width }} by {{ length }} um
.subckt {{ name }} T B
XC0 T B cap_cmim w={{ width }}u l={{ length }}u
.ends {{ name }}
