Khaviq unit current over V(iout)
.param vdd=1.8
.param gate=0.81

* Supply and gate at the loop's operating point for the corner
vdda vdda 0 {vdd}
vgbus gbus 0 {gate}

* One unit with its switch on
xunit vdda 0 gbus 0 out khaviq_unit
vout out 0 0.84

.control
set wr_vecnames
op
let vsupply = v(vdda)
wrdata op.txt all
let nominal = i(vout)
let unitna = nominal*1e9
echo "unit_na = $&unitna"
set nominal = "$&nominal"

* Sweep the output from the driver's lowest to its highest voltage
dc vout 0.35 0.9 0.05
let current = i(vout)
let change = (current[0] - current[11])/$nominal*1e6
let widest = (vecmax(current) - vecmin(current))/abs($nominal)*1e6
echo "change_ppm = $&change"
echo "spread_ppm = $&widest"
.endc
.end
