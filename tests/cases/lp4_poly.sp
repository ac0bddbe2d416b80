* Fourth-order low-pass stand-in with an odd polynomial from IN to LP
.param poly_cubic = 0
.param poly_quintic = 0

* The input current x, in microamperes, comes back at LP as
* x + poly_cubic*x^3 + poly_quintic*x^5, with no memory, so that the harmonics
* of a tone follow by hand.
.subckt khn_lp4 vdd vss ibias vcm in lp

* bias pin held at VSS
vbias ibias vss dc 0

* input read by a zero-volt source and copied to node x, 1 V for each microampere
vsense in vcm dc 0
bx x vss v = 1e6*i(vsense)

* output, current out of the pin
* The powers are written as products, because ngspice takes pow() of a negative
* base as that of its magnitude, which would make the cube an even function.
blp vcm lp i = 1e-6*(v(x) + {poly_cubic}*v(x)*v(x)*v(x) + {poly_quintic}*v(x)*v(x)*v(x)*v(x)*v(x))
.ends khn_lp4
