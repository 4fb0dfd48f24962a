Khaviq slow supply ramps with pd low
.include ../spice/khaviq_dac.spice
.param vdd=1.8

* Ramp time and order: 0 vdda first, 1 vccd first, 2 vccd up and vdda creeping to 1.62 V
* A slow ramp spends longest near the detectors' thresholds, where a release without hysteresis
* chatters; the creeping vdda ends at the lowest valid supply and never goes past it.
.param ramp=100u
.param order=0
.param tfirst=1u
.param tgap=2u
.param tfast=10u
.param tvdda={order == 0 ? tfirst : (order == 1 ? tfirst + ramp + tgap : tfirst + tfast + tgap)}
.param tvccd={order == 1 ? tfirst : (order == 0 ? tfirst + ramp + tgap : tfirst)}
.param vccdramp={order == 2 ? tfast : ramp}
.param vddafinal={order == 2 ? 1.62 : vdd}
.param tstop={max(tvdda + ramp, tvccd + vccdramp) + 25u}

vdda vdda 0 pwl(0 0 {tvdda} 0 {tvdda + ramp} {vddafinal})
vccd vccd 0 pwl(0 0 {tvccd} 0 {tvccd + vccdramp} {vccd})

* Reference and replica currents from the start
* The loop is not in this bench: the replica's share of iref flows into Dr from a source of its own,
* so the flag's window holds once the flag is biased and the release waits only on the supplies.
iref 0 irefsrc 1u
rsource irefsrc 0 100meg
viref irefsrc ref 0
irep 0 repsrc 1u
rrep repsrc 0 100meg
vrep repsrc rep 0
xdiodes 0 rep ref khaviq_diodes

* Clock, pd low and code 255 from vccd
.param tck=250n
vclock clocksrc 0 sin({vccd/2} {vccd/2} {1/tck} {3*tck/4} 0 -90)
rclock clocksrc clk 200
vpd pd 0 0
rcode vccd code 1k

* Sequencer side, loaded by the wiring to the core
xcontrol vdda 0 vccd 0 ref rep clk pd code code code code code code code code ready en sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 khaviq_control
cen en 0 50f
csw0 sw0 0 50f
csw7 sw7 0 50f
cready ready 0 5f

.option method=gear
.tran 10n {tstop} 0 50n

.control
set wr_vecnames
set wr_singlescale
run
let vdda = v(vdda)
let vccd = v(vccd)
let en = v(en)
let sw0 = v(sw0)
let sw7 = v(sw7)
let por = v(xcontrol.por)
let flag = v(xcontrol.flag)
let ready = v(ready)
let clk = v(clk)
wrdata ramp_wave.txt vdda vccd en sw0 sw7 por flag ready clk
.endc
.end
