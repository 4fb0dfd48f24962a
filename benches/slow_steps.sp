Khaviq macro, the model's slowest code steps on transistors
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
* The last code waits for its sampling edge like the others, so the run ends one period later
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

* Code sequence: 255 at wake-up, then each pair of the list, then the major carry both ways
* The pairs are the ten slowest of the model's search at ss_cold (Khaviq model records, Code steps).
* Each pair is entered from the settled code before it, as in the search.
.param c1=0 c2=182 c3=0 c4=183 c5=0 c6=184 c7=0 c8=185 c9=0 c10=186
+ c11=0 c12=187 c13=0 c14=188 c15=0 c16=189 c17=0 c18=190 c19=0 c20=191
+ c21=127 c22=128 c23=127
.param nsteps=23

* Bit k of code c
.func bit(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k + 1))}

.subckt codebit out k=0
vbit src 0 pwl(0 {vccd}
+ {tfirst + 0*tstep} {vccd} {tfirst + 0*tstep + 2n} {bit(c1, k)*vccd}
+ {tfirst + 1*tstep} {bit(c1, k)*vccd} {tfirst + 1*tstep + 2n} {bit(c2, k)*vccd}
+ {tfirst + 2*tstep} {bit(c2, k)*vccd} {tfirst + 2*tstep + 2n} {bit(c3, k)*vccd}
+ {tfirst + 3*tstep} {bit(c3, k)*vccd} {tfirst + 3*tstep + 2n} {bit(c4, k)*vccd}
+ {tfirst + 4*tstep} {bit(c4, k)*vccd} {tfirst + 4*tstep + 2n} {bit(c5, k)*vccd}
+ {tfirst + 5*tstep} {bit(c5, k)*vccd} {tfirst + 5*tstep + 2n} {bit(c6, k)*vccd}
+ {tfirst + 6*tstep} {bit(c6, k)*vccd} {tfirst + 6*tstep + 2n} {bit(c7, k)*vccd}
+ {tfirst + 7*tstep} {bit(c7, k)*vccd} {tfirst + 7*tstep + 2n} {bit(c8, k)*vccd}
+ {tfirst + 8*tstep} {bit(c8, k)*vccd} {tfirst + 8*tstep + 2n} {bit(c9, k)*vccd}
+ {tfirst + 9*tstep} {bit(c9, k)*vccd} {tfirst + 9*tstep + 2n} {bit(c10, k)*vccd}
+ {tfirst + 10*tstep} {bit(c10, k)*vccd} {tfirst + 10*tstep + 2n} {bit(c11, k)*vccd}
+ {tfirst + 11*tstep} {bit(c11, k)*vccd} {tfirst + 11*tstep + 2n} {bit(c12, k)*vccd}
+ {tfirst + 12*tstep} {bit(c12, k)*vccd} {tfirst + 12*tstep + 2n} {bit(c13, k)*vccd}
+ {tfirst + 13*tstep} {bit(c13, k)*vccd} {tfirst + 13*tstep + 2n} {bit(c14, k)*vccd}
+ {tfirst + 14*tstep} {bit(c14, k)*vccd} {tfirst + 14*tstep + 2n} {bit(c15, k)*vccd}
+ {tfirst + 15*tstep} {bit(c15, k)*vccd} {tfirst + 15*tstep + 2n} {bit(c16, k)*vccd}
+ {tfirst + 16*tstep} {bit(c16, k)*vccd} {tfirst + 16*tstep + 2n} {bit(c17, k)*vccd}
+ {tfirst + 17*tstep} {bit(c17, k)*vccd} {tfirst + 17*tstep + 2n} {bit(c18, k)*vccd}
+ {tfirst + 18*tstep} {bit(c18, k)*vccd} {tfirst + 18*tstep + 2n} {bit(c19, k)*vccd}
+ {tfirst + 19*tstep} {bit(c19, k)*vccd} {tfirst + 19*tstep + 2n} {bit(c20, k)*vccd}
+ {tfirst + 20*tstep} {bit(c20, k)*vccd} {tfirst + 20*tstep + 2n} {bit(c21, k)*vccd}
+ {tfirst + 21*tstep} {bit(c21, k)*vccd} {tfirst + 21*tstep + 2n} {bit(c22, k)*vccd}
+ {tfirst + 22*tstep} {bit(c22, k)*vccd} {tfirst + 22*tstep + 2n} {bit(c23, k)*vccd})
rbit src out 1k
.ends codebit
xcode0 code0 codebit k=0
xcode1 code1 codebit k=1
xcode2 code2 codebit k=2
xcode3 code3 codebit k=3
xcode4 code4 codebit k=4
xcode5 code5 codebit k=5
xcode6 code6 codebit k=6
xcode7 code7 codebit k=7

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
let gbus = v(xdut.xcore.xloop.gbus)
let rep = v(xdut.xcore.rep)
let reference = v(iref)
let output = v(iout)
let tail = v(xdut.xcore.xloop.xota.tail)
let mirror = v(xdut.xcore.xloop.xota.dm)
* The OTA mirror's resistor node stands for the array's, whose extracted names differ from the schematic's
let source = v(xdut.xcore.xloop.xota.sm1)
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
.end
