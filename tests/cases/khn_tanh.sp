* KHN biquad ideal model with a tanh gm2 stage
.param tanh_tail = 10u

.subckt khn_biquad vdd vss ibias vcm in lp bp hp

* design point of the ideal model
.param two_pi = 6.283185307179586
.param f0 = 1e6
.param q = {1/sqrt(2)}
.param gm1 = 75u
.param gm2 = {2*gm1}
.param cap1 = {gm1*q/(two_pi*f0)}
.param cap2 = {gm2/(q*two_pi*f0)}
.param tail = {tanh_tail}

* pin loads
rvdd vdd vss 1g
ribias ibias vss 50k

* input into node p
vin in p dc 0

* node p
* Both gm2 copies follow i = tail*tanh(gm2*v/tail), as a differential pair does.
c1 p hp {cap1}
gdamp p vcm p vcm {gm1}
bloop p vcm i = {tail}*tanh({gm2}*v(z, vcm)/{tail})

* node z
c2 z vss {cap2}
gz vcm z p vcm {gm1}

* outputs, current out of the pin
gbp vcm bp p vcm {gm1}
blp vcm lp i = {tail}*tanh({gm2}*v(z, vcm)/{tail})
.ends khn_biquad
