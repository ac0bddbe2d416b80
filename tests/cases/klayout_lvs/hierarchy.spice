* a cell above an unused subcircuit, a kit MOS, a shorted dummy and a continued line
.subckt spare A B
XM0 A A B B sg13_lv_nmos w=1u l=1u ng=1
.ends spare
.subckt unit D G S B
XM0 D G S B sg13_lv_nmos
+ w=2u l=0.5u ng=1
XM1 B B B B sg13_lv_pmos w=2u l=0.5u ng=1
XC0 D S cap_cmim w=5u l=5u
.ends unit
.subckt top OUT IN VSS
Xunit OUT IN VSS VSS unit
.ends top
