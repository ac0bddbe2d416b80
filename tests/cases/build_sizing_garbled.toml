# KHN biquad sizing cut short, for the build test

[bias]
ibias_ua = 4.5
vcm_v = 0.65
tune_ua = [1.1, 1.5, 2.1,

[pair
device = "nmos"
