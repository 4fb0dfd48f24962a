Khaviq loop response to a small iref step
.include ../spice/khaviq_core.spice
.param vdd=1.8
.param code=255

* Supply, reference and driver load
.include khaviq_fixture.spice

* Reference step of 2% on top of the fixture's 1 uA
istep 0 irefsrc pwl(0 0 20u 0 20.05u 20n)

* Core, loop closed, at code 0 or 255
xcore vdda 0 iref iout en sw sw sw sw sw sw sw sw khaviq_core
ren vdda en 1k
vsw code 0 {code*vdd/255}
rsw code sw 1k

.nodeset v(xcore.xloop.gbus)=0.8 v(xcore.rep)=0.8
.option method=gear
.tran 10n 60u 0 20n

.control
set wr_vecnames
set wr_singlescale
run
let vsupply = v(vdda)
let gbus = v(xcore.xloop.gbus)
let rep = v(xcore.rep)
let output = v(iout)
wrdata op.txt vsupply gbus rep output

* Step response of gbus, overshoot as a share of the step
let signal = v(xcore.xloop.gbus)
meas tran before avg signal from=18u to=20u
meas tran after avg signal from=55u to=60u
meas tran peak max signal from=20u to=55u
meas tran trough min signal from=20u to=55u
let step = after - before
let sign = step/abs(step)
let overshoot = 100*max((peak - after)*sign, (trough - after)*sign)/abs(step)
let error = abs(signal - after)
let band = abs(step)/50
meas tran settled when error=band fall=last from=20u to=55u
let settle = (settled - 20u)*1e6
echo "gbus_overshoot_pct = $&overshoot"
echo "gbus_settle_2pct_us = $&settle"

* Step response of iout, at code 255 only, overshoot as a share of the step
* iout carries no current at code 0, so its measures would find nothing there
if v(code)[0] > 0.1
  let signal = i(viout)
  meas tran before avg signal from=18u to=20u
  meas tran after avg signal from=55u to=60u
  meas tran peak max signal from=20u to=55u
  meas tran trough min signal from=20u to=55u
  let step = after - before
  let sign = step/abs(step)
  let overshoot = 100*max((peak - after)*sign, (trough - after)*sign)/abs(step)
  let error = abs(signal - after)
  let band = abs(step)/50
  meas tran settled when error=band fall=last from=20u to=55u
  let settle = (settled - 20u)*1e6
  echo "iout_overshoot_pct = $&overshoot"
  echo "iout_settle_2pct_us = $&settle"
end
.endc
.end
