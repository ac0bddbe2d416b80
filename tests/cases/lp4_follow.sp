* Fourth-order low-pass stand-in that follows the IBIAS pin current
.param follow_nominal = 5u
.param follow_fc = 1e6
.param follow_q1 = 0.5412
.param follow_q2 = 1.3066
.param follow_damping = 1
.param follow_tail = 1

* one ideal KHN section
* Every transconductance is scaled by level, the IBIAS pin current over its
* nominal value, and the damping one by level raised to damping. At the nominal
* current the section sits at f0 and q, f0 follows level and Q follows
* level^(1 - damping). Both gm2 copies follow i = level*tail*tanh(gm2*v/tail),
* as a differential pair whose tail follows the bias does. The default tail of
* 1 A keeps them linear.
.subckt follow_lp4_section vss vcm level in lp f0=1e6 q=0.70710678 damping=1 tail=1
.param two_pi = 6.283185307179586
.param gm1 = 75u
.param gm2 = {2*gm1}
.param cap1 = {gm1*q/(two_pi*f0)}
.param cap2 = {gm2/(q*two_pi*f0)}

* input into node p
vin in p dc 0

* node p
c1 p vss {cap1}
bdamp p vcm i = {gm1}*pow(v(level, vss), {damping})*v(p, vcm)
bloop p vcm i = {tail}*v(level, vss)*tanh({gm2}*v(z, vcm)/{tail})

* node z
c2 z vss {cap2}
bz vcm z i = {gm1}*v(level, vss)*v(p, vcm)

* output, current out of the pin
blp vcm lp i = {tail}*v(level, vss)*tanh({gm2}*v(z, vcm)/{tail})
.ends follow_lp4_section

* two sections in cascade, the high-Q one first and only its Q following damping
.subckt khn_lp4 vdd vss ibias vcm in lp

* bias level
* Seed the level at 1, because at the zero first guess every section
* transconductance is zero and the operating point starts singular.
vbias ibias vss dc 0
hlevel level vss vbias {1/follow_nominal}
.nodeset v(level)=1

xfirst vss vcm level in middle follow_lp4_section
+ f0={follow_fc} q={follow_q2} damping={follow_damping} tail={follow_tail}
xsecond vss vcm level middle lp follow_lp4_section
+ f0={follow_fc} q={follow_q1} damping=1 tail={follow_tail}
.ends khn_lp4
