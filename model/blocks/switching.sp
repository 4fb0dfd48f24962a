Khaviq model block: each bit switched alone through its driver, gbus held
.param vdd=1.8
.param tedge=2n
.param tslot=3u
.param ton=1.5u

* Array with its drivers, gbus, rep and iout held by sources
xarray vdda 0 gbus rep iout swb0 swb1 swb2 swb3 swb4 swb5 swb6 swb7 khaviq_array
xdriver vdda 0 sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 swb0 swb1 swb2 swb3 swb4 swb5 swb6 swb7 khaviq_driver
vdda vdda 0 {vdd}
vgbus gbus 0 @GBUS@
vrep rep 0 @VREP@
viout iout 0 @VIOUT@

* Bit k on from 1 us + k tslot for ton, at the level shifters' swing
.subckt bitpulse out start=1u
vpulse out 0 pwl(0 0 {start} 0 {start + tedge} {vdd} {start + ton} {vdd} {start + ton + tedge} 0)
.ends bitpulse
xpulse0 sw0 bitpulse start=1u
xpulse1 sw1 bitpulse start=4u
xpulse2 sw2 bitpulse start=7u
xpulse3 sw3 bitpulse start=10u
xpulse4 sw4 bitpulse start=13u
xpulse5 sw5 bitpulse start=16u
xpulse6 sw6 bitpulse start=19u
xpulse7 sw7 bitpulse start=22u

.tran 2n 25u 0 10n

.control
set wr_vecnames
run
echo "bit on_delay_s off_delay_s on_charge_c off_charge_c" > switching.txt
let iunit = 125n
foreach bit 0 1 2 3 4 5 6 7
  let start = 1u + $bit*3u
  let stop = start + 1.5u
  let next = start + 3u
  let half = 2^$bit*iunit/2
  meas tran onat when i(viout)=half rise=1 from=$&start
  meas tran offat when i(viout)=half fall=1 from=$&stop
  meas tran qon integ i(vgbus) from=$&start to=$&stop
  meas tran qoff integ i(vgbus) from=$&stop to=$&next
  let ondelay = onat - start
  let offdelay = offat - stop
  echo "$bit $&ondelay $&offdelay $&qon $&qoff" >> switching.txt
end
.endc
.end
