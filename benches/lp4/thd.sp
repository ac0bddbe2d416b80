Fourth-order low-pass LP distortion

* IBIAS and VCM come from the sizing, in build/spice/khn_lp4_bias.spice.

.options reltol=1e-5

* supply, bias and reference
vdd VDD 0 {vdd}
vss VSS 0 0
ibias VDD IBIAS dc {ibias}
vref VCM VSS dc {vcm}

* 5 uA peak at 100 kHz into IN of section 1
iin VCM IN dc 0 sin(0 5u 100k)

* output load, the current positive out of the pin
vlp LP VCM dc 0

xdut VDD VSS IBIAS VCM IN LP khn_lp4

.control
set num_threads=1

* One period, 10 us, settles the cascade, whose slowest envelope (the high-Q
* section) decays with 2Q/w0, about 0.4 us at 1 MHz, to e^-25 of its start. The
* next period is measured on a 5 ns grid, with steps of at most 50 ns. On the
* extracted low-pass at tt this reads THD 0.5697 %, as three periods of settling,
* two measured and steps of at most 25 ns did to four figures, in a third of the
* time. This holds at the nominal bias only: the envelope grows as 1/f0, to about
* 2.3 us at the bottom of the tuning list, where one period leaves e^-4 of the
* start, so a run away from the nominal bias must settle for ten envelopes of its
* slowest section or more.
tran 5n 20u 10u 50n
linearize i(vlp)

* Fourier coefficients over exactly one period: 2000 points, the last one dropped
let x = i(vlp)[0,1999]
let t = time[0,1999]
let w = 2 * pi * 100e3
let h1 = 2 * sqrt(mean(x * cos(w * t))^2 + mean(x * sin(w * t))^2)
let h2 = 2 * sqrt(mean(x * cos(2 * w * t))^2 + mean(x * sin(2 * w * t))^2)
let h3 = 2 * sqrt(mean(x * cos(3 * w * t))^2 + mean(x * sin(3 * w * t))^2)
let h4 = 2 * sqrt(mean(x * cos(4 * w * t))^2 + mean(x * sin(4 * w * t))^2)
let h5 = 2 * sqrt(mean(x * cos(5 * w * t))^2 + mean(x * sin(5 * w * t))^2)

let lp_thd_pct = 100 * sqrt(h2^2 + h3^2 + h4^2 + h5^2) / h1
let lp_hd2_pct = 100 * h2 / h1
let lp_hd3_pct = 100 * h3 / h1
let lp_peak_ua = 1e6 * h1
print lp_thd_pct lp_hd2_pct lp_hd3_pct lp_peak_ua
.endc

.end
