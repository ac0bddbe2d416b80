* Stand-in low-pass netlist of two ideal sections for the model fit's tests
* Both sections keep their f0 at any bias. They differ in f0, so that a swap shows.
* Each takes its IBIAS through a diode of Is 60 nA and n 3.3, so the pin holds two in parallel.
.param two_pi = 6.283185307179586
.model dbias d is=6e-8 n=3.3

.subckt ideal_section vdd vss ibias vcm in lp bp hp f0=1e6 q=0.70710678 ratio=2
.param gm1 = 75u
.param gm2 = {ratio*gm1}
.param cap1 = {gm1*q/(two_pi*f0)}
.param cap2 = {gm2/(q*two_pi*f0)}
rvdd vdd vss 1g
dbias ibias vss dbias
vin in p dc 0
c1 p hp {cap1}
gdamp p vcm p vcm {gm1}
gloop p vcm z vcm {gm2}
c2 z vss {cap2}
gz vcm z p vcm {gm1}
gbp vcm bp p vcm {gm1}
glp vcm lp z vcm {gm2}
.ends ideal_section

.subckt khn_lp4_s1 VDD VSS IBIAS VCM IN LP BP HP
x1 VDD VSS IBIAS VCM IN LP BP HP ideal_section f0=1.0e6 q=1.3066 ratio=2
.ends khn_lp4_s1

.subckt khn_lp4_s2 VDD VSS IBIAS VCM IN LP BP HP
x1 VDD VSS IBIAS VCM IN LP BP HP ideal_section f0=1.1e6 q=0.5412 ratio=4
.ends khn_lp4_s2

.subckt khn_lp4 VDD VSS IBIAS VCM IN LP
Xs1 VDD VSS IBIAS VCM IN MID VCM VSS khn_lp4_s1
Xs2 VDD VSS IBIAS VCM MID LP VCM VSS khn_lp4_s2
.ends khn_lp4
