* Bias of the low-pass benches for the ideal models, which draw no current from it
.param ibias = 5u
.param vcm = 0.7
.param tune_1 = 2u
.param tune_2 = 2.5u
.param tune_3 = 3u
.param tune_4 = 4u
.param tune_5 = 5u
.param tune_6 = 6u
.param tune_7 = 8u
.param tune_8 = 10u
.param tune_9 = 12u
