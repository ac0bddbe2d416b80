* a cell calling a device that is neither a kit device nor a subcircuit
.subckt top A B
XR0 A B rppd_typo w=1u l=2u
.ends top
