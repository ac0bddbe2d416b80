* Stand-in with one MOS written as a model instance
.subckt khn_biquad VDD VSS IBIAS VCM IN LP BP HP
* pin loads
ribias IBIAS VSS 10k
rin IN VCM 10k

* ideal biases
vgate gate VSS dc 0.6
vfirst first VSS dc 0.6
vsecond second VSS dc 0.05

* kit device in saturation
xfirst first gate VSS VSS sg13_lv_nmos w=1u l=1u ng=1

* PSP instance in triode, outside the kit subcircuit
.model standin_nmos psp103va type=1
nsecond second gate VSS VSS standin_nmos w=1u l=1u
.ends khn_biquad
