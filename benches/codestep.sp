Khaviq core step from code 0 to 255 and back
.include ../spice/khaviq_core.spice
.param vdd=1.8

* Supply, reference and driver load
.include khaviq_fixture.spice

* Core, loop closed, every bit from one fast source
xcore vdda 0 iref iout en sw sw sw sw sw sw sw sw khaviq_core
ren vdda en 1k
vsw code 0 pwl(0 0 2u 0 2.001u {vdd} 6u {vdd} 6.001u 0)
rsw code sw 100

.nodeset v(xcore.xloop.gbus)=0.8 v(xcore.rep)=0.8
* Gear integration: trapezoidal rings on iout after units turn off
.option method=gear
.tran 2n 9u

.control
set wr_vecnames
set wr_singlescale
run
let vsupply = v(vdda)
let gbus = v(xcore.xloop.gbus)
let output = v(iout)
wrdata op.txt vsupply gbus output

* Turn-on: overshoot, lowest iout voltage and settling to 1 LSB
meas tran final find i(viout) at=5.9u
meas tran peak max i(viout) from=2u to=6u
meas tran output_min min v(iout) from=1.9u to=6u
meas tran output_max max v(iout) from=6u to=9u
let error = abs(i(viout) - final)
meas tran settled when error=125n fall=last from=2u to=5.9u
let overshoot = peak/final
let settle = (settled - 2u)*1e6
let lowest_mv = output_min*1e3
let highest_mv = output_max*1e3
echo "turn_on_peak_ratio = $&overshoot"
echo "turn_on_settle_us = $&settle"
echo "iout_lowest_mv = $&lowest_mv"
echo "iout_highest_mv = $&highest_mv"
.endc
.end
