* Biased NMOS whose drain follows IN
.param swing = 1

.subckt khn_biquad VDD VSS IBIAS VCM IN LP BP HP
* pin loads
ribias IBIAS VSS 10k
rin IN VCM 10k

* gate on an ideal bias
vgate gate VSS dc 0.6

* The drain sits at VCM plus swing times the offset of IN from VCM, so a swing of -1 turns
* the margin round against the input current.
edrain drain VCM IN VCM {swing}

* device
xfirst drain gate VSS VSS sg13_lv_nmos w=1u l=1u ng=1
.ends khn_biquad
