Khaviq model comparison: the whole core at code 255
.param vdd=1.8
.include @FIXTURE@

* Core at code 255, loop closed
xcore vdda 0 iref iout en sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 khaviq_core
ren vdda en 1k
rsw0 vdda sw0 1k
rsw1 vdda sw1 1k
rsw2 vdda sw2 1k
rsw3 vdda sw3 1k
rsw4 vdda sw4 1k
rsw5 vdda sw5 1k
rsw6 vdda sw6 1k
rsw7 vdda sw7 1k

.nodeset v(xcore.xloop.gbus)=0.8 v(xcore.rep)=0.8

.control
op
let fs = i(viout)
let gbus = v(xcore.xloop.gbus)
echo "core_fs_a = $&fs"
echo "core_gbus_v = $&gbus"
let reference = i(viref)
echo "core_iref_a = $&reference"
.endc
.end
