Khaviq core in power-down
.include ../spice/khaviq_core.spice
.param vdd=1.8

* Supply, reference and driver load
.include khaviq_fixture.spice

* Core with en low and code 0
xcore vdda 0 iref iout en sw0 sw0 sw0 sw0 sw0 sw0 sw0 sw0 khaviq_core
ven ensrc 0 0
ren ensrc en 1k
rsw sw0 0 1k

.control
set wr_vecnames

* Power-down with iref flowing
op
let vsupply = v(vdda)
wrdata op.txt all
let drawn = -i(vdda)*1e9
let below = (v(vdda) - v(xcore.xloop.gbus))*1e3
echo "ipd_core_na = $&drawn"
echo "gbus_below_vdda_mv = $&below"
set withref = "$&drawn"
set supplyvalue = "$&vsupply"

* Power-down with iref off
alter iref dc = 0
op
let change = abs(-i(vdda)*1e9 - $withref)
echo "ipd_iref_change_na = $&change"

* Loop running: leakage of the gbus pull-up
alter iref dc = 1u
alter ven dc = $supplyvalue
op
let leak = abs(@m.xcore.xloop.xpullup.xxmpu.msky130_fd_pr__pfet_01v8[id])*1e9
echo "pullup_leak_na = $&leak"
.endc
.end
