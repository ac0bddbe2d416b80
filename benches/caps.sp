caps: ratio of the interleaved MIM array
* Each capacitor is driven alone at 1 MHz with every other pin at AC ground, so
* that its figure holds its own units and all its parasitics, as the biquad's
* nodes see them. cap_array is drawn 2:8, so C2 should be four times C1.

* C1 driven
V1 t1 0 dc 0 ac 1
Xc1 t1 0 0 0 0 cap_array

* C2 driven
V2 t2 0 dc 0 ac 1
Xc2 0 0 t2 0 0 cap_array

.control
set num_threads=1
ac lin 1 1meg 1meg

* A capacitor draws i = j w C v, which flows out of the source's positive node.
let c1_pf = -1e12 * imag(i(v1)) / (2 * pi * 1e6)
let c2_pf = -1e12 * imag(i(v2)) / (2 * pi * 1e6)
let drawn = 4
let ratio_err_pct = 100 * abs(c2_pf / (drawn * c1_pf) - 1)
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "ratio_err_pct = $&ratio_err_pct"
.endc
.end
