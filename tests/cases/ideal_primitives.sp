* Ideal pair and mirror stand-ins with known errors

* NMOS pair: linear transconductors of 101 uS and 100 uS from drain to source
.subckt pair_n D1 D2 G1 G2 S B
g1 D1 S G1 S 101u
g2 D2 S G2 S 100u
.ends pair_n

* PMOS pair: 100 uS and 102 uS from source to drain
.subckt pair_p D1 D2 G1 G2 S B
g1 S D1 S G1 100u
g2 S D2 S G2 102u
.ends pair_p

* NMOS mirror: a 10 kohm diode, OUT1 at 1.01 and OUT2 at 2 x 0.995 of it
.subckt mirror_n IN OUT1 OUT2 S B
gdiode IN S IN S 100u
gout1 OUT1 S IN S 101u
gout2 OUT2 S IN S 199u
.ends mirror_n

* PMOS mirror: a 10 kohm diode from S, OUT1 at 0.98 and OUT2 at 1.003 of it
.subckt mirror_p IN OUT1 OUT2 S B
gdiode S IN S IN 100u
gout1 S OUT1 S IN 98u
gout2 S OUT2 S IN 100.3u
.ends mirror_p

* Cascoded NMOS mirror: a 10 kohm diode, OUT1 at 1.004 and OUT2 at 0.992 of it
.subckt cascode_n IN OUT1 OUT2 S B
gdiode IN S IN S 100u
gout1 OUT1 S IN S 100.4u
gout2 OUT2 S IN S 99.2u
.ends cascode_n

* Capacitor array: C1 of 1 pF and C2 of 4.04 pF, 10 fF from T1 to T2, 5 fF from T1 to VSS
.subckt cap_array T1 B1 T2 B2 VSS
c1 T1 B1 1p
c2 T2 B2 4.04p
c12 T1 T2 10f
c1s T1 VSS 5f
.ends cap_array
