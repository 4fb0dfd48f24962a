Khaviq model block: one unit alone
.param vdd=1.8

* Unit with its switch on and its output held
xunit vdda 0 gbus swb out khaviq_unit
vdda vdda 0 {vdd}
vgbus gbus 0 0.8
vswb swb 0 0
vout out 0 0.8

.control
set wr_vecnames
set wr_singlescale
dc vgbus 0.1 @VDD@ 10m vout 0.1 1.3 0.1
let iunit = i(vout)
wrdata unit.txt iunit

* Leakage in power-down: gate and switch at the supply, output near ground
alter vgbus dc = @VDD@
alter vswb dc = @VDD@
alter vout dc = 0.1
op
let leak = i(vout)
echo "leak_a $&leak" > unit_leak.txt
.endc
.end
