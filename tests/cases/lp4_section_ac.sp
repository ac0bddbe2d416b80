Section model alone, LP response

* The section's instance values and the bias come from the test as parameters.

* supply, bias and reference
vdd VDD 0 {vdd}
vss VSS 0 0
ibias VDD IBIAS dc {ibias}
vref VCM VSS dc {vcm}

* input current into IN, output load at VCM
iin VCM IN dc 0 ac 1
vlp LP VCM dc 0

.model khn_section_va khn_section
N1 VDD VSS IBIAS VCM IN LP khn_section_va f0={sec_f0} q={sec_q} i_nom={sec_inom} alpha_low={sec_alpha_low}
+ alpha_high={sec_alpha_high} ratio={sec_ratio} diode_is={sec_is} diode_n={sec_n}

.control
set num_threads=1
op
let ibias_v = v(ibias)
print ibias_v

ac dec 1000 10k 100meg
let lp_mag = mag(i(vlp))
let lp_phase = 180/pi*cph(i(vlp))

* f0 where LP lags by 90 degrees, and Q as the gain there over the gain at 10 kHz
meas ac f_lp when lp_phase=-90 fall=1 > /dev/null
meas ac lp_f0 find lp_mag at=$&f_lp > /dev/null
let lp_low = lp_mag[0]
let f0_lp_mhz = f_lp/1e6
let q_lp = lp_f0/lp_low
print f0_lp_mhz q_lp
.endc

.end
