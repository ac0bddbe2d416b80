* Nested stand-in with shorted dummies and a MIM capacitor
.subckt branch drain gate VSS
xdevice drain gate VSS VSS sg13_lv_nmos w=1u l=1u ng=1
xspare VSS gate VSS VSS sg13_lv_nmos w=1u l=1u ng=1
.ends branch

.subckt khn_biquad VDD VSS IBIAS VCM IN LP BP HP
* pin loads
ribias IBIAS VSS 10k
rin IN VCM 10k

* ideal biases
vgate gate VSS dc 0.6
vdrain drain VSS dc 0.6
vpgate pgate VSS dc 0.6
vpdrain pdrain VSS dc 0.3

* devices
xbranch drain gate VSS branch
xload pdrain pgate VDD VDD sg13_lv_pmos w=2u l=1u ng=1
xdummy VDD VDD VDD VDD sg13_lv_pmos w=2u l=1u ng=1

* capacitor on the drain
xcap drain VSS cap_cmim w=10u l=10u
.ends khn_biquad
