* Noise stand-in with a forward diode on LP
.param noise_diode_is = 40f

.subckt khn_biquad vdd vss ibias vcm in lp bp hp
ribias ibias vss 50k

* The input runs straight into LP, so the noise analysis sees a unity gain.
vin in lp dc 0

* The bench holds LP at VCM, so the diode from VDD sees exactly VDD - VCM. With no
* series resistance and no flicker coefficient its only noise is shot noise.
dshot vdd lp shot
.model shot d is={noise_diode_is}
.ends khn_biquad
