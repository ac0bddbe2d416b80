# KHN biquad sizing for the build test
# Written by hand. Every size, the capacitor unit and the bias differ from the committed sizing.

[bias]
ibias_ua = 4.5
vcm_v = 0.65
tune_ua = [1.1, 1.5, 2.1, 2.9, 4.0, 5.5, 7.6, 10.5, 14.5]

[caps]
unit_um = 20.5
counts = [10, 40]
rows = 5

[feedforward]
w_um = 5.3
l_um = 41

[pair]
device = "nmos"
w_um = 7.3
l_um = 0.75
fingers = 2

[load]
device = "pmos"
w_um = 3.9
l_um = 0.7
fingers = 2

[flip]
device = "nmos"
w_um = 2.6
l_um = 1.8
fingers = 2

[cascode]
device = "nmos"
w_um = 2.4
l_um = 0.9
fingers = 2

[tail]
device = "nmos"
w_um = 3.1
l_um = 6
fingers = 4
