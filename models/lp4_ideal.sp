* Fourth-order low-pass ideal model

* design point
* A testbench moves it by redefining these after the include, because ngspice
* keeps the last definition of a parameter. Section 1 takes the high Q (ideal_q2)
* and section 2 the low Q (ideal_q1), both at the cut-off ideal_fc.
.param ideal_fc = 1e6
.param ideal_q1 = 0.5412
.param ideal_q2 = 1.3066

* one KHN section
* gm2 is held at twice gm1, as in the biquad, so C1/C2 = Q^2/2.
.subckt lp4_ideal_section vss vcm in lp f0=1e6 q=0.70710678

* transconductances and capacitors
.param two_pi = 6.283185307179586
.param gm1 = 75u
.param gm2 = {2*gm1}
.param cap1 = {gm1*q/(two_pi*f0)}
.param cap2 = {gm2/(q*two_pi*f0)}

* input into node p
vin in p dc 0

* node p
c1 p vss {cap1}
gdamp p vcm p vcm {gm1}
gloop p vcm z vcm {gm2}

* node z
c2 z vss {cap2}
gz vcm z p vcm {gm1}

* output, current out of the pin
glp vcm lp z vcm {gm2}
.ends lp4_ideal_section

.subckt khn_lp4 vdd vss ibias vcm in lp
+ fc={ideal_fc} q1={ideal_q1} q2={ideal_q2}

* pin loads
rvdd vdd vss 1g
* Give the forced bias current a path to VSS, as the bias diode does.
ribias ibias vss 50k

* sections in cascade, the high-Q one first
* The LP current of section 1 flows into IN of section 2, which sits at VCM.
xfirst vss vcm in middle lp4_ideal_section f0={fc} q={q2}
xsecond vss vcm middle lp lp4_ideal_section f0={fc} q={q1}
.ends khn_lp4
