v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Khaviq loop amplifier} -230 -880 0 0 0.5 0.5 {}
T {Unit's I*R at 28.8 units' current,} 480 -720 0 0 0.2 0.2 {}
T {5.73 um wide for matching} 480 -700 0 0 0.2 0.2 {}
T {Unit-like diode, 130 um2 for matching,} 540 -510 0 0 0.2 0.2 {}
T {its voltage tracks gbus at every corner} 540 -490 0 0 0.2 0.2 {}
T {Same as xrm1} 1180 -690 0 0 0.2 0.2 {}
T {Same as xm3 to cancel the systematic offset} 1160 -515 0 0 0.2 0.2 {}
T {96 um2 for offset; W/L 6 keeps} 560 -360 0 0 0.2 0.2 {}
T {the output floor low at ss_cold} 560 -340 0 0 0.2 0.2 {}
T {Matched to xm1} 1100 -440 0 0 0.2 0.2 {}
T {14.4x the bias diode: tail scaled with gbus's 10 pF} 1000 -260 0 0 0.2 0.2 {}
T {Tail switch, W/L 14.4 for a small drop} 1000 -150 0 0 0.2 0.2 {}
T {Copies half of Dref's current} -180 -420 0 0 0.2 0.2 {}
T {Cuts the bias branch in power-down} -240 -240 0 0 0.2 0.2 {}
T {1:1 mirror of the bias current} -230 -600 0 0 0.2 0.2 {}
T {Same as xmp1} 420 -610 0 0 0.2 0.2 {}
T {Wide, low-density diode} 150 -240 0 0 0.2 0.2 {}
T {that sets the tail's gate} 150 -220 0 0 0.2 0.2 {}
N 40 -740 100 -740 {lab=vdda}
N 100 -740 400 -740 {lab=vdda}
N 400 -740 750 -740 {lab=vdda}
N 750 -740 1050 -740 {lab=vdda}
N 40 -100 100 -100 {lab=vssa}
N 100 -100 400 -100 {lab=vssa}
N 400 -100 900 -100 {lab=vssa}
N 100 -740 100 -580 {lab=vdda}
N 400 -740 400 -580 {lab=vdda}
N 140 -550 160 -550 {lab=pb}
N 160 -550 360 -550 {lab=pb}
N 160 -550 160 -500 {lab=pb}
N 100 -500 160 -500 {lab=pb}
N 100 -520 100 -500 {lab=pb}
N 100 -500 100 -430 {lab=pb}
N 100 -370 100 -310 {lab=bs}
N 100 -250 100 -100 {lab=vssa}
N 0 -400 60 -400 {lab=ref}
N 0 -280 60 -280 {lab=en}
N 400 -520 400 -330 {lab=nb}
N 400 -330 400 -310 {lab=nb}
N 400 -330 460 -330 {lab=nb}
N 460 -330 460 -280 {lab=nb}
N 440 -280 460 -280 {lab=nb}
N 460 -280 860 -280 {lab=nb}
N 400 -250 400 -100 {lab=vssa}
N 750 -740 750 -710 {lab=vdda}
N 1050 -740 1050 -710 {lab=vdda}
N 750 -650 750 -580 {lab=sm1}
N 1050 -650 1050 -580 {lab=sm2}
N 790 -550 810 -550 {lab=dm}
N 810 -550 1010 -550 {lab=dm}
N 810 -550 810 -500 {lab=dm}
N 750 -500 810 -500 {lab=dm}
N 750 -520 750 -500 {lab=dm}
N 750 -500 750 -430 {lab=dm}
N 1050 -520 1050 -480 {lab=out}
N 1050 -480 1050 -430 {lab=out}
N 1050 -480 1210 -480 {lab=out}
N 650 -400 710 -400 {lab=inp}
N 1090 -400 1150 -400 {lab=inn}
N 750 -370 750 -340 {lab=tail}
N 750 -340 900 -340 {lab=tail}
N 900 -340 1050 -340 {lab=tail}
N 1050 -370 1050 -340 {lab=tail}
N 900 -340 900 -310 {lab=tail}
N 900 -250 900 -200 {lab=ts}
N 900 -140 900 -100 {lab=vssa}
N 800 -170 860 -170 {lab=en}
N 690 -680 730 -680 {lab=vssa}
N 1070 -680 1110 -680 {lab=vssa}
N 10 -550 100 -550 {lab=vdda}
N 400 -550 490 -550 {lab=vdda}
N 660 -550 750 -550 {lab=vdda}
N 1050 -550 1140 -550 {lab=vdda}
N 100 -400 190 -400 {lab=vssa}
N 100 -280 190 -280 {lab=vssa}
N 310 -280 400 -280 {lab=vssa}
N 750 -400 840 -400 {lab=vssa}
N 960 -400 1050 -400 {lab=vssa}
N 900 -280 990 -280 {lab=vssa}
N 900 -170 990 -170 {lab=vssa}
C {devices/iopin.sym} 40 -740 2 0 {name=p1 lab=vdda}
C {devices/iopin.sym} 40 -100 2 0 {name=p2 lab=vssa}
C {devices/ipin.sym} 650 -400 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 1150 -400 2 0 {name=p4 lab=inn}
C {devices/opin.sym} 1210 -480 0 0 {name=p5 lab=out}
C {devices/ipin.sym} 0 -400 0 0 {name=p6 lab=ref}
C {devices/ipin.sym} 800 -170 0 0 {name=p7 lab=en}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 750 -680 2 1 {name=xrm1
L=76.7
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 770 -550 0 1 {name=xm3
W=172.8
L=0.75
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1050 -680 2 0 {name=xrm2
L=76.7
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1030 -550 0 0 {name=xm4
W=172.8
L=0.75
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 730 -400 0 0 {name=xm1
W=24
L=4
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1070 -400 0 1 {name=xm2
W=24
L=4
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 -280 0 0 {name=xm5
W=57.6
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 -170 0 0 {name=xm6
W=7.2
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 80 -400 0 0 {name=xmb1
W=1
L=16
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 80 -280 0 0 {name=xmb0
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 120 -550 0 1 {name=xmp1
W=2
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 380 -550 0 0 {name=xmp2
W=2
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 -280 0 1 {name=xmnb
W=4
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 0 -280 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} 690 -680 0 0 {name=l2 lab=vssa}
C {devices/lab_pin.sym} 1110 -680 0 1 {name=l3 lab=vssa}
C {devices/lab_pin.sym} 10 -550 0 0 {name=l4 lab=vdda}
C {devices/lab_pin.sym} 490 -550 0 1 {name=l5 lab=vdda}
C {devices/lab_pin.sym} 660 -550 0 0 {name=l6 lab=vdda}
C {devices/lab_pin.sym} 1140 -550 0 1 {name=l7 lab=vdda}
C {devices/lab_pin.sym} 190 -400 0 1 {name=l8 lab=vssa}
C {devices/lab_pin.sym} 190 -280 0 1 {name=l9 lab=vssa}
C {devices/lab_pin.sym} 310 -280 0 0 {name=l10 lab=vssa}
C {devices/lab_pin.sym} 840 -400 0 1 {name=l11 lab=vssa}
C {devices/lab_pin.sym} 960 -400 0 0 {name=l12 lab=vssa}
C {devices/lab_pin.sym} 990 -280 0 1 {name=l13 lab=vssa}
C {devices/lab_pin.sym} 990 -170 0 1 {name=l14 lab=vssa}
C {devices/lab_wire.sym} 250 -550 0 0 {name=l15 lab=pb}
C {devices/lab_wire.sym} 100 -340 1 0 {name=l16 lab=bs}
C {devices/lab_wire.sym} 600 -280 0 0 {name=l17 lab=nb}
C {devices/lab_wire.sym} 750 -630 1 0 {name=l18 lab=sm1}
C {devices/lab_wire.sym} 1050 -630 1 0 {name=l19 lab=sm2}
C {devices/lab_wire.sym} 910 -550 0 0 {name=l20 lab=dm}
C {devices/lab_wire.sym} 830 -340 0 0 {name=l21 lab=tail}
C {devices/lab_wire.sym} 900 -225 1 0 {name=l22 lab=ts}
