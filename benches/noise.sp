KHN biquad LP output noise

* IBIAS and VCM come from the sizing, in build/spice/khn_bias.spice.

* supply, bias and reference
vdd VDD 0 {vdd}
vss VSS 0 0
ibias VDD IBIAS dc {ibias}
vref VCM VSS dc {vcm}

* input current into IN, the noise analysis' input
iin VCM IN dc 0 ac 1

* output loads
* The LP sense source's current is turned into a voltage by a unit CCVS, so the
* output noise in volts reads as the LP noise current in amperes.
vlp LP VCM dc 0
vbp BP VCM dc 0
vhp HP VSS dc 0
hlp lp_sense 0 vlp 1

xdut VDD VSS IBIAS VCM IN LP BP HP khn_biquad

.control
set num_threads=1
noise v(lp_sense) iin dec 50 1k 2meg

* integrated output noise over exactly 1 kHz to 2 MHz
setplot noise2
let lp_noise_na = 1e9 * onoise_total
print lp_noise_na
.endc

.end
