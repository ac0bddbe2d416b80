mirror: ratio of the bias and load mirrors
* A reference current into IN, each output held at the reference drain voltage
* by a follower and sensed by a 0 V source. mirror_n is drawn 4:4:8, so OUT1
* should carry the reference current and OUT2 twice it. mirror_p is drawn 4:4:4
* and the cascoded cascode_n 2:2:2.

* the nominal IBIAS, which the bias mirror and each gm2 load carry, and the
* current of each gm1 flip
.param iref=5.75u
.param icas=2.875u

Vdd vdd 0 {vdd}

* NMOS bias mirror
Iref vdd inx {iref}
Vin inx in 0
Eo1 o1x 0 in 0 1
Vo1 o1x o1 0
Eo2 o2x 0 in 0 1
Vo2 o2x o2 0
Xdut in o1 o2 0 0 mirror_n

* PMOS load mirror
Vpin pin pinx 0
Irefp pinx 0 {iref}
Epo1 po1x 0 pin 0 1
Vpo1 po1 po1x 0
Epo2 po2x 0 pin 0 1
Vpo2 po2 po2x 0
Xdutp pin po1 po2 vdd vdd mirror_p

* NMOS cascoded flip, outputs held at its stacked diode
Icas vdd cinx {icas}
Vcin cinx cin 0
Eco1 co1x 0 cin 0 1
Vco1 co1x co1 0
Eco2 co2x 0 cin 0 1
Vco2 co2x co2 0
Xdutc cin co1 co2 0 0 cascode_n

.control
set num_threads=1
op
let error1 = 100 * abs(i(vo1) / i(vin) - 1)
let error2 = 100 * abs(i(vo2) / (2 * i(vin)) - 1)
let error3 = 100 * abs(i(vpo1) / i(vpin) - 1)
let error4 = 100 * abs(i(vpo2) / i(vpin) - 1)
echo "ratio_err_pct = $&error1"
echo "ratio_err_pct = $&error2"
echo "ratio_err_pct = $&error3"
let error5 = 100 * abs(i(vco1) / i(vcin) - 1)
let error6 = 100 * abs(i(vco2) / i(vcin) - 1)
echo "ratio_err_pct = $&error4"
echo "ratio_err_pct = $&error5"
echo "ratio_err_pct = $&error6"
.endc
.end
