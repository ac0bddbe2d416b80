Published KHN model AC response

* input and output loads
iin 0 IN dc 0 ac 1
vlp LP 0 dc 0
vbp BP 0 dc 0
vhp HP 0 dc 0

xkhn IN LP BP HP khn_published

.control
set num_threads=1
ac dec 200 1k 100meg

* output responses
let lp_phase = 180/pi*cph(i(vlp))
let bp_mag = mag(i(vbp))

* LP phase crossing
meas ac f_lp when lp_phase=-90 fall=1 > /dev/null

* BP half-power points
meas ac bp_peak max bp_mag > /dev/null
meas ac f_peak max_at bp_mag > /dev/null
let bp_rel = bp_mag/bp_peak
meas ac f_lo when bp_rel=0.70710678 cross=last to=$&f_peak > /dev/null
meas ac f_hi when bp_rel=0.70710678 cross=1 from=$&f_peak > /dev/null

* figures
let f0_khz = f_lp/1e3
let q_bp = sqrt(f_lo*f_hi)/(f_hi-f_lo)
print f0_khz q_bp
.endc

.end
