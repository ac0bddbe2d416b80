* KHN biquad stand-in that follows the IBIAS pin current
.param follow_nominal = 5u
.param follow_q = {1/sqrt(2)}
.param follow_lp_scale = 1
.param follow_bp_scale = 1
.param follow_damping = 1

* one ideal biquad section
* Every transconductance is scaled by level, the IBIAS pin current over its
* nominal value, and the damping one by level raised to damping. At the nominal
* current the section sits at f0 and q, f0 follows level and Q follows
* level^(1 - damping).
.subckt follow_section vss vcm level in lp bp f0=1e6 q=0.70710678 damping=1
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
bloop p vcm i = {gm2}*v(level, vss)*v(z, vcm)

* node z
c2 z vss {cap2}
bz vcm z i = {gm1}*v(level, vss)*v(p, vcm)

* outputs, current out of the pin
bbp vcm bp i = {gm1}*v(level, vss)*v(p, vcm)
blp vcm lp i = {gm2}*v(level, vss)*v(z, vcm)
.ends follow_section

* LP from one section and BP from another, each at its own share of 1 MHz
.subckt khn_biquad vdd vss ibias vcm in lp bp hp

* bias level
* Seed the level at 1, because at the zero first guess every section
* transconductance is zero and the operating point starts singular.
vbias ibias vss dc 0
hlevel level vss vbias {1/follow_nominal}
.nodeset v(level)=1

* input copied into both sections
vin in vcm dc 0
fcopy_lp vcm in_lp vin 1
fcopy_bp vcm in_bp vin 1

* sections, the unused outputs held at VCM
xlp vss vcm level in_lp lp bp_unused follow_section
+ f0={1e6*follow_lp_scale} q={follow_q} damping={follow_damping}
xbp vss vcm level in_bp lp_unused bp follow_section
+ f0={1e6*follow_bp_scale} q={follow_q} damping={follow_damping}
vbp_unused bp_unused vcm dc 0
vlp_unused lp_unused vcm dc 0
.ends khn_biquad
