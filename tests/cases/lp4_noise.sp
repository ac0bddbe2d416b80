* Low-pass noise stand-in with a resistor on LP
.param noise_resistor = 10k

.subckt khn_lp4 vdd vss ibias vcm in lp
ribias ibias vss 50k

* The input runs straight into LP, so the noise analysis sees a unity gain.
vin in lp dc 0

* LP carries only the resistor to VCM
rlp lp vcm {noise_resistor}
.ends khn_lp4
