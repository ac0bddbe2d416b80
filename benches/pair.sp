pair: balance and input offset of the common-centroid pairs
* Both gates at one voltage and both drains at one voltage, the tail an ideal
* current source. The balance is the drain current difference over the mean.
* The offset of the NMOS pair (the gm1 pair) is the differential gate voltage
* that makes its two drain currents equal.

.param vcm=0.68 vcmp=0.45 vdrain=0.9 vdrainp=0.3 itail=20u

Vdd vdd 0 {vdd}
Vb b 0 0

* NMOS pair
Vd1 d1 0 {vdrain}
Vd2 d2 0 {vdrain}
Vcm cm 0 {vcm}
Vdiff diff 0 0
Eg1 g1 cm diff 0 0.5
Eg2 g2 cm diff 0 -0.5
Itail s 0 {itail}
Xdut d1 d2 g1 g2 s b pair_n

* PMOS pair
Vpd1 pd1 0 {vdrainp}
Vpd2 pd2 0 {vdrainp}
Vpg pg 0 {vcmp}
Iptail vdd ps {itail}
Xdutp pd1 pd2 pg pg ps vdd pair_p

.control
set num_threads=1
op
let i1 = -i(vd1)
let i2 = -i(vd2)
let imbalance_pct = 100 * abs(i1 - i2) / ((i1 + i2) / 2)
print imbalance_pct
let ip1 = i(vpd1)
let ip2 = i(vpd2)
let imbalance_pct = 100 * abs(ip1 - ip2) / ((ip1 + ip2) / 2)
print imbalance_pct

* find the balance point in a fine differential sweep
dc vdiff -0.02 0.02 0.0001
let delta = i(vd2) - i(vd1)
meas dc offset_v when delta=0
let offset_mv = -1000 * offset_v
print offset_mv
.endc
.end
