Fourth-order low-pass LP distortion against input level near the cut-off

* IBIAS and VCM come from the sizing, in build/spice/khn_lp4_bias.spice.

.options reltol=1e-5

* supply, bias and reference
vdd VDD 0 {vdd}
vss VSS 0 0
ibias VDD IBIAS dc {ibias}
vref VCM VSS dc {vcm}

* tone at 0.8 MHz into IN of section 1, its amplitude set point by point below
iin VCM IN dc 0 sin(0 1u 800k)

* output load, the current positive out of the pin
vlp LP VCM dc 0

xdut VDD VSS IBIAS VCM IN LP khn_lp4

.control
set num_threads=1

* The high-Q section peaks near 0.8 times the cut-off, so its gm2 pair swings
* further here than at the 100 kHz of the THD bench. The harmonics (1.6 MHz and
* up) lie above the cut-off, so both sections attenuate them before LP. The
* figures are therefore the distortion that you see at LP, which is smaller
* than that at the output of section 1.

* prepare the lists in the constants plot, which every later plot can read
let amp_list = vector(11)
let thd_list = vector(11)
let count = 0
let done = 0

* Each amplitude, in nanoamperes, runs its own transient, from the smallest up,
* and the list stops after the first amplitude whose THD is above 1 %, since
* the crossing needs no larger one. Four periods (5 us) settle the cascade,
* whose slowest envelope decays with 2Q/w0, about 0.4 us, to e^-12 of its
* start. The next four periods, 5 us, are measured on a 1.25 ns grid.
foreach level 2000 2500 3000 3500 4000 5000 6000 8000 10000 15000 20000
  if const.done eq 0
    let value = $level * 1e-9
    alter @iin[sin] = [ 0 $&value 800k ]
    tran 1.25n 10u 5u 2.5n
    linearize i(vlp)

    * Fourier coefficients over exactly four periods: 4000 points, the last one dropped
    let x = i(vlp)[0,3999]
    let t = time[0,3999]
    let w = 2 * pi * 800e3
    let h1 = 2 * sqrt(mean(x * cos(w * t))^2 + mean(x * sin(w * t))^2)
    let h2 = 2 * sqrt(mean(x * cos(2 * w * t))^2 + mean(x * sin(2 * w * t))^2)
    let h3 = 2 * sqrt(mean(x * cos(3 * w * t))^2 + mean(x * sin(3 * w * t))^2)
    let h4 = 2 * sqrt(mean(x * cos(4 * w * t))^2 + mean(x * sin(4 * w * t))^2)
    let h5 = 2 * sqrt(mean(x * cos(5 * w * t))^2 + mean(x * sin(5 * w * t))^2)

    * print this amplitude's THD under its own name; a condition reads no such
    * name, so the test below reads thd
    let thd = 100 * sqrt(h2^2 + h3^2 + h4^2 + h5^2) / h1
    let lp_thd_{$level}na_pct = thd
    print lp_thd_{$level}na_pct

    * store it, in microamperes, for the crossing
    let const.amp_list[const.count] = $level / 1000
    let const.thd_list[const.count] = thd
    let const.count = const.count + 1
    if thd gt 1
      let const.done = 1
    end
  end
end
setplot const

* find the first amplitude whose THD is above 1 %
let over = -1
let index = 0
while index lt count
  if over lt 0
    if thd_list[index] gt 1
      let over = index
    end
  end
  let index = index + 1
end

* Interpolate linearly between it and the point before. A list that never
* crosses, or whose first point is already over, gives no figure and fails the
* run with an error line.
if over lt 0
  echo "Error: LP THD stays at or under 1 % up to 20 uA, so in_max_ua lies outside the list"
else
  if over eq 0
    echo "Error: LP THD is over 1 % at 2 uA already, so in_max_ua lies below the list"
  else
    let low = over - 1
    let slope = (amp_list[over] - amp_list[low]) / (thd_list[over] - thd_list[low])
    let in_max_ua = amp_list[low] + (1 - thd_list[low]) * slope
    print in_max_ua
  end
end
.endc

.end
