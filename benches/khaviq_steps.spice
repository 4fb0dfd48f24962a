* Khaviq macro code-step stimulus and figures
.include ../spice/khaviq_dac.spice
.param vdd=1.8

* Stimulus timing
* Each code is held for the STEP cycles that ready waits after a change, then for the averaging
* window and 1 us more, so that the settled value is taken after the tail has died out.
* Raise stepcycles with the sequencer's STEP, or the measurement fails on the short hold.
.param tck=250n
.param twake=3.0625u
.param stepcycles=20
.param tsettled=2u
.param tstep={stepcycles*tck + tsettled}
* Code 255 is released on edge HOLD + 2 = 42 after pd falls and gets its ready STEP cycles later.
* Every code change falls midway between clock edges.
.param tfirst={twake + (42 + stepcycles)*tck + tsettled + tck/4}
* The deck sets nsteps, the number of codes after wake-up. The last code waits for its sampling
* edge like the others, so the run ends one period later.
.param tstop={tfirst + nsteps*tstep + tck}

* Supplies, reference and driver load
.include khaviq_fixture.spice
vccd vccd 0 {vccd}

* Clock, power-down and code through their source impedance
* The clock is a sine that rises through mid-supply at every multiple of tck from tck on. A pulse's
* corners restart the time step at each edge and double the run time, and only the sequencer's
* input bridge sees clk, which switches at the first time point past mid-supply (20 ns at most).
vclock clocksrc 0 sin({vccd/2} {vccd/2} {1/tck} {3*tck/4} 0 -90)
rclock clocksrc clk 200
vpd pdsrc 0 pwl(0 {vccd} {twake} {vccd} {twake + 2n} 0)
rpd pdsrc pd 200

* Macro
xdut vdda 0 vccd 0 iref iout clk pd code0 code1 code2 code3 code4 code5 code6 code7 ready khaviq_dac
cready ready 0 5f

* Gear integration: trapezoidal rings on iout after units turn off
.option method=gear
.tran 5n {tstop} 0 20n

.control
set wr_vecnames
set wr_singlescale

* Transient
* The compiled sequencer runs once per load, so the transient's own operating point serves and no op comes first.
run
let vsupply = v(vdda)

* Analog nodes for the rail check, over the whole run
let gbus = v(xdut.xcore.gbus)
let rep = v(xdut.rep)
let reference = v(iref)
let output = v(iout)
let tail = v(xdut.xcore.xota.tail)
let mirror = v(xdut.xcore.xota.dm)
* The OTA mirror's resistor node stands for the array's, whose extracted names differ from the schematic's
let source = v(xdut.xcore.xota.sm1)
wrdata op.txt vsupply gbus rep reference output tail mirror source
let iout = i(viout)
let isupply = -i(vdda) - i(vccd)
let en = v(xdut.en)
let sw0 = v(xdut.sw0)
let sw1 = v(xdut.sw1)
let sw2 = v(xdut.sw2)
let sw3 = v(xdut.sw3)
let sw4 = v(xdut.sw4)
let sw5 = v(xdut.sw5)
let sw6 = v(xdut.sw6)
let sw7 = v(xdut.sw7)
let pd = v(pd)
let ready = v(ready)
wrdata dac_wave.txt pd ready en sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 iout gbus isupply vsupply
.endc
