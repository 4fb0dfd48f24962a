Khaviq power-up with pd low
.include ../spice/khaviq_dac.spice
.param vdd=1.8

* Power-up order: 0 vdda first, 1 vccd first, 2 both together and a vccd dip once ready, 3 as 2 with iref absent
.param order=2

* Supply ramps and the late reference
* Each supply ramps in 10 us. iref arrives 40 us after both supplies are up, so the power-on reset
* releases with no reference and the sequencer has no pd edge to order it by.
.param tramp=10u
.param tfirst=1u
.param tgap=2u
.param tvdda={order == 1 ? tfirst + tramp + tgap : tfirst}
.param tvccd={order == 0 ? tfirst + tramp + tgap : tfirst}
.param tvalid={max(tvdda, tvccd) + tramp}
.param tiref={tvalid + 40u}
.param irefon={order == 3 ? 0 : 1}

* Wake-up after the reference: up to 6 us of loop settling to the flag, then 63 edges to ready,
* and 2 us of ready for its error and the settled current
* The dip comes then and takes vccd to 0.5 V for 10 us, below the reset's falling trip at every
* corner (0.53 V at the lowest), and the wake-up repeats.
.param twake=26u
.param tdip={tiref + twake}
.param tdipwidth=10u
.param tstop={order == 2 ? tdip + tdipwidth + 1u + twake : (order == 3 ? tvalid + 40u : tiref + twake)}

vdda vdda 0 pwl(0 0 {tvdda} 0 {tvdda + tramp} {vdd})
vccd vccd 0 pwl(0 0 {tvccd} 0 {tvccd + tramp} {vccd}
+ {order == 2 ? tdip : tstop + 1u} {vccd} {order == 2 ? tdip + 1u : tstop + 2u} {order == 2 ? 0.5 : vccd}
+ {order == 2 ? tdip + tdipwidth : tstop + 3u} {order == 2 ? 0.5 : vccd}
+ {order == 2 ? tdip + tdipwidth + 1u : tstop + 4u} {vccd})

* Reference from its own source, with finite output resistance
iref 0 irefsrc pwl(0 0 {tiref} 0 {tiref + 1u} {irefon*1u})
rsource irefsrc 0 100meg
viref irefsrc iref 0

* Driver mirror input with its wiring
viout iout drv 0
xdriver drv drv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwiring drv 0 0.2p

* Clock from the host's supply, running from the start; pd low and code 255 from vccd
* Code 255 gives the largest release kick and the largest current to hold within 1 LSB at ready.
.param tck=250n
vclock clocksrc 0 sin({vccd/2} {vccd/2} {1/tck} {3*tck/4} 0 -90)
rclock clocksrc clk 200
vpd pd 0 0
rcode vccd code 1k

* Macro
xdut vdda 0 vccd 0 iref iout clk pd code code code code code code code code ready khaviq_dac
cready ready 0 5f

.option method=gear
.tran 5n {tstop} 0 20n

.control
set wr_vecnames
set wr_singlescale
run

* Analog nodes for the rail check, from the moment both supplies are up
let vsupply = v(vdda)
let gbus = v(xdut.xcore.gbus)
let rep = v(xdut.rep)
let output = v(iout)
let reference = v(iref)
wrdata op.txt vsupply gbus rep output reference

let iout = i(viout)
let vdda = v(vdda)
let vccd = v(vccd)
let en = v(xdut.en)
let sw0 = v(xdut.sw0)
let sw7 = v(xdut.sw7)
let por = v(xdut.xcontrol.por)
let flag = v(xdut.xcontrol.flag)
let ready = v(ready)
let clk = v(clk)
wrdata por_wave.txt vdda vccd iout en sw0 sw7 por flag ready clk
.endc
.end
