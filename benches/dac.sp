Khaviq macro wake-up and code steps
.include ../spice/khaviq_dac.spice
.param vdd=1.8
.param tck=250n
.param twake=3.0625u
.param tfirst=20.625u
.param tstep=7u
.param tstop={tfirst + 5*tstep}

* Supplies, reference and driver load
.include khaviq_fixture.spice
vccd vccd 0 {vccd}

* Clock, power-down and code through their source impedance
vclock clocksrc 0 pulse(0 {vccd} 0 2n 2n {tck/2 - 2n} {tck})
rclock clocksrc clk 200
vpd pdsrc 0 pwl(0 {vccd} {twake} {vccd} {twake + 2n} 0)
rpd pdsrc pd 200

* Code bits: 255 at wake-up, then 0 127 128 63 192
* Each code is held for the 20 cycles that ready waits, plus the averaging window and 1 us more,
* so that the settled value is taken after the tail has died out.
.subckt codebit out b0=1 b1=0 b2=1 b3=0 b4=1 b5=0
vbit src 0 pwl(0 {b0*vccd} {tfirst} {b0*vccd} {tfirst + 2n} {b1*vccd}
+ {tfirst + tstep} {b1*vccd} {tfirst + tstep + 2n} {b2*vccd}
+ {tfirst + 2*tstep} {b2*vccd} {tfirst + 2*tstep + 2n} {b3*vccd}
+ {tfirst + 3*tstep} {b3*vccd} {tfirst + 3*tstep + 2n} {b4*vccd}
+ {tfirst + 4*tstep} {b4*vccd} {tfirst + 4*tstep + 2n} {b5*vccd})
rbit src out 1k
.ends codebit
xcode0 code0 codebit
xcode1 code1 codebit
xcode2 code2 codebit
xcode3 code3 codebit
xcode4 code4 codebit
xcode5 code5 codebit
xcode6 code6 codebit b4=0 b5=1
xcode7 code7 codebit b2=0 b3=1 b4=0 b5=1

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
