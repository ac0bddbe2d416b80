* bias of the fourth-order low-pass benches, for the section study tests, copied from a build
.param ibias = 11.592u
.param vcm = 0.7
.param tune_1 = 1.632u
.param tune_2 = 2.463u
.param tune_3 = 3.719u
.param tune_4 = 5.614u
.param tune_5 = 8.476u
.param tune_6 = 12.797u
.param tune_7 = 19.319u
.param tune_8 = 29.167u
.param tune_9 = 44.033u
