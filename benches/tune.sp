KHN biquad tuning range

* The IBIAS list (tune_1 to tune_9, lowest first) and the nominal IBIAS come from
* the sizing, in build/spice/khn_bias.spice. One biquad is swept point by point:
* each point sets the parameter point, which sets IBIAS, and is loaded again with
* reset, so that a .nodeset written for that point (ennet.opstart) starts its
* operating point, before it runs its own AC sweep. Points 10 and 11 sit 5 %
* below and above the nominal bias for the sensitivity of f0.
.param point = 1
.param ib_point = {point == 1 ? tune_1 : point == 2 ? tune_2 : point == 3 ? tune_3 :
+ point == 4 ? tune_4 : point == 5 ? tune_5 : point == 6 ? tune_6 :
+ point == 7 ? tune_7 : point == 8 ? tune_8 : point == 9 ? tune_9 :
+ point == 10 ? 0.95*ibias : 1.05*ibias}

* tight Newton convergence, so that the figures do not depend on the start
.options reltol=1e-5

* supply, bias and reference
vdd VDD 0 {vdd}
vss VSS 0 0
ibias VDD IBIAS dc {ib_point}
vref VCM VSS dc {vcm}

* AC input current into IN
iin VCM IN dc 0 ac 1

* output loads, each current positive out of its pin
vlp LP VCM dc 0
vbp BP VCM dc 0
vhp HP VSS dc 0

xdut VDD VSS IBIAS VCM IN LP BP HP khn_biquad

.control
set num_threads=1

* LP phase crossing and BP half-power points of every point, as in the ac bench,
* on a sweep that spans the half-power points of both ends of the list.
* Every sweep makes its own plot (ac1 for point 1 and so on), and every measure a
* name of its point's own, so one that fails leaves no value behind from the point
* before.
foreach point 1 2 3 4 5 6 7 8 9 10 11
  alterparam point = $point
  reset
  ac dec 100 20k 20meg
  let lp_phase = 180/pi*cph(i(vlp))
  let bp_mag = mag(i(vbp))
  meas ac f_lp_$point when lp_phase=-90 fall=1 > /dev/null
  meas ac bp_peak_$point max bp_mag > /dev/null
  meas ac f_peak_$point max_at bp_mag > /dev/null
  let bp_rel = bp_mag/bp_peak_$point
  let peak_hz = f_peak_$point
  meas ac f_lo_$point when bp_rel=0.70710678 cross=last to=$&peak_hz > /dev/null
  meas ac f_hi_$point when bp_rel=0.70710678 cross=1 from=$&peak_hz > /dev/null
  let f_bp_$point = sqrt(f_lo_$point * f_hi_$point)
  let q_$point = sqrt(f_lo_$point * f_hi_$point) / (f_hi_$point - f_lo_$point)

  * each point of the list on its own, for the model and the datasheet
  if $point < 10
    let f0_lp_$point = f_lp_$point/1e6
    let f0_bp_$point = f_bp_$point/1e6
    print f0_lp_$point f0_bp_$point q_$point
  end
end

* The tuning row must hold for both outputs: the higher of the two f0 figures at
* the lowest bias, and the lower of the two at the highest.
if ac1.f_lp_1 > ac1.f_bp_1
  let f0_low_mhz = ac1.f_lp_1/1e6
else
  let f0_low_mhz = ac1.f_bp_1/1e6
end
if ac9.f_lp_9 < ac9.f_bp_9
  let f0_high_mhz = ac9.f_lp_9/1e6
else
  let f0_high_mhz = ac9.f_bp_9/1e6
end

* least and greatest Q over the list
let q_list = vector(9)
let q_list[0] = ac1.q_1
let q_list[1] = ac2.q_2
let q_list[2] = ac3.q_3
let q_list[3] = ac4.q_4
let q_list[4] = ac5.q_5
let q_list[5] = ac6.q_6
let q_list[6] = ac7.q_7
let q_list[7] = ac8.q_8
let q_list[8] = ac9.q_9
let q_min = minimum(q_list)
let q_max = maximum(q_list)

let f0_split_top_pct = 200*abs(ac9.f_lp_9-ac9.f_bp_9)/(ac9.f_lp_9+ac9.f_bp_9)
let s_f0_ib = ln(ac11.f_bp_11/ac10.f_bp_10)/ln(1.05/0.95)
print f0_low_mhz f0_high_mhz q_min q_max f0_split_top_pct s_f0_ib
.endc

.end
