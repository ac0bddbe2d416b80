* Two biased NMOS with set drain voltages
.param drain_first = 0.6
.param drain_second = 0.6

.subckt khn_biquad VDD VSS IBIAS VCM IN LP BP HP
* pin loads
ribias IBIAS VSS 10k
rin IN VCM 10k

* gates on an ideal bias
vgate gate VSS dc 0.6

* drains held by ideal sources
vfirst first VSS dc {drain_first}
vsecond second VSS dc {drain_second}

* devices
xfirst first gate VSS VSS sg13_lv_nmos w=1u l=1u ng=1
xsecond second gate VSS VSS sg13_lv_nmos w=1u l=1u ng=1
.ends khn_biquad
