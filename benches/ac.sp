KHN biquad AC response

* IBIAS and VCM come from the sizing, in build/spice/khn_bias.spice.

* tight Newton convergence, so that the figures do not depend on the start
.options reltol=1e-5

* supply, bias and reference
vdd VDD 0 {vdd}
vss VSS 0 0
ibias VDD IBIAS dc {ibias}
vref VCM VSS dc {vcm}

* input current into IN
iin VCM IN dc 0 ac 1

* output loads
* Each sense source runs from the pin to its return, so its current is
* positive when it flows out of the pin.
vlp LP VCM dc 0
vbp BP VCM dc 0
vhp HP VSS dc 0

xdut VDD VSS IBIAS VCM IN LP BP HP khn_biquad

.control
set num_threads=1
ac dec 200 10k 100meg

* output responses
let lp_db = db(i(vlp))
let lp_phase = 180/pi*cph(i(vlp))
let bp_mag = mag(i(vbp))
let bp_db = db(i(vbp))

* Send the intermediate measures to /dev/null, so that only the figures
* below print as name = number.

* LP phase crossing
meas ac f_lp when lp_phase=-90 fall=1 > /dev/null

* BP half-power points
meas ac bp_peak max bp_mag > /dev/null
meas ac f_peak max_at bp_mag > /dev/null
let bp_rel = bp_mag/bp_peak
meas ac f_lo when bp_rel=0.70710678 cross=last to=$&f_peak > /dev/null
meas ac f_hi when bp_rel=0.70710678 cross=1 from=$&f_peak > /dev/null

* low-frequency gain
meas ac lp_low find lp_db at=10e3 > /dev/null

* highest response above 5 MHz
* Take the interpolated value at 5 MHz as well, because the first grid point
* lies just above it.
meas ac lp_5m find lp_db at=5e6 > /dev/null
meas ac bp_5m find bp_db at=5e6 > /dev/null
meas ac lp_high max lp_db from=5e6 to=100e6 > /dev/null
meas ac bp_high max bp_db from=5e6 to=100e6 > /dev/null

* figures
* The split is taken relative to the mean of the two pole frequencies.
let f0_lp_mhz = f_lp/1e6
let f0_bp_mhz = sqrt(f_lo*f_hi)/1e6
let q_bp = sqrt(f_lo*f_hi)/(f_hi-f_lo)
let f0_split_pct = 200*abs(f0_lp_mhz-f0_bp_mhz)/(f0_lp_mhz+f0_bp_mhz)
let lp_gain_db = lp_low
let peak_above_5mhz_db = max(max(lp_5m, lp_high), max(bp_5m, bp_high))
print f0_lp_mhz f0_bp_mhz q_bp f0_split_pct lp_gain_db peak_above_5mhz_db

* magnitudes of the three outputs for the datasheet, into the run folder
let hp_db = db(i(vhp))
wrdata khn_ac.txt lp_db bp_db hp_db
.endc

.end
