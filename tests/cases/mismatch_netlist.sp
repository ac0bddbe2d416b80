* mismatch switch cases, written by hand for tests/test_mismatch.py
.subckt vdta_load1a IN OUT1 S B
XM0 S B S B sg13_lv_pmos w=4.4u l=0.6u ng=1
XM3 IN B OUT1 B sg13_lv_pmos w=4.4u l=0.6u ng=1
XM1 IN IN S B sg13_lv_pmos w=4.4u l=0.6u ng=1
XM2 OUT1 IN S B sg13_lv_pmos
+ w=4.4u l=0.6u
+ ng=1
.ends vdta_load1a
.subckt vdta_bias IN OUT1 S B
XM0 IN IN S B sg13_lv_nmos w=2.75u l=8u ng=1 mm_ok=1
XM1 OUT1 IN S B
+ sg13_lv_nmos w=2.75u l=8u ng=1
.ends vdta_bias
.subckt khn_caps T1 B1 VSS
XC0 T1 B1 cap_cmim w=24.44u l=24.44u
.ends khn_caps
.subckt khn_biquad VDD VSS IBIAS OUT
Xbias IBIAS OUT VSS VSS vdta_bias
Xload1a OUT OUT VDD VDD vdta_load1a
Xcaps OUT VSS VSS khn_caps
.ends khn_biquad
