Khaviq power-down with vccd absent, then ramping
.include ../spice/khaviq_dac.spice
.param vdd=1.8
.param toff=8u
.param tramp=10u
.param tstop=23u

* Supplies, reference and driver load
.include khaviq_fixture.spice
vccd vccd 0 pwl(0 0 {toff} 0 {toff + tramp} {vccd})

* Power-down held high by the host, clock stopped, code 255
vpd pd 0 {vccd}
vclock clk 0 0
vcode code 0 {vccd}

* Macro
xdut vdda 0 vccd 0 iref iout clk pd code code code code code code code code ready khaviq_dac
cready ready 0 5f

* Shifters alone with their inputs low, for their own share of the current
vdda_shift vdda_shift 0 {vdd}
vccd_shift vccd_shift 0 pwl(0 0 {toff} 0 {toff + tramp} {vccd})
xshift vdda_shift 0 vccd_shift 0 0 0 0 0 0 0 0 0 0 s0 s1 s2 s3 s4 s5 s6 s7 s8 khaviq_levelshift

* Start every latch in the wrong state: output high
.ic v(xdut.xcontrol.xshift.held0)=0 v(xdut.xcontrol.xshift.held1)=0 v(xdut.xcontrol.xshift.held2)=0
+ v(xdut.xcontrol.xshift.held3)=0 v(xdut.xcontrol.xshift.held4)=0 v(xdut.xcontrol.xshift.held5)=0
+ v(xdut.xcontrol.xshift.held6)=0 v(xdut.xcontrol.xshift.held7)=0 v(xdut.xcontrol.xshift.held8)=0
+ v(xdut.xcontrol.xshift.cleared0)={vdd} v(xdut.xcontrol.xshift.cleared1)={vdd} v(xdut.xcontrol.xshift.cleared2)={vdd}
+ v(xdut.xcontrol.xshift.cleared3)={vdd} v(xdut.xcontrol.xshift.cleared4)={vdd} v(xdut.xcontrol.xshift.cleared5)={vdd}
+ v(xdut.xcontrol.xshift.cleared6)={vdd} v(xdut.xcontrol.xshift.cleared7)={vdd} v(xdut.xcontrol.xshift.cleared8)={vdd}

.option method=gear
.tran 10n {tstop} 0 50n

.control
set wr_vecnames
set wr_singlescale
run
let vsupply = v(vdda)
let gbus = v(xdut.xcore.gbus)
let output = v(iout)
wrdata op.txt vsupply gbus output

* Time for the latches to leave the wrong state
meas tran cleared when v(xdut.en)=0.1 fall=1
let clear_ns = cleared*1e9
echo "wrong_state_clear_ns = $&clear_ns"

* Highest en and switch level at the core, lowest switch gate, from 6 us
* The forced start turns the core on in the operating point, and the switch
* gates need about 2 us through their RC to return to vdda, so the levels are
* taken from 6 us on, still 2 us before vccd starts to rise.
let en = v(xdut.en)
let sw = max(max(max(v(xdut.sw0), v(xdut.sw1)), max(v(xdut.sw2), v(xdut.sw3))), max(max(v(xdut.sw4), v(xdut.sw5)), max(v(xdut.sw6), v(xdut.sw7))))
let gate = min(min(min(v(xdut.xcore.swb0), v(xdut.xcore.swb1)), min(v(xdut.xcore.swb2), v(xdut.xcore.swb3))), min(min(v(xdut.xcore.swb4), v(xdut.xcore.swb5)), min(v(xdut.xcore.swb6), v(xdut.xcore.swb7))))
meas tran en_peak max en from=6u
meas tran sw_peak max sw from=6u
meas tran gate_low min gate from=6u
let en_max_mv = en_peak*1e3
let sw_max_mv = sw_peak*1e3
let gate_below_vdda_mv = (v(vdda)[0] - gate_low)*1e3
echo "en_max_mv = $&en_max_mv"
echo "sw_max_mv = $&sw_max_mv"
echo "gate_below_vdda_mv = $&gate_below_vdda_mv"

* Largest iout in LSB, from 6 us
let magnitude = abs(i(viout))
meas tran iout_peak max magnitude from=6u
let iout_max_lsb = iout_peak/125n
echo "iout_max_lsb = $&iout_max_lsb"

* Supply current with vccd at 0 V and after the ramp
let isupply = -i(vdda) - i(vccd)
meas tran absent avg isupply from=6u to=8u
meas tran present avg isupply from=21u to=23u
let ipd_vccd0_na = absent*1e9
let ipd_ramped_na = present*1e9
let ipd_worst_na = max(ipd_vccd0_na, ipd_ramped_na)
echo "ipd_vccd0_na = $&ipd_vccd0_na"
echo "ipd_ramped_na = $&ipd_ramped_na"
echo "ipd_vccdoff_na = $&ipd_worst_na"

* Shifters' own share
let ishift = -i(vdda_shift) - i(vccd_shift)
meas tran shift_absent avg ishift from=6u to=8u
meas tran shift_present avg ishift from=21u to=23u
let levelshift_ipd_na = max(shift_absent, shift_present)*1e9
echo "levelshift_ipd_na = $&levelshift_ipd_na"
.endc
.end
