Fourth-order low-pass supply current

* IBIAS and VCM come from the sizing, in build/spice/khn_lp4_bias.spice.
* Only source currents are read, because devices are renumbered in the
* extracted netlist.

* tight Newton convergence, so that the figures do not depend on the start
.options reltol=1e-5

* supply, bias and reference
vdd VDD 0 {vdd}
vss VSS 0 0
ibias VDD IBIAS dc {ibias}
vref VCM VSS dc {vcm}

* no input
iin VCM IN dc 0

* output load, the current positive out of the pin
vlp LP VCM dc 0

xdut VDD VSS IBIAS VCM IN LP khn_lp4

.control
set num_threads=1
op

* The supply source delivers its current out of its positive node. It feeds the
* IBIAS source too, so the figure counts IBIAS, as the hand count does.
let idd_ua = -1e6 * i(vdd)
let lp_dc_ua = 1e6 * i(vlp)
let ibias_v = v(ibias)
print idd_ua lp_dc_ua ibias_v
.endc

.end
