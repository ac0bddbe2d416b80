Drain sweep of the first stand-in device
vdd VDD 0 {vdd}
vss VSS 0 0
ibias VDD IBIAS dc 5u
vref VCM VSS dc 0.6
iin VCM IN dc 0
vlp LP VCM dc 0
vbp BP VCM dc 0
vhp HP VSS dc 0
xdut VDD VSS IBIAS VCM IN LP BP HP khn_biquad
.control
set num_threads=1

* saturation voltage at the set drain voltage
op
let vdsat = @n.xdut.xfirst.nsg13_lv_nmos[vdss]
echo "vdsat_first = $&vdsat"

* drain current over drain voltage
dc v.xdut.vfirst 0 1.2 0.005
let current = -i(v.xdut.vfirst)
let voltage = v(xdut.first)
let index = 0
while index < length(current)
  let point_current = current[index]
  let point_voltage = voltage[index]
  echo "drain_voltage = $&point_voltage"
  echo "drain_current = $&point_current"
  let index = index + 1
end
.endc
.end
