Fourth-order low-pass LP output noise

* IBIAS and VCM come from the sizing, in build/spice/khn_lp4_bias.spice.

* tight Newton convergence, so that the figures do not depend on the start
.options reltol=1e-5

* supply, bias and reference
vdd VDD 0 {vdd}
vss VSS 0 0
ibias VDD IBIAS dc {ibias}
vref VCM VSS dc {vcm}

* input current into IN, the noise analysis' input
iin VCM IN dc 0 ac 1

* output load
* The LP sense source's current is turned into a voltage by a unit CCVS, so the
* output noise in volts reads as the LP noise current in amperes.
vlp LP VCM dc 0
hlp lp_sense 0 vlp 1

xdut VDD VSS IBIAS VCM IN LP khn_lp4

.control
set num_threads=1
* The sweep runs past 2 MHz, since a decade grid from 1 kHz does not land on
* it, and the density is integrated by trapezoids up to exactly 2 MHz.
noise v(lp_sense) iin dec 50 1k 2.1meg
setplot noise1
let frequency_hz = real(frequency)
let density = real(onoise_spectrum)^2
let last = length(frequency_hz) - 1
let power = 0
let k = 0
while k < last
  let f_low = frequency_hz[k]
  let f_high = frequency_hz[k + 1]
  let d_low = density[k]
  let d_high = density[k + 1]
  if f_high > 2e6
    let d_high = d_low + (d_high - d_low) * (2e6 - f_low) / (f_high - f_low)
    let f_high = 2e6
  end
  if f_low < 2e6
    let power = power + (d_low + d_high) / 2 * (f_high - f_low)
  end
  let k = k + 1
end
let lp_noise_na = 1e9 * sqrt(power)
print lp_noise_na

* the density for the datasheet, into the run folder
let lp_density_pa = 1e12 * sqrt(density)
wrdata lp4_noise.txt lp_density_pa
.endc

.end
