* Bias of the biquad benches for the ideal models, which draw no current from it
.param ibias = 5u
.param vcm = 0.7
