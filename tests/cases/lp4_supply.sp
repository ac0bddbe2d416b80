* Low-pass supply stand-in with known pin currents
.param supply_sink = 100u
.param supply_lp = 20u

.subckt khn_lp4 vdd vss ibias vcm in lp

* sink from VDD to VSS
isink vdd vss dc {supply_sink}

* current out of LP, drawn from VCM
ilp vcm lp dc {supply_lp}

* pin loads
ribias ibias vss 50k
rin in vcm 1meg
.ends khn_lp4
