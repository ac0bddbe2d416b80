* Published KHN model on the biquad's pins

* The published model refers its nodes to ground, and its outputs are current
* sources, so the bench's VCM and loads do not move its response.
.subckt khn_biquad VDD VSS IBIAS VCM IN LP BP HP
xpublished IN LP BP HP khn_published
rvdd VDD VSS 1g
ribias IBIAS VSS 50k
.ends khn_biquad
