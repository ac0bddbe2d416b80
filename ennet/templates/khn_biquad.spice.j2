* current-mode KHN biquad {{ name }} from one VDTA and two grounded MIM capacitors
* Node p is the IN pin. C1 runs from it to HP and C2 from node z to VSS.
* Cff from p to z puts a zero at gm1/Cff, which follows the bias.
.subckt {{ name }} VDD VSS IBIAS VCM IN LP BP HP
Xvdta VDD VSS IBIAS VCM IN VCM Z BP IN LP IN {{ vdta }}
Xcaps IN HP Z VSS VSS {{ caps }}
Xff IN Z {{ feedforward }}
.ends {{ name }}
