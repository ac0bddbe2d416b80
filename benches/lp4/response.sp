Fourth-order low-pass response

* IBIAS and VCM come from the sizing, in build/spice/khn_lp4_bias.spice.

* tight Newton convergence, so that the figures do not depend on the start
.options reltol=1e-5

* supply, bias and reference
vdd VDD 0 {vdd}
vss VSS 0 0
ibias VDD IBIAS dc {ibias}
vref VCM VSS dc {vcm}

* input current into IN of section 1
iin VCM IN dc 0 ac 1

* output load
* The sense source runs from the pin to VCM, so its current is positive when it
* flows out of the pin.
vlp LP VCM dc 0

xdut VDD VSS IBIAS VCM IN LP khn_lp4

.control
set num_threads=1
* A hundred points a decade put f3 within 1e-4 and the peaking within 0.002 dB
* of a fine sweep's, by a hand calculation of the Butterworth pair with Q2 10 %
* up, and the attenuation at 4*f3, read between two points, within 0.01 dB;
* fifty put that 0.03 dB off. 20 MHz lies above 4*f3 at the top of every
* corner. On the extracted netlist each point costs about 80 ms, so the sweep is
* kept short. These accuracy figures were worked out near the Butterworth shape
* only, not for sections far from 1 MHz or of a much higher Q.
ac dec 100 10k 20meg

* LP current of section 2
let lp_mag = mag(i(vlp))
let lp_db = db(i(vlp))

* Send the intermediate measures to /dev/null, so that only the figures
* below print as name = number.

* gain at 10 kHz, the reference of every figure
* Take the first point of the sweep itself, because find at=10e3 interpolates
* towards the second point and would let the peaking read a little below 0 dB.
let lp_low = lp_mag[0]
let lp_rel = lp_mag/lp_low
let lp_rel_db = db(lp_rel)

* half-power point
meas ac f3_hz when lp_rel=0.70710678 cross=1 > /dev/null

* highest gain from the start of the sweep to the cut-off, 0 dB at least
meas ac peak_rel_db max lp_rel_db to=$&f3_hz > /dev/null

* gain at half and at four times the cut-off, on the same sweep
let half_hz = f3_hz/2
let stop_hz = 4*f3_hz
meas ac half_rel_db find lp_rel_db at=$&half_hz > /dev/null
meas ac stop_rel_db find lp_rel_db at=$&stop_hz > /dev/null

* figures
let f3_mhz = f3_hz/1e6
let peak_db = peak_rel_db
let half_db = half_rel_db
let atten_db = -stop_rel_db
print f3_mhz peak_db half_db atten_db

* LP magnitude for the datasheet, into the run folder
wrdata lp4_response.txt lp_db
.endc

.end
