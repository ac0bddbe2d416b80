Fourth-order low-pass tuning range

* The IBIAS list (tune_1 to tune_9, lowest first) and the nominal IBIAS come from
* the sizing, in build/spice/khn_lp4_bias.spice. One low-pass is swept point by
* point: each point sets the parameter point, which sets IBIAS, and is loaded
* again with reset, so that a .nodeset written for that point (ennet.opstart)
* starts its operating point, before it runs its own AC sweep.
.param point = 1
.param ib_point = {point == 1 ? tune_1 : point == 2 ? tune_2 : point == 3 ? tune_3 :
+ point == 4 ? tune_4 : point == 5 ? tune_5 : point == 6 ? tune_6 :
+ point == 7 ? tune_7 : point == 8 ? tune_8 : tune_9}

* tight Newton convergence, so that the figures do not depend on the start
.options reltol=1e-5

* supply, bias and reference
vdd VDD 0 {vdd}
vss VSS 0 0
ibias VDD IBIAS dc {ib_point}
vref VCM VSS dc {vcm}

* AC input current into IN of section 1
iin VCM IN dc 0 ac 1

* output load, the current positive out of the pin
vlp LP VCM dc 0

xdut VDD VSS IBIAS VCM IN LP khn_lp4

.control
set num_threads=1

* Cut-off, peaking and gain at half the cut-off of every point, read as in the
* response bench against the gain at 10 kHz, the first point of the sweep. The
* sweep stops at 20 MHz, above the cut-off at the top of the list, because no
* figure here needs 4*f3. Fifty points a decade put f3 within 1e-4 and the
* peaking within 0.002 dB of a fine sweep's, by the hand calculation that the
* response bench quotes.
* Every sweep makes its own plot (ac1 for point 1 and so on), and every measure a
* name of its point's own, so one that fails leaves no value behind from the point
* before.
foreach point 1 2 3 4 5 6 7 8 9
  alterparam point = $point
  reset
  ac dec 50 10k 20meg
  let lp_mag = mag(i(vlp))
  let lp_rel = lp_mag/lp_mag[0]
  let lp_rel_db = db(lp_rel)
  meas ac f3_hz_$point when lp_rel=0.70710678 cross=1 > /dev/null
  let cut_hz = f3_hz_$point
  let half_hz = f3_hz_$point/2
  meas ac peak_rel_$point max lp_rel_db to=$&cut_hz > /dev/null
  meas ac half_rel_$point find lp_rel_db at=$&half_hz > /dev/null

  * each point of the list on its own, for the datasheet
  let f3_$point = f3_hz_$point/1e6
  let peak_$point = peak_rel_$point
  let half_$point = half_rel_$point
  print f3_$point peak_$point half_$point
end

* cut-off at both ends of the list
let f3_low_mhz = ac1.f3_1
let f3_high_mhz = ac9.f3_9

* highest peaking and lowest gain at half the cut-off over the list
let peak_list = vector(9)
let half_list = vector(9)
let peak_list[0] = ac1.peak_1
let peak_list[1] = ac2.peak_2
let peak_list[2] = ac3.peak_3
let peak_list[3] = ac4.peak_4
let peak_list[4] = ac5.peak_5
let peak_list[5] = ac6.peak_6
let peak_list[6] = ac7.peak_7
let peak_list[7] = ac8.peak_8
let peak_list[8] = ac9.peak_9
let half_list[0] = ac1.half_1
let half_list[1] = ac2.half_2
let half_list[2] = ac3.half_3
let half_list[3] = ac4.half_4
let half_list[4] = ac5.half_5
let half_list[5] = ac6.half_6
let half_list[6] = ac7.half_7
let half_list[7] = ac8.half_8
let half_list[8] = ac9.half_9
let peak_max_db = maximum(peak_list)
let half_min_db = minimum(half_list)
print f3_low_mhz f3_high_mhz peak_max_db half_min_db
.endc

.end
