* KHN biquad as its Verilog-A model, compiled by OpenVAF into build/va/khn_biquad.osdi,
* which the run folder's .spiceinit loads with the osdi command before ngspice reads this file
.model khn_biquad_va khn_biquad
.subckt khn_biquad VDD VSS IBIAS VCM IN LP BP HP
N1 VDD VSS IBIAS VCM IN LP BP HP khn_biquad_va
.ends khn_biquad
