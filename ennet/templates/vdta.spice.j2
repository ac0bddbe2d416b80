* VDTA {{ name }}: gm1 from P - N to Z and its copies, gm2 from Z - VCM to the X copies
.subckt {{ name }} VDD VSS IBIAS VCM P N Z ZC ZN XP XN

* bias: the IBIAS diode and both tails, the gm2 tail twice the gm1 tail
Xbias IBIAS S1 S2 VSS VSS {{ cells.bias }}

* gm1 stage: pair, PMOS loads and copies, NMOS flips and cascoded sinks
Xpair1 A1 B1 P N S1 VSS {{ cells.pair1 }}
Xload1a A1 FA1 Z ZC VDD VDD {{ cells.load1a }}
Xload1b B1 FB1 ZN VDD VDD {{ cells.load1b }}
Xflip1a FA1 ZN VSS VSS {{ cells.flip1a }}
Xflip1b FB1 Z ZC VSS VSS {{ cells.flip1b }}

* gm2 stage: two units of every gm1 device
Xpair2 A2 B2 Z VCM S2 VSS {{ cells.pair2 }}
Xload2a A2 FA2 XP VDD VDD {{ cells.load2a }}
Xload2b B2 FB2 XN VDD VDD {{ cells.load2b }}
Xflip2a FA2 XN VSS VSS {{ cells.flip2a }}
Xflip2b FB2 XP VSS VSS {{ cells.flip2b }}
.ends {{ name }}
