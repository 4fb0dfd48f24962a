v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Khaviq switch drivers} 0 -900 0 0 0.5 0.5 {}
T {Each bit's second inverter drives 2^k cancelling capacitors of 5.4 fF into gbus, rising as the bit's units turn on, so that their charge offsets the gate-drain charge the units pull from gbus.} 0 -790 0 0 0.25 0.25 {}
T {Every bit sees the same load, its own switch gates and the array's swb wiring padded to bit 7's, so that every edge has the same RC shape.} 0 -850 0 0 0.25 0.25 {}
T {The series resistor sets the edge both ways: slow enough to spread the switch channel charge and the release kick, fast enough that a code step settles within its hold at ss_cold.} 0 -820 0 0 0.25 0.25 {}
T {Bit 0, 1 switch gate} 300 -720 0 0 0.3 0.3 {}
T {L 0.5 for leakage, far stronger than the resistor} 340 -620 0 0 0.2 0.2 {}
T {11 um, about 63 kohm: iout stays above -1 uA on a turn-off at ff_hot} 530 -400 0 0 0.2 0.2 {}
T {pad: 127 switch gates and 1190 fF of wiring} 540 -220 0 0 0.2 0.2 {}
T {Bit 1, 2 switch gates} 900 -720 0 0 0.3 0.3 {}
T {pad: 126 switch gates and 1139 fF of wiring} 1140 -220 0 0 0.2 0.2 {}
T {Bit 2, 4 switch gates} 1500 -720 0 0 0.3 0.3 {}
T {pad: 124 switch gates and 1048 fF of wiring} 1740 -220 0 0 0.2 0.2 {}
T {Bit 3, 8 switch gates} 2100 -720 0 0 0.3 0.3 {}
T {pad: 120 switch gates and 857 fF of wiring} 2340 -220 0 0 0.2 0.2 {}
T {Bit 4, 16 switch gates} 2700 -720 0 0 0.3 0.3 {}
T {pad: 112 switch gates and 712 fF of wiring} 2940 -220 0 0 0.2 0.2 {}
T {Bit 5, 32 switch gates} 3300 -720 0 0 0.3 0.3 {}
T {pad: 96 switch gates and 412 fF of wiring} 3540 -220 0 0 0.2 0.2 {}
T {Bit 6, 64 switch gates} 3900 -720 0 0 0.3 0.3 {}
T {pad: 64 switch gates and 113 fF of wiring} 4140 -220 0 0 0.2 0.2 {}
T {Bit 7, 128 switch gates} 4500 -720 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -700 0 0 {name=p0 lab=vdda}
C {devices/iopin.sym} -400 -640 0 0 {name=p1 lab=vssa}
C {devices/ipin.sym} -400 -500 0 0 {name=p2 lab=sw0}
C {devices/ipin.sym} -400 -460 0 0 {name=p3 lab=sw1}
C {devices/ipin.sym} -400 -420 0 0 {name=p4 lab=sw2}
C {devices/ipin.sym} -400 -380 0 0 {name=p5 lab=sw3}
C {devices/ipin.sym} -400 -340 0 0 {name=p6 lab=sw4}
C {devices/ipin.sym} -400 -300 0 0 {name=p7 lab=sw5}
C {devices/ipin.sym} -400 -260 0 0 {name=p8 lab=sw6}
C {devices/ipin.sym} -400 -220 0 0 {name=p9 lab=sw7}
C {devices/opin.sym} -300 -500 0 0 {name=p10 lab=swb0}
C {devices/opin.sym} -300 -460 0 0 {name=p11 lab=swb1}
C {devices/opin.sym} -300 -420 0 0 {name=p12 lab=swb2}
C {devices/opin.sym} -300 -380 0 0 {name=p13 lab=swb3}
C {devices/opin.sym} -300 -340 0 0 {name=p14 lab=swb4}
C {devices/opin.sym} -300 -300 0 0 {name=p15 lab=swb5}
C {devices/opin.sym} -300 -260 0 0 {name=p16 lab=swb6}
C {devices/opin.sym} -300 -220 0 0 {name=p17 lab=swb7}
C {devices/iopin.sym} -400 -160 0 0 {name=p18 lab=gbus}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=xmp0
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -630 0 0 {name=l1 lab=vdda}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l2 lab=sw0}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l3 lab=drive0}
C {devices/lab_pin.sym} 320 -600 0 0 {name=l4 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 -480 0 0 {name=xmn0
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -510 0 0 {name=l5 lab=drive0}
C {devices/lab_pin.sym} 280 -480 0 0 {name=l6 lab=sw0}
C {devices/lab_pin.sym} 320 -450 0 0 {name=l7 lab=vssa}
C {devices/lab_pin.sym} 320 -480 0 0 {name=l8 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 -380 0 0 {name=xr0
L=11
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -410 0 0 {name=l9 lab=drive0}
C {devices/lab_pin.sym} 500 -350 0 0 {name=l10 lab=swb0}
C {devices/lab_pin.sym} 480 -380 0 0 {name=l11 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=xmc0
W=72.69
L=7.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l12 lab=swb0}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l13 lab=vdda}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l14 lab=vdda}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l15 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=xmp1
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 -630 0 0 {name=l16 lab=vdda}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l17 lab=sw1}
C {devices/lab_pin.sym} 920 -570 0 0 {name=l18 lab=drive1}
C {devices/lab_pin.sym} 920 -600 0 0 {name=l19 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 900 -480 0 0 {name=xmn1
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 -510 0 0 {name=l20 lab=drive1}
C {devices/lab_pin.sym} 880 -480 0 0 {name=l21 lab=sw1}
C {devices/lab_pin.sym} 920 -450 0 0 {name=l22 lab=vssa}
C {devices/lab_pin.sym} 920 -480 0 0 {name=l23 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1100 -380 0 0 {name=xr1
L=11
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -410 0 0 {name=l24 lab=drive1}
C {devices/lab_pin.sym} 1100 -350 0 0 {name=l25 lab=swb1}
C {devices/lab_pin.sym} 1080 -380 0 0 {name=l26 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=xmc1
W=71.44
L=7.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l27 lab=swb1}
C {devices/lab_pin.sym} 1120 -230 0 0 {name=l28 lab=vdda}
C {devices/lab_pin.sym} 1120 -170 0 0 {name=l29 lab=vdda}
C {devices/lab_pin.sym} 1120 -200 0 0 {name=l30 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -600 0 0 {name=xmp2
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1520 -630 0 0 {name=l31 lab=vdda}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l32 lab=sw2}
C {devices/lab_pin.sym} 1520 -570 0 0 {name=l33 lab=drive2}
C {devices/lab_pin.sym} 1520 -600 0 0 {name=l34 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -480 0 0 {name=xmn2
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1520 -510 0 0 {name=l35 lab=drive2}
C {devices/lab_pin.sym} 1480 -480 0 0 {name=l36 lab=sw2}
C {devices/lab_pin.sym} 1520 -450 0 0 {name=l37 lab=vssa}
C {devices/lab_pin.sym} 1520 -480 0 0 {name=l38 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 -380 0 0 {name=xr2
L=11
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 -410 0 0 {name=l39 lab=drive2}
C {devices/lab_pin.sym} 1700 -350 0 0 {name=l40 lab=swb2}
C {devices/lab_pin.sym} 1680 -380 0 0 {name=l41 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=xmc2
W=69.12
L=7.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l42 lab=swb2}
C {devices/lab_pin.sym} 1720 -230 0 0 {name=l43 lab=vdda}
C {devices/lab_pin.sym} 1720 -170 0 0 {name=l44 lab=vdda}
C {devices/lab_pin.sym} 1720 -200 0 0 {name=l45 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -600 0 0 {name=xmp3
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2120 -630 0 0 {name=l46 lab=vdda}
C {devices/lab_pin.sym} 2080 -600 0 0 {name=l47 lab=sw3}
C {devices/lab_pin.sym} 2120 -570 0 0 {name=l48 lab=drive3}
C {devices/lab_pin.sym} 2120 -600 0 0 {name=l49 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -480 0 0 {name=xmn3
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2120 -510 0 0 {name=l50 lab=drive3}
C {devices/lab_pin.sym} 2080 -480 0 0 {name=l51 lab=sw3}
C {devices/lab_pin.sym} 2120 -450 0 0 {name=l52 lab=vssa}
C {devices/lab_pin.sym} 2120 -480 0 0 {name=l53 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2300 -380 0 0 {name=xr3
L=11
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 -410 0 0 {name=l54 lab=drive3}
C {devices/lab_pin.sym} 2300 -350 0 0 {name=l55 lab=swb3}
C {devices/lab_pin.sym} 2280 -380 0 0 {name=l56 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -200 0 0 {name=xmc3
W=64.33
L=7.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2280 -200 0 0 {name=l57 lab=swb3}
C {devices/lab_pin.sym} 2320 -230 0 0 {name=l58 lab=vdda}
C {devices/lab_pin.sym} 2320 -170 0 0 {name=l59 lab=vdda}
C {devices/lab_pin.sym} 2320 -200 0 0 {name=l60 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -600 0 0 {name=xmp4
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2720 -630 0 0 {name=l61 lab=vdda}
C {devices/lab_pin.sym} 2680 -600 0 0 {name=l62 lab=sw4}
C {devices/lab_pin.sym} 2720 -570 0 0 {name=l63 lab=drive4}
C {devices/lab_pin.sym} 2720 -600 0 0 {name=l64 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -480 0 0 {name=xmn4
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2720 -510 0 0 {name=l65 lab=drive4}
C {devices/lab_pin.sym} 2680 -480 0 0 {name=l66 lab=sw4}
C {devices/lab_pin.sym} 2720 -450 0 0 {name=l67 lab=vssa}
C {devices/lab_pin.sym} 2720 -480 0 0 {name=l68 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2900 -380 0 0 {name=xr4
L=11
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2900 -410 0 0 {name=l69 lab=drive4}
C {devices/lab_pin.sym} 2900 -350 0 0 {name=l70 lab=swb4}
C {devices/lab_pin.sym} 2880 -380 0 0 {name=l71 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -200 0 0 {name=xmc4
W=58.62
L=7.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2880 -200 0 0 {name=l72 lab=swb4}
C {devices/lab_pin.sym} 2920 -230 0 0 {name=l73 lab=vdda}
C {devices/lab_pin.sym} 2920 -170 0 0 {name=l74 lab=vdda}
C {devices/lab_pin.sym} 2920 -200 0 0 {name=l75 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -600 0 0 {name=xmp5
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3320 -630 0 0 {name=l76 lab=vdda}
C {devices/lab_pin.sym} 3280 -600 0 0 {name=l77 lab=sw5}
C {devices/lab_pin.sym} 3320 -570 0 0 {name=l78 lab=drive5}
C {devices/lab_pin.sym} 3320 -600 0 0 {name=l79 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -480 0 0 {name=xmn5
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3320 -510 0 0 {name=l80 lab=drive5}
C {devices/lab_pin.sym} 3280 -480 0 0 {name=l81 lab=sw5}
C {devices/lab_pin.sym} 3320 -450 0 0 {name=l82 lab=vssa}
C {devices/lab_pin.sym} 3320 -480 0 0 {name=l83 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3500 -380 0 0 {name=xr5
L=11
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3500 -410 0 0 {name=l84 lab=drive5}
C {devices/lab_pin.sym} 3500 -350 0 0 {name=l85 lab=swb5}
C {devices/lab_pin.sym} 3480 -380 0 0 {name=l86 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -200 0 0 {name=xmc5
W=47.02
L=7.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3480 -200 0 0 {name=l87 lab=swb5}
C {devices/lab_pin.sym} 3520 -230 0 0 {name=l88 lab=vdda}
C {devices/lab_pin.sym} 3520 -170 0 0 {name=l89 lab=vdda}
C {devices/lab_pin.sym} 3520 -200 0 0 {name=l90 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -600 0 0 {name=xmp6
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3920 -630 0 0 {name=l91 lab=vdda}
C {devices/lab_pin.sym} 3880 -600 0 0 {name=l92 lab=sw6}
C {devices/lab_pin.sym} 3920 -570 0 0 {name=l93 lab=drive6}
C {devices/lab_pin.sym} 3920 -600 0 0 {name=l94 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -480 0 0 {name=xmn6
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3920 -510 0 0 {name=l95 lab=drive6}
C {devices/lab_pin.sym} 3880 -480 0 0 {name=l96 lab=sw6}
C {devices/lab_pin.sym} 3920 -450 0 0 {name=l97 lab=vssa}
C {devices/lab_pin.sym} 3920 -480 0 0 {name=l98 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 4100 -380 0 0 {name=xr6
L=11
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4100 -410 0 0 {name=l99 lab=drive6}
C {devices/lab_pin.sym} 4100 -350 0 0 {name=l100 lab=swb6}
C {devices/lab_pin.sym} 4080 -380 0 0 {name=l101 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -200 0 0 {name=xmc6
W=28.72
L=7.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4080 -200 0 0 {name=l102 lab=swb6}
C {devices/lab_pin.sym} 4120 -230 0 0 {name=l103 lab=vdda}
C {devices/lab_pin.sym} 4120 -170 0 0 {name=l104 lab=vdda}
C {devices/lab_pin.sym} 4120 -200 0 0 {name=l105 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -600 0 0 {name=xmp7
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4520 -630 0 0 {name=l106 lab=vdda}
C {devices/lab_pin.sym} 4480 -600 0 0 {name=l107 lab=sw7}
C {devices/lab_pin.sym} 4520 -570 0 0 {name=l108 lab=drive7}
C {devices/lab_pin.sym} 4520 -600 0 0 {name=l109 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -480 0 0 {name=xmn7
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4520 -510 0 0 {name=l110 lab=drive7}
C {devices/lab_pin.sym} 4480 -480 0 0 {name=l111 lab=sw7}
C {devices/lab_pin.sym} 4520 -450 0 0 {name=l112 lab=vssa}
C {devices/lab_pin.sym} 4520 -480 0 0 {name=l113 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 4700 -380 0 0 {name=xr7
L=11
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4700 -410 0 0 {name=l114 lab=drive7}
C {devices/lab_pin.sym} 4700 -350 0 0 {name=l115 lab=swb7}
C {devices/lab_pin.sym} 4680 -380 0 0 {name=l116 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 550 -600 0 0 {name=xmpa0
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 570 -630 0 0 {name=l201 lab=vdda}
C {devices/lab_pin.sym} 530 -600 0 0 {name=l202 lab=drive0}
C {devices/lab_pin.sym} 570 -570 0 0 {name=l203 lab=cancel0}
C {devices/lab_pin.sym} 570 -600 0 0 {name=l204 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 550 -480 0 0 {name=xmna0
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 570 -510 0 0 {name=l205 lab=cancel0}
C {devices/lab_pin.sym} 530 -480 0 0 {name=l206 lab=drive0}
C {devices/lab_pin.sym} 570 -450 0 0 {name=l207 lab=vssa}
C {devices/lab_pin.sym} 570 -480 0 0 {name=l208 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -100 0 0 {name=xca0
W=1.5
L=1.5
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 700 -130 0 0 {name=l209 lab=cancel0}
C {devices/lab_pin.sym} 700 -70 0 0 {name=l210 lab=gbus}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -600 0 0 {name=xmpa1
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1170 -630 0 0 {name=l211 lab=vdda}
C {devices/lab_pin.sym} 1130 -600 0 0 {name=l212 lab=drive1}
C {devices/lab_pin.sym} 1170 -570 0 0 {name=l213 lab=cancel1}
C {devices/lab_pin.sym} 1170 -600 0 0 {name=l214 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -480 0 0 {name=xmna1
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1170 -510 0 0 {name=l215 lab=cancel1}
C {devices/lab_pin.sym} 1130 -480 0 0 {name=l216 lab=drive1}
C {devices/lab_pin.sym} 1170 -450 0 0 {name=l217 lab=vssa}
C {devices/lab_pin.sym} 1170 -480 0 0 {name=l218 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -100 0 0 {name=xca1
W=1.5
L=1.5
MF=2
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 1300 -130 0 0 {name=l219 lab=cancel1}
C {devices/lab_pin.sym} 1300 -70 0 0 {name=l220 lab=gbus}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -600 0 0 {name=xmpa2
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1770 -630 0 0 {name=l221 lab=vdda}
C {devices/lab_pin.sym} 1730 -600 0 0 {name=l222 lab=drive2}
C {devices/lab_pin.sym} 1770 -570 0 0 {name=l223 lab=cancel2}
C {devices/lab_pin.sym} 1770 -600 0 0 {name=l224 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1750 -480 0 0 {name=xmna2
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1770 -510 0 0 {name=l225 lab=cancel2}
C {devices/lab_pin.sym} 1730 -480 0 0 {name=l226 lab=drive2}
C {devices/lab_pin.sym} 1770 -450 0 0 {name=l227 lab=vssa}
C {devices/lab_pin.sym} 1770 -480 0 0 {name=l228 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -100 0 0 {name=xca2
W=1.5
L=1.5
MF=4
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 1900 -130 0 0 {name=l229 lab=cancel2}
C {devices/lab_pin.sym} 1900 -70 0 0 {name=l230 lab=gbus}
C {sky130_fd_pr/pfet_01v8.sym} 2350 -600 0 0 {name=xmpa3
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2370 -630 0 0 {name=l231 lab=vdda}
C {devices/lab_pin.sym} 2330 -600 0 0 {name=l232 lab=drive3}
C {devices/lab_pin.sym} 2370 -570 0 0 {name=l233 lab=cancel3}
C {devices/lab_pin.sym} 2370 -600 0 0 {name=l234 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2350 -480 0 0 {name=xmna3
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2370 -510 0 0 {name=l235 lab=cancel3}
C {devices/lab_pin.sym} 2330 -480 0 0 {name=l236 lab=drive3}
C {devices/lab_pin.sym} 2370 -450 0 0 {name=l237 lab=vssa}
C {devices/lab_pin.sym} 2370 -480 0 0 {name=l238 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -100 0 0 {name=xca3
W=1.5
L=1.5
MF=8
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 2500 -130 0 0 {name=l239 lab=cancel3}
C {devices/lab_pin.sym} 2500 -70 0 0 {name=l240 lab=gbus}
C {sky130_fd_pr/pfet_01v8.sym} 2950 -600 0 0 {name=xmpa4
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2970 -630 0 0 {name=l241 lab=vdda}
C {devices/lab_pin.sym} 2930 -600 0 0 {name=l242 lab=drive4}
C {devices/lab_pin.sym} 2970 -570 0 0 {name=l243 lab=cancel4}
C {devices/lab_pin.sym} 2970 -600 0 0 {name=l244 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2950 -480 0 0 {name=xmna4
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2970 -510 0 0 {name=l245 lab=cancel4}
C {devices/lab_pin.sym} 2930 -480 0 0 {name=l246 lab=drive4}
C {devices/lab_pin.sym} 2970 -450 0 0 {name=l247 lab=vssa}
C {devices/lab_pin.sym} 2970 -480 0 0 {name=l248 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 -100 0 0 {name=xca4
W=1.5
L=1.5
MF=16
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 3100 -130 0 0 {name=l249 lab=cancel4}
C {devices/lab_pin.sym} 3100 -70 0 0 {name=l250 lab=gbus}
C {sky130_fd_pr/pfet_01v8.sym} 3550 -600 0 0 {name=xmpa5
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3570 -630 0 0 {name=l251 lab=vdda}
C {devices/lab_pin.sym} 3530 -600 0 0 {name=l252 lab=drive5}
C {devices/lab_pin.sym} 3570 -570 0 0 {name=l253 lab=cancel5}
C {devices/lab_pin.sym} 3570 -600 0 0 {name=l254 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 3550 -480 0 0 {name=xmna5
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3570 -510 0 0 {name=l255 lab=cancel5}
C {devices/lab_pin.sym} 3530 -480 0 0 {name=l256 lab=drive5}
C {devices/lab_pin.sym} 3570 -450 0 0 {name=l257 lab=vssa}
C {devices/lab_pin.sym} 3570 -480 0 0 {name=l258 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 -100 0 0 {name=xca5
W=1.5
L=1.5
MF=32
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 3700 -130 0 0 {name=l259 lab=cancel5}
C {devices/lab_pin.sym} 3700 -70 0 0 {name=l260 lab=gbus}
C {sky130_fd_pr/pfet_01v8.sym} 4150 -600 0 0 {name=xmpa6
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4170 -630 0 0 {name=l261 lab=vdda}
C {devices/lab_pin.sym} 4130 -600 0 0 {name=l262 lab=drive6}
C {devices/lab_pin.sym} 4170 -570 0 0 {name=l263 lab=cancel6}
C {devices/lab_pin.sym} 4170 -600 0 0 {name=l264 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 4150 -480 0 0 {name=xmna6
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4170 -510 0 0 {name=l265 lab=cancel6}
C {devices/lab_pin.sym} 4130 -480 0 0 {name=l266 lab=drive6}
C {devices/lab_pin.sym} 4170 -450 0 0 {name=l267 lab=vssa}
C {devices/lab_pin.sym} 4170 -480 0 0 {name=l268 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4300 -100 0 0 {name=xca6
W=1.5
L=1.5
MF=64
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 4300 -130 0 0 {name=l269 lab=cancel6}
C {devices/lab_pin.sym} 4300 -70 0 0 {name=l270 lab=gbus}
C {sky130_fd_pr/pfet_01v8.sym} 4750 -600 0 0 {name=xmpa7
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4770 -630 0 0 {name=l271 lab=vdda}
C {devices/lab_pin.sym} 4730 -600 0 0 {name=l272 lab=drive7}
C {devices/lab_pin.sym} 4770 -570 0 0 {name=l273 lab=cancel7}
C {devices/lab_pin.sym} 4770 -600 0 0 {name=l274 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 4750 -480 0 0 {name=xmna7
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4770 -510 0 0 {name=l275 lab=cancel7}
C {devices/lab_pin.sym} 4730 -480 0 0 {name=l276 lab=drive7}
C {devices/lab_pin.sym} 4770 -450 0 0 {name=l277 lab=vssa}
C {devices/lab_pin.sym} 4770 -480 0 0 {name=l278 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4900 -100 0 0 {name=xca7
W=1.5
L=1.5
MF=128
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 4900 -130 0 0 {name=l279 lab=cancel7}
C {devices/lab_pin.sym} 4900 -70 0 0 {name=l280 lab=gbus}
