Khaviq model block: each bit switched alone through its driver, gbus held
.param vdd=1.8
.param tedge=2n
.param ton=2.5u

* Array with its drivers, gbus, rep and iout held by sources
* The drivers' cancelling capacitors sit on the held gbus, so each bit's charge includes theirs.
xarray vdda 0 gbus rep iout swb0 swb1 swb2 swb3 swb4 swb5 swb6 swb7 khaviq_array
xdriver vdda 0 sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 swb0 swb1 swb2 swb3 swb4 swb5 swb6 swb7 gbus khaviq_driver
vdda vdda 0 {vdd}
vgbus gbus 0 @GBUS@
vrep rep 0 @VREP@
viout iout 0 @VIOUT@

* Bit k on from 1 us + 4 us k for ton, at the level shifters' swing
.subckt bitpulse out start=1u
vpulse out 0 pwl(0 0 {start} 0 {start + tedge} {vdd} {start + ton} {vdd} {start + ton + tedge} 0)
.ends bitpulse
xpulse0 sw0 bitpulse start=1u
xpulse1 sw1 bitpulse start=5u
xpulse2 sw2 bitpulse start=9u
xpulse3 sw3 bitpulse start=13u
xpulse4 sw4 bitpulse start=17u
xpulse5 sw5 bitpulse start=21u
xpulse6 sw6 bitpulse start=25u
xpulse7 sw7 bitpulse start=29u

.tran 2n 33u 0 10n

.control
set wr_vecnames
set wr_singlescale
run
let iout = i(viout)
let igbus = i(vgbus)
wrdata switching.txt iout igbus
.endc
.end
