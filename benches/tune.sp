KHN biquad tuning range

* The IBIAS list (tune_1 to tune_9, lowest first) and the nominal IBIAS come from
* the sizing, in build/spice/khn_bias.spice. Each point is its own biquad with its
* own bias, input and loads, so one AC sweep measures them all. Points 10 and 11
* sit 5 % below and above the nominal bias for the sensitivity of f0.

* one point: bias, input and the biquad, with its LP and BP sensed outside
.subckt tune_point VDD VSS VCM LP BP ib=1u
ibias VDD IBIAS dc {ib}
iin VCM IN dc 0 ac 1
vhp HP VSS dc 0
xdut VDD VSS IBIAS VCM IN LP BP HP khn_biquad
.ends tune_point

* supply and reference
vdd VDD 0 {vdd}
vss VSS 0 0
vref VCM VSS dc {vcm}

* the points, each sensed by 0 V sources, positive out of the pins
x1 VDD VSS VCM lp1 bp1 tune_point ib={tune_1}
vlp1 lp1 VCM dc 0
vbp1 bp1 VCM dc 0
x2 VDD VSS VCM lp2 bp2 tune_point ib={tune_2}
vlp2 lp2 VCM dc 0
vbp2 bp2 VCM dc 0
x3 VDD VSS VCM lp3 bp3 tune_point ib={tune_3}
vlp3 lp3 VCM dc 0
vbp3 bp3 VCM dc 0
x4 VDD VSS VCM lp4 bp4 tune_point ib={tune_4}
vlp4 lp4 VCM dc 0
vbp4 bp4 VCM dc 0
x5 VDD VSS VCM lp5 bp5 tune_point ib={tune_5}
vlp5 lp5 VCM dc 0
vbp5 bp5 VCM dc 0
x6 VDD VSS VCM lp6 bp6 tune_point ib={tune_6}
vlp6 lp6 VCM dc 0
vbp6 bp6 VCM dc 0
x7 VDD VSS VCM lp7 bp7 tune_point ib={tune_7}
vlp7 lp7 VCM dc 0
vbp7 bp7 VCM dc 0
x8 VDD VSS VCM lp8 bp8 tune_point ib={tune_8}
vlp8 lp8 VCM dc 0
vbp8 bp8 VCM dc 0
x9 VDD VSS VCM lp9 bp9 tune_point ib={tune_9}
vlp9 lp9 VCM dc 0
vbp9 bp9 VCM dc 0
x10 VDD VSS VCM lp10 bp10 tune_point ib={0.95*ibias}
vlp10 lp10 VCM dc 0
vbp10 bp10 VCM dc 0
x11 VDD VSS VCM lp11 bp11 tune_point ib={1.05*ibias}
vlp11 lp11 VCM dc 0
vbp11 bp11 VCM dc 0

.control
set num_threads=1
ac dec 200 10k 100meg

* LP phase crossing and BP half-power points of every point, as in the ac bench.
* Every measure takes a name of its point's own, so one that fails leaves no
* value behind from the point before.
foreach point 1 2 3 4 5 6 7 8 9 10 11
  let lp_phase = 180/pi*cph(i(vlp$point))
  let bp_mag = mag(i(vbp$point))
  meas ac f_lp_$point when lp_phase=-90 fall=1 > /dev/null
  meas ac bp_peak_$point max bp_mag > /dev/null
  meas ac f_peak_$point max_at bp_mag > /dev/null
  let bp_rel = bp_mag/bp_peak_$point
  let peak_hz = f_peak_$point
  meas ac f_lo_$point when bp_rel=0.70710678 cross=last to=$&peak_hz > /dev/null
  meas ac f_hi_$point when bp_rel=0.70710678 cross=1 from=$&peak_hz > /dev/null
  let f_bp_$point = sqrt(f_lo_$point * f_hi_$point)
  let q_$point = sqrt(f_lo_$point * f_hi_$point) / (f_hi_$point - f_lo_$point)
end

* The tuning row must hold for both outputs: the higher of the two f0 figures at
* the lowest bias, and the lower of the two at the highest.
if f_lp_1 > f_bp_1
  let f0_low_mhz = f_lp_1/1e6
else
  let f0_low_mhz = f_bp_1/1e6
end
if f_lp_9 < f_bp_9
  let f0_high_mhz = f_lp_9/1e6
else
  let f0_high_mhz = f_bp_9/1e6
end

* least and greatest Q over the list
let q_min = q_1
let q_max = q_1
foreach point 2 3 4 5 6 7 8 9
  if q_$point < q_min
    let q_min = q_$point
  end
  if q_$point > q_max
    let q_max = q_$point
  end
end

let f0_split_top_pct = 200*abs(f_lp_9-f_bp_9)/(f_lp_9+f_bp_9)
let s_f0_ib = ln(f_bp_11/f_bp_10)/ln(1.05/0.95)
print f0_low_mhz f0_high_mhz q_min q_max f0_split_top_pct s_f0_ib
.endc

.end
