* Published single-VDTA KHN model

* From "Current-mode KHN Filter Using Single VDTA", section "The proposed
* current-mode KHN filter", with C1 = C2 = 1 nF, IB1 = 50 uA and IB2 = 150 uA.
* Voltages are taken from node 0, and every output current flows out of its pin
* into a load that holds the pin at 0 V.
.subckt khn_published in lp bp hp

* thermal voltage at 27 C (300.15 K)
.param vt = {1.380649e-23*300.15/1.602176634e-19}

* bias and capacitors
.param ib1 = 50u
.param ib2 = 150u
.param cap1 = 1n
.param cap2 = 1n
.param gm1 = {ib1/(2*vt)}
.param gm2 = {ib2/(2*vt)}

* input into node p
vin in p dc 0

* node p
c1 p hp {cap1}
gdamp p 0 p 0 {gm1}
gloop p 0 z 0 {gm2}

* node z
c2 z 0 {cap2}
gz 0 z p 0 {gm1}

* outputs
gbp 0 bp p 0 {gm1}
glp 0 lp z 0 {gm2}
.ends khn_published
