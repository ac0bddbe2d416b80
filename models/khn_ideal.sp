* KHN biquad ideal model

* design point
* A testbench moves it by redefining these after the include, because ngspice
* keeps the last definition of a parameter.
.param ideal_f0 = 1e6
.param ideal_q = {1/sqrt(2)}
.param ideal_fpole = 0
.param ideal_poles = 1

* gm2 is held at twice gm1, so the default Q gives C2 = 4*C1 exactly.
.subckt khn_biquad vdd vss ibias vcm in lp bp hp
+ f0={ideal_f0} q={ideal_q} fpole={ideal_fpole} poles={ideal_poles}

* transconductances and capacitors
.param two_pi = 6.283185307179586
.param gm1 = 75u
.param gm2 = {2*gm1}
.param cap1 = {gm1*q/(two_pi*f0)}
.param cap2 = {gm2/(q*two_pi*f0)}

* pin loads
rvdd vdd vss 1g
* Stand in for the bias diode, so the forced bias current sees about 0.5 V.
ribias ibias vss 50k

* input into node p
vin in p dc 0

* stage poles
* With fpole > 0 each stage gets one pole at fpole, or two with poles = 2,
* shared by all of its copies (gm1 into z, -gm1 into p and BP; gm2 into p and
* LP), as a mirror pole at each stage output would do. A section whose
* capacitor is zero is a unity buffer.
.param cpole = {fpole > 0 ? 1/(two_pi*fpole*1k) : 0}
.param cpole_second = {poles > 1 ? cpole : 0}
gpole1 vcm p_first p vcm 1m
rpole1 p_first vcm 1k
cpole1 p_first vcm {cpole}
gpole1b vcm p_lag p_first vcm 1m
rpole1b p_lag vcm 1k
cpole1b p_lag vcm {cpole_second}
gpole2 vcm z_first z vcm 1m
rpole2 z_first vcm 1k
cpole2 z_first vcm {cpole}
gpole2b vcm z_lag z_first vcm 1m
rpole2b z_lag vcm 1k
cpole2b z_lag vcm {cpole_second}

* node p
c1 p hp {cap1}
gdamp p vcm p_lag vcm {gm1}
gloop p vcm z_lag vcm {gm2}

* node z
c2 z vss {cap2}
gz vcm z p_lag vcm {gm1}

* outputs, current out of the pin
gbp vcm bp p_lag vcm {gm1}
glp vcm lp z_lag vcm {gm2}
.ends khn_biquad
