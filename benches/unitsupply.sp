Khaviq unit, vdda ripple with gbus following it exactly
.param vdd=1.8
.param vsg=1.0

* gbus rides on vdda through a DC source, so the unit's gate-source drive holds still
vdda vdda 0 dc {vdd} ac 1
vgate vdda gbus {vsg}

* One unit with its switch on, output held at the driver's full-scale voltage
xunit vdda 0 gbus 0 out khaviq_unit
vout out 0 0.84

.control
set wr_vecnames
op
let vsupply = v(vdda)
wrdata op.txt all

* iout of 255 such units per volt of vdda, the part no gbus repair can remove
ac lin 3 1meg 4meg
let array_uav = mag(i(vout))*255*1e6
let at1meg = array_uav[0]
let at4meg = array_uav[2]
let cap_ff = at4meg/(2*pi*4e6)*1e9
echo "array_1mhz_uav = $&at1meg"
echo "array_4mhz_uav = $&at4meg"
echo "array_cap_ff = $&cap_ff"
.endc
.end
