v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Khaviq level shifters, vccd to vdda} 0 -900 0 0 0.5 0.5 {}
T {Channels 0 to 7 carry sw0 to sw7, channel 8 carries en. Every output is low (power-down state) while its input is low or vccd is absent.} 0 -850 0 0 0.25 0.25 {}
T {held is high and cleared is low in power-down. The vccd-absent pull-down acts on cleared, beside the pull-down driven by inb.} 0 -820 0 0 0.25 0.25 {}
T {hvt at L 1: off with V_SG up to 0.36 V, pA at ff_hot} -160 180 0 0 0.2 0.2 {}
T {nok high below vccd of about 0.65 V} -160 300 0 0 0.2 0.2 {}
T {Channel 0 (sw0)} 400 -720 0 0 0.3 0.3 {}
T {minimum: vccd inverter} 440 -620 0 0 0.2 0.2 {}
T {hvt at L 1: weak for the write, low leakage (the 0.42/0.5 bin fails at ss)} 690 -620 0 0 0.2 0.2 {}
T {W 1 to write at vccd 1.62 V, vdda 1.98 V} 690 -260 0 0 0.2 0.2 {}
T {overpowers the latch while vccd is absent} 690 -20 0 0 0.2 0.2 {}
T {off in power-down: hvt at L 1 for leakage} 940 -320 0 0 0.2 0.2 {}
T {Channel 1 (sw1)} 1100 -720 0 0 0.3 0.3 {}
T {Channel 2 (sw2)} 1800 -720 0 0 0.3 0.3 {}
T {Channel 3 (sw3)} 2500 -720 0 0 0.3 0.3 {}
T {Channel 4 (sw4)} 3200 -720 0 0 0.3 0.3 {}
T {Channel 5 (sw5)} 3900 -720 0 0 0.3 0.3 {}
T {Channel 6 (sw6)} 4600 -720 0 0 0.3 0.3 {}
T {Channel 7 (sw7)} 5300 -720 0 0 0.3 0.3 {}
T {Channel 8 (en)} 6000 -720 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -700 0 0 {name=p0 lab=vdda}
C {devices/iopin.sym} -400 -640 0 0 {name=p1 lab=vssa}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=vccd}
C {devices/iopin.sym} -400 -520 0 0 {name=p3 lab=vssd}
C {devices/ipin.sym} -400 -400 0 0 {name=p4 lab=in0}
C {devices/ipin.sym} -400 -360 0 0 {name=p5 lab=in1}
C {devices/ipin.sym} -400 -320 0 0 {name=p6 lab=in2}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=in3}
C {devices/ipin.sym} -400 -240 0 0 {name=p8 lab=in4}
C {devices/ipin.sym} -400 -200 0 0 {name=p9 lab=in5}
C {devices/ipin.sym} -400 -160 0 0 {name=p10 lab=in6}
C {devices/ipin.sym} -400 -120 0 0 {name=p11 lab=in7}
C {devices/ipin.sym} -400 -80 0 0 {name=p12 lab=in8}
C {devices/opin.sym} -300 -400 0 0 {name=p13 lab=out0}
C {devices/opin.sym} -300 -360 0 0 {name=p14 lab=out1}
C {devices/opin.sym} -300 -320 0 0 {name=p15 lab=out2}
C {devices/opin.sym} -300 -280 0 0 {name=p16 lab=out3}
C {devices/opin.sym} -300 -240 0 0 {name=p17 lab=out4}
C {devices/opin.sym} -300 -200 0 0 {name=p18 lab=out5}
C {devices/opin.sym} -300 -160 0 0 {name=p19 lab=out6}
C {devices/opin.sym} -300 -120 0 0 {name=p20 lab=out7}
C {devices/opin.sym} -300 -80 0 0 {name=p21 lab=out8}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -200 200 0 0 {name=xmdp
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} -180 170 0 0 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -220 200 0 0 {name=l2 lab=vccd}
C {devices/lab_pin.sym} -180 230 0 0 {name=l3 lab=nok}
C {devices/lab_pin.sym} -180 200 0 0 {name=l4 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -200 320 0 0 {name=xmdn
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -180 290 0 0 {name=l5 lab=nok}
C {devices/lab_pin.sym} -220 320 0 0 {name=l6 lab=vccd}
C {devices/lab_pin.sym} -180 350 0 0 {name=l7 lab=vssa}
C {devices/lab_pin.sym} -180 320 0 0 {name=l8 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=xmip0
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 0 0 {name=l9 lab=vccd}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l10 lab=in0}
C {devices/lab_pin.sym} 420 -570 0 0 {name=l11 lab=inb0}
C {devices/lab_pin.sym} 420 -600 0 0 {name=l12 lab=vccd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -480 0 0 {name=xmin0
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 -510 0 0 {name=l13 lab=inb0}
C {devices/lab_pin.sym} 380 -480 0 0 {name=l14 lab=in0}
C {devices/lab_pin.sym} 420 -450 0 0 {name=l15 lab=vssd}
C {devices/lab_pin.sym} 420 -480 0 0 {name=l16 lab=vssd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 650 -600 0 0 {name=xmlh0
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 670 -630 0 0 {name=l17 lab=vdda}
C {devices/lab_pin.sym} 630 -600 0 0 {name=l18 lab=cleared0}
C {devices/lab_pin.sym} 670 -570 0 0 {name=l19 lab=held0}
C {devices/lab_pin.sym} 670 -600 0 0 {name=l20 lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 650 -360 0 0 {name=xmlc0
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 670 -390 0 0 {name=l21 lab=vdda}
C {devices/lab_pin.sym} 630 -360 0 0 {name=l22 lab=held0}
C {devices/lab_pin.sym} 670 -330 0 0 {name=l23 lab=cleared0}
C {devices/lab_pin.sym} 670 -360 0 0 {name=l24 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 650 -240 0 0 {name=xmwh0
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 670 -270 0 0 {name=l25 lab=held0}
C {devices/lab_pin.sym} 630 -240 0 0 {name=l26 lab=in0}
C {devices/lab_pin.sym} 670 -210 0 0 {name=l27 lab=vssa}
C {devices/lab_pin.sym} 670 -240 0 0 {name=l28 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 650 -120 0 0 {name=xmwc0
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 670 -150 0 0 {name=l29 lab=cleared0}
C {devices/lab_pin.sym} 630 -120 0 0 {name=l30 lab=inb0}
C {devices/lab_pin.sym} 670 -90 0 0 {name=l31 lab=vssa}
C {devices/lab_pin.sym} 670 -120 0 0 {name=l32 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 650 0 0 0 {name=xmclr0
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 670 -30 0 0 {name=l33 lab=cleared0}
C {devices/lab_pin.sym} 630 0 0 0 {name=l34 lab=nok}
C {devices/lab_pin.sym} 670 30 0 0 {name=l35 lab=vssa}
C {devices/lab_pin.sym} 670 0 0 0 {name=l36 lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -300 0 0 {name=xmop0
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l37 lab=vdda}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l38 lab=held0}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l39 lab=out0}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l40 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 900 -180 0 0 {name=xmon0
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 -210 0 0 {name=l41 lab=out0}
C {devices/lab_pin.sym} 880 -180 0 0 {name=l42 lab=held0}
C {devices/lab_pin.sym} 920 -150 0 0 {name=l43 lab=vssa}
C {devices/lab_pin.sym} 920 -180 0 0 {name=l44 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -600 0 0 {name=xmip1
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 -630 0 0 {name=l45 lab=vccd}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l46 lab=in1}
C {devices/lab_pin.sym} 1120 -570 0 0 {name=l47 lab=inb1}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l48 lab=vccd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -480 0 0 {name=xmin1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 -510 0 0 {name=l49 lab=inb1}
C {devices/lab_pin.sym} 1080 -480 0 0 {name=l50 lab=in1}
C {devices/lab_pin.sym} 1120 -450 0 0 {name=l51 lab=vssd}
C {devices/lab_pin.sym} 1120 -480 0 0 {name=l52 lab=vssd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1350 -600 0 0 {name=xmlh1
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 1370 -630 0 0 {name=l53 lab=vdda}
C {devices/lab_pin.sym} 1330 -600 0 0 {name=l54 lab=cleared1}
C {devices/lab_pin.sym} 1370 -570 0 0 {name=l55 lab=held1}
C {devices/lab_pin.sym} 1370 -600 0 0 {name=l56 lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1350 -360 0 0 {name=xmlc1
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 1370 -390 0 0 {name=l57 lab=vdda}
C {devices/lab_pin.sym} 1330 -360 0 0 {name=l58 lab=held1}
C {devices/lab_pin.sym} 1370 -330 0 0 {name=l59 lab=cleared1}
C {devices/lab_pin.sym} 1370 -360 0 0 {name=l60 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -240 0 0 {name=xmwh1
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1370 -270 0 0 {name=l61 lab=held1}
C {devices/lab_pin.sym} 1330 -240 0 0 {name=l62 lab=in1}
C {devices/lab_pin.sym} 1370 -210 0 0 {name=l63 lab=vssa}
C {devices/lab_pin.sym} 1370 -240 0 0 {name=l64 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -120 0 0 {name=xmwc1
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1370 -150 0 0 {name=l65 lab=cleared1}
C {devices/lab_pin.sym} 1330 -120 0 0 {name=l66 lab=inb1}
C {devices/lab_pin.sym} 1370 -90 0 0 {name=l67 lab=vssa}
C {devices/lab_pin.sym} 1370 -120 0 0 {name=l68 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1350 0 0 0 {name=xmclr1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1370 -30 0 0 {name=l69 lab=cleared1}
C {devices/lab_pin.sym} 1330 0 0 0 {name=l70 lab=nok}
C {devices/lab_pin.sym} 1370 30 0 0 {name=l71 lab=vssa}
C {devices/lab_pin.sym} 1370 0 0 0 {name=l72 lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 -300 0 0 {name=xmop1
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=l73 lab=vdda}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l74 lab=held1}
C {devices/lab_pin.sym} 1620 -270 0 0 {name=l75 lab=out1}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l76 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -180 0 0 {name=xmon1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620 -210 0 0 {name=l77 lab=out1}
C {devices/lab_pin.sym} 1580 -180 0 0 {name=l78 lab=held1}
C {devices/lab_pin.sym} 1620 -150 0 0 {name=l79 lab=vssa}
C {devices/lab_pin.sym} 1620 -180 0 0 {name=l80 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -600 0 0 {name=xmip2
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 -630 0 0 {name=l81 lab=vccd}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l82 lab=in2}
C {devices/lab_pin.sym} 1820 -570 0 0 {name=l83 lab=inb2}
C {devices/lab_pin.sym} 1820 -600 0 0 {name=l84 lab=vccd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -480 0 0 {name=xmin2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 -510 0 0 {name=l85 lab=inb2}
C {devices/lab_pin.sym} 1780 -480 0 0 {name=l86 lab=in2}
C {devices/lab_pin.sym} 1820 -450 0 0 {name=l87 lab=vssd}
C {devices/lab_pin.sym} 1820 -480 0 0 {name=l88 lab=vssd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2050 -600 0 0 {name=xmlh2
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 2070 -630 0 0 {name=l89 lab=vdda}
C {devices/lab_pin.sym} 2030 -600 0 0 {name=l90 lab=cleared2}
C {devices/lab_pin.sym} 2070 -570 0 0 {name=l91 lab=held2}
C {devices/lab_pin.sym} 2070 -600 0 0 {name=l92 lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2050 -360 0 0 {name=xmlc2
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 2070 -390 0 0 {name=l93 lab=vdda}
C {devices/lab_pin.sym} 2030 -360 0 0 {name=l94 lab=held2}
C {devices/lab_pin.sym} 2070 -330 0 0 {name=l95 lab=cleared2}
C {devices/lab_pin.sym} 2070 -360 0 0 {name=l96 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2050 -240 0 0 {name=xmwh2
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2070 -270 0 0 {name=l97 lab=held2}
C {devices/lab_pin.sym} 2030 -240 0 0 {name=l98 lab=in2}
C {devices/lab_pin.sym} 2070 -210 0 0 {name=l99 lab=vssa}
C {devices/lab_pin.sym} 2070 -240 0 0 {name=l100 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2050 -120 0 0 {name=xmwc2
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2070 -150 0 0 {name=l101 lab=cleared2}
C {devices/lab_pin.sym} 2030 -120 0 0 {name=l102 lab=inb2}
C {devices/lab_pin.sym} 2070 -90 0 0 {name=l103 lab=vssa}
C {devices/lab_pin.sym} 2070 -120 0 0 {name=l104 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2050 0 0 0 {name=xmclr2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2070 -30 0 0 {name=l105 lab=cleared2}
C {devices/lab_pin.sym} 2030 0 0 0 {name=l106 lab=nok}
C {devices/lab_pin.sym} 2070 30 0 0 {name=l107 lab=vssa}
C {devices/lab_pin.sym} 2070 0 0 0 {name=l108 lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2300 -300 0 0 {name=xmop2
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 2320 -330 0 0 {name=l109 lab=vdda}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=l110 lab=held2}
C {devices/lab_pin.sym} 2320 -270 0 0 {name=l111 lab=out2}
C {devices/lab_pin.sym} 2320 -300 0 0 {name=l112 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -180 0 0 {name=xmon2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2320 -210 0 0 {name=l113 lab=out2}
C {devices/lab_pin.sym} 2280 -180 0 0 {name=l114 lab=held2}
C {devices/lab_pin.sym} 2320 -150 0 0 {name=l115 lab=vssa}
C {devices/lab_pin.sym} 2320 -180 0 0 {name=l116 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -600 0 0 {name=xmip3
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2520 -630 0 0 {name=l117 lab=vccd}
C {devices/lab_pin.sym} 2480 -600 0 0 {name=l118 lab=in3}
C {devices/lab_pin.sym} 2520 -570 0 0 {name=l119 lab=inb3}
C {devices/lab_pin.sym} 2520 -600 0 0 {name=l120 lab=vccd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -480 0 0 {name=xmin3
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2520 -510 0 0 {name=l121 lab=inb3}
C {devices/lab_pin.sym} 2480 -480 0 0 {name=l122 lab=in3}
C {devices/lab_pin.sym} 2520 -450 0 0 {name=l123 lab=vssd}
C {devices/lab_pin.sym} 2520 -480 0 0 {name=l124 lab=vssd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2750 -600 0 0 {name=xmlh3
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 2770 -630 0 0 {name=l125 lab=vdda}
C {devices/lab_pin.sym} 2730 -600 0 0 {name=l126 lab=cleared3}
C {devices/lab_pin.sym} 2770 -570 0 0 {name=l127 lab=held3}
C {devices/lab_pin.sym} 2770 -600 0 0 {name=l128 lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2750 -360 0 0 {name=xmlc3
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 2770 -390 0 0 {name=l129 lab=vdda}
C {devices/lab_pin.sym} 2730 -360 0 0 {name=l130 lab=held3}
C {devices/lab_pin.sym} 2770 -330 0 0 {name=l131 lab=cleared3}
C {devices/lab_pin.sym} 2770 -360 0 0 {name=l132 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2750 -240 0 0 {name=xmwh3
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2770 -270 0 0 {name=l133 lab=held3}
C {devices/lab_pin.sym} 2730 -240 0 0 {name=l134 lab=in3}
C {devices/lab_pin.sym} 2770 -210 0 0 {name=l135 lab=vssa}
C {devices/lab_pin.sym} 2770 -240 0 0 {name=l136 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2750 -120 0 0 {name=xmwc3
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2770 -150 0 0 {name=l137 lab=cleared3}
C {devices/lab_pin.sym} 2730 -120 0 0 {name=l138 lab=inb3}
C {devices/lab_pin.sym} 2770 -90 0 0 {name=l139 lab=vssa}
C {devices/lab_pin.sym} 2770 -120 0 0 {name=l140 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2750 0 0 0 {name=xmclr3
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2770 -30 0 0 {name=l141 lab=cleared3}
C {devices/lab_pin.sym} 2730 0 0 0 {name=l142 lab=nok}
C {devices/lab_pin.sym} 2770 30 0 0 {name=l143 lab=vssa}
C {devices/lab_pin.sym} 2770 0 0 0 {name=l144 lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 -300 0 0 {name=xmop3
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 3020 -330 0 0 {name=l145 lab=vdda}
C {devices/lab_pin.sym} 2980 -300 0 0 {name=l146 lab=held3}
C {devices/lab_pin.sym} 3020 -270 0 0 {name=l147 lab=out3}
C {devices/lab_pin.sym} 3020 -300 0 0 {name=l148 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -180 0 0 {name=xmon3
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3020 -210 0 0 {name=l149 lab=out3}
C {devices/lab_pin.sym} 2980 -180 0 0 {name=l150 lab=held3}
C {devices/lab_pin.sym} 3020 -150 0 0 {name=l151 lab=vssa}
C {devices/lab_pin.sym} 3020 -180 0 0 {name=l152 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -600 0 0 {name=xmip4
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3220 -630 0 0 {name=l153 lab=vccd}
C {devices/lab_pin.sym} 3180 -600 0 0 {name=l154 lab=in4}
C {devices/lab_pin.sym} 3220 -570 0 0 {name=l155 lab=inb4}
C {devices/lab_pin.sym} 3220 -600 0 0 {name=l156 lab=vccd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -480 0 0 {name=xmin4
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3220 -510 0 0 {name=l157 lab=inb4}
C {devices/lab_pin.sym} 3180 -480 0 0 {name=l158 lab=in4}
C {devices/lab_pin.sym} 3220 -450 0 0 {name=l159 lab=vssd}
C {devices/lab_pin.sym} 3220 -480 0 0 {name=l160 lab=vssd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3450 -600 0 0 {name=xmlh4
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 3470 -630 0 0 {name=l161 lab=vdda}
C {devices/lab_pin.sym} 3430 -600 0 0 {name=l162 lab=cleared4}
C {devices/lab_pin.sym} 3470 -570 0 0 {name=l163 lab=held4}
C {devices/lab_pin.sym} 3470 -600 0 0 {name=l164 lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3450 -360 0 0 {name=xmlc4
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 3470 -390 0 0 {name=l165 lab=vdda}
C {devices/lab_pin.sym} 3430 -360 0 0 {name=l166 lab=held4}
C {devices/lab_pin.sym} 3470 -330 0 0 {name=l167 lab=cleared4}
C {devices/lab_pin.sym} 3470 -360 0 0 {name=l168 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 3450 -240 0 0 {name=xmwh4
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3470 -270 0 0 {name=l169 lab=held4}
C {devices/lab_pin.sym} 3430 -240 0 0 {name=l170 lab=in4}
C {devices/lab_pin.sym} 3470 -210 0 0 {name=l171 lab=vssa}
C {devices/lab_pin.sym} 3470 -240 0 0 {name=l172 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 3450 -120 0 0 {name=xmwc4
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3470 -150 0 0 {name=l173 lab=cleared4}
C {devices/lab_pin.sym} 3430 -120 0 0 {name=l174 lab=inb4}
C {devices/lab_pin.sym} 3470 -90 0 0 {name=l175 lab=vssa}
C {devices/lab_pin.sym} 3470 -120 0 0 {name=l176 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 3450 0 0 0 {name=xmclr4
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3470 -30 0 0 {name=l177 lab=cleared4}
C {devices/lab_pin.sym} 3430 0 0 0 {name=l178 lab=nok}
C {devices/lab_pin.sym} 3470 30 0 0 {name=l179 lab=vssa}
C {devices/lab_pin.sym} 3470 0 0 0 {name=l180 lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3700 -300 0 0 {name=xmop4
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 3720 -330 0 0 {name=l181 lab=vdda}
C {devices/lab_pin.sym} 3680 -300 0 0 {name=l182 lab=held4}
C {devices/lab_pin.sym} 3720 -270 0 0 {name=l183 lab=out4}
C {devices/lab_pin.sym} 3720 -300 0 0 {name=l184 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -180 0 0 {name=xmon4
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3720 -210 0 0 {name=l185 lab=out4}
C {devices/lab_pin.sym} 3680 -180 0 0 {name=l186 lab=held4}
C {devices/lab_pin.sym} 3720 -150 0 0 {name=l187 lab=vssa}
C {devices/lab_pin.sym} 3720 -180 0 0 {name=l188 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -600 0 0 {name=xmip5
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3920 -630 0 0 {name=l189 lab=vccd}
C {devices/lab_pin.sym} 3880 -600 0 0 {name=l190 lab=in5}
C {devices/lab_pin.sym} 3920 -570 0 0 {name=l191 lab=inb5}
C {devices/lab_pin.sym} 3920 -600 0 0 {name=l192 lab=vccd}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -480 0 0 {name=xmin5
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3920 -510 0 0 {name=l193 lab=inb5}
C {devices/lab_pin.sym} 3880 -480 0 0 {name=l194 lab=in5}
C {devices/lab_pin.sym} 3920 -450 0 0 {name=l195 lab=vssd}
C {devices/lab_pin.sym} 3920 -480 0 0 {name=l196 lab=vssd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4150 -600 0 0 {name=xmlh5
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 4170 -630 0 0 {name=l197 lab=vdda}
C {devices/lab_pin.sym} 4130 -600 0 0 {name=l198 lab=cleared5}
C {devices/lab_pin.sym} 4170 -570 0 0 {name=l199 lab=held5}
C {devices/lab_pin.sym} 4170 -600 0 0 {name=l200 lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4150 -360 0 0 {name=xmlc5
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 4170 -390 0 0 {name=l201 lab=vdda}
C {devices/lab_pin.sym} 4130 -360 0 0 {name=l202 lab=held5}
C {devices/lab_pin.sym} 4170 -330 0 0 {name=l203 lab=cleared5}
C {devices/lab_pin.sym} 4170 -360 0 0 {name=l204 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 4150 -240 0 0 {name=xmwh5
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4170 -270 0 0 {name=l205 lab=held5}
C {devices/lab_pin.sym} 4130 -240 0 0 {name=l206 lab=in5}
C {devices/lab_pin.sym} 4170 -210 0 0 {name=l207 lab=vssa}
C {devices/lab_pin.sym} 4170 -240 0 0 {name=l208 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 4150 -120 0 0 {name=xmwc5
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4170 -150 0 0 {name=l209 lab=cleared5}
C {devices/lab_pin.sym} 4130 -120 0 0 {name=l210 lab=inb5}
C {devices/lab_pin.sym} 4170 -90 0 0 {name=l211 lab=vssa}
C {devices/lab_pin.sym} 4170 -120 0 0 {name=l212 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 4150 0 0 0 {name=xmclr5
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4170 -30 0 0 {name=l213 lab=cleared5}
C {devices/lab_pin.sym} 4130 0 0 0 {name=l214 lab=nok}
C {devices/lab_pin.sym} 4170 30 0 0 {name=l215 lab=vssa}
C {devices/lab_pin.sym} 4170 0 0 0 {name=l216 lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4400 -300 0 0 {name=xmop5
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 4420 -330 0 0 {name=l217 lab=vdda}
C {devices/lab_pin.sym} 4380 -300 0 0 {name=l218 lab=held5}
C {devices/lab_pin.sym} 4420 -270 0 0 {name=l219 lab=out5}
C {devices/lab_pin.sym} 4420 -300 0 0 {name=l220 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -180 0 0 {name=xmon5
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4420 -210 0 0 {name=l221 lab=out5}
C {devices/lab_pin.sym} 4380 -180 0 0 {name=l222 lab=held5}
C {devices/lab_pin.sym} 4420 -150 0 0 {name=l223 lab=vssa}
C {devices/lab_pin.sym} 4420 -180 0 0 {name=l224 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -600 0 0 {name=xmip6
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4620 -630 0 0 {name=l225 lab=vccd}
C {devices/lab_pin.sym} 4580 -600 0 0 {name=l226 lab=in6}
C {devices/lab_pin.sym} 4620 -570 0 0 {name=l227 lab=inb6}
C {devices/lab_pin.sym} 4620 -600 0 0 {name=l228 lab=vccd}
C {sky130_fd_pr/nfet_01v8.sym} 4600 -480 0 0 {name=xmin6
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4620 -510 0 0 {name=l229 lab=inb6}
C {devices/lab_pin.sym} 4580 -480 0 0 {name=l230 lab=in6}
C {devices/lab_pin.sym} 4620 -450 0 0 {name=l231 lab=vssd}
C {devices/lab_pin.sym} 4620 -480 0 0 {name=l232 lab=vssd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4850 -600 0 0 {name=xmlh6
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 4870 -630 0 0 {name=l233 lab=vdda}
C {devices/lab_pin.sym} 4830 -600 0 0 {name=l234 lab=cleared6}
C {devices/lab_pin.sym} 4870 -570 0 0 {name=l235 lab=held6}
C {devices/lab_pin.sym} 4870 -600 0 0 {name=l236 lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4850 -360 0 0 {name=xmlc6
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 4870 -390 0 0 {name=l237 lab=vdda}
C {devices/lab_pin.sym} 4830 -360 0 0 {name=l238 lab=held6}
C {devices/lab_pin.sym} 4870 -330 0 0 {name=l239 lab=cleared6}
C {devices/lab_pin.sym} 4870 -360 0 0 {name=l240 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 4850 -240 0 0 {name=xmwh6
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4870 -270 0 0 {name=l241 lab=held6}
C {devices/lab_pin.sym} 4830 -240 0 0 {name=l242 lab=in6}
C {devices/lab_pin.sym} 4870 -210 0 0 {name=l243 lab=vssa}
C {devices/lab_pin.sym} 4870 -240 0 0 {name=l244 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 4850 -120 0 0 {name=xmwc6
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4870 -150 0 0 {name=l245 lab=cleared6}
C {devices/lab_pin.sym} 4830 -120 0 0 {name=l246 lab=inb6}
C {devices/lab_pin.sym} 4870 -90 0 0 {name=l247 lab=vssa}
C {devices/lab_pin.sym} 4870 -120 0 0 {name=l248 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 4850 0 0 0 {name=xmclr6
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4870 -30 0 0 {name=l249 lab=cleared6}
C {devices/lab_pin.sym} 4830 0 0 0 {name=l250 lab=nok}
C {devices/lab_pin.sym} 4870 30 0 0 {name=l251 lab=vssa}
C {devices/lab_pin.sym} 4870 0 0 0 {name=l252 lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5100 -300 0 0 {name=xmop6
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 5120 -330 0 0 {name=l253 lab=vdda}
C {devices/lab_pin.sym} 5080 -300 0 0 {name=l254 lab=held6}
C {devices/lab_pin.sym} 5120 -270 0 0 {name=l255 lab=out6}
C {devices/lab_pin.sym} 5120 -300 0 0 {name=l256 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 5100 -180 0 0 {name=xmon6
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 5120 -210 0 0 {name=l257 lab=out6}
C {devices/lab_pin.sym} 5080 -180 0 0 {name=l258 lab=held6}
C {devices/lab_pin.sym} 5120 -150 0 0 {name=l259 lab=vssa}
C {devices/lab_pin.sym} 5120 -180 0 0 {name=l260 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 5300 -600 0 0 {name=xmip7
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 5320 -630 0 0 {name=l261 lab=vccd}
C {devices/lab_pin.sym} 5280 -600 0 0 {name=l262 lab=in7}
C {devices/lab_pin.sym} 5320 -570 0 0 {name=l263 lab=inb7}
C {devices/lab_pin.sym} 5320 -600 0 0 {name=l264 lab=vccd}
C {sky130_fd_pr/nfet_01v8.sym} 5300 -480 0 0 {name=xmin7
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 5320 -510 0 0 {name=l265 lab=inb7}
C {devices/lab_pin.sym} 5280 -480 0 0 {name=l266 lab=in7}
C {devices/lab_pin.sym} 5320 -450 0 0 {name=l267 lab=vssd}
C {devices/lab_pin.sym} 5320 -480 0 0 {name=l268 lab=vssd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5550 -600 0 0 {name=xmlh7
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 5570 -630 0 0 {name=l269 lab=vdda}
C {devices/lab_pin.sym} 5530 -600 0 0 {name=l270 lab=cleared7}
C {devices/lab_pin.sym} 5570 -570 0 0 {name=l271 lab=held7}
C {devices/lab_pin.sym} 5570 -600 0 0 {name=l272 lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5550 -360 0 0 {name=xmlc7
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 5570 -390 0 0 {name=l273 lab=vdda}
C {devices/lab_pin.sym} 5530 -360 0 0 {name=l274 lab=held7}
C {devices/lab_pin.sym} 5570 -330 0 0 {name=l275 lab=cleared7}
C {devices/lab_pin.sym} 5570 -360 0 0 {name=l276 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 5550 -240 0 0 {name=xmwh7
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 5570 -270 0 0 {name=l277 lab=held7}
C {devices/lab_pin.sym} 5530 -240 0 0 {name=l278 lab=in7}
C {devices/lab_pin.sym} 5570 -210 0 0 {name=l279 lab=vssa}
C {devices/lab_pin.sym} 5570 -240 0 0 {name=l280 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 5550 -120 0 0 {name=xmwc7
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 5570 -150 0 0 {name=l281 lab=cleared7}
C {devices/lab_pin.sym} 5530 -120 0 0 {name=l282 lab=inb7}
C {devices/lab_pin.sym} 5570 -90 0 0 {name=l283 lab=vssa}
C {devices/lab_pin.sym} 5570 -120 0 0 {name=l284 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 5550 0 0 0 {name=xmclr7
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 5570 -30 0 0 {name=l285 lab=cleared7}
C {devices/lab_pin.sym} 5530 0 0 0 {name=l286 lab=nok}
C {devices/lab_pin.sym} 5570 30 0 0 {name=l287 lab=vssa}
C {devices/lab_pin.sym} 5570 0 0 0 {name=l288 lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5800 -300 0 0 {name=xmop7
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 5820 -330 0 0 {name=l289 lab=vdda}
C {devices/lab_pin.sym} 5780 -300 0 0 {name=l290 lab=held7}
C {devices/lab_pin.sym} 5820 -270 0 0 {name=l291 lab=out7}
C {devices/lab_pin.sym} 5820 -300 0 0 {name=l292 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 5800 -180 0 0 {name=xmon7
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 5820 -210 0 0 {name=l293 lab=out7}
C {devices/lab_pin.sym} 5780 -180 0 0 {name=l294 lab=held7}
C {devices/lab_pin.sym} 5820 -150 0 0 {name=l295 lab=vssa}
C {devices/lab_pin.sym} 5820 -180 0 0 {name=l296 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 6000 -600 0 0 {name=xmip8
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 6020 -630 0 0 {name=l297 lab=vccd}
C {devices/lab_pin.sym} 5980 -600 0 0 {name=l298 lab=in8}
C {devices/lab_pin.sym} 6020 -570 0 0 {name=l299 lab=inb8}
C {devices/lab_pin.sym} 6020 -600 0 0 {name=l300 lab=vccd}
C {sky130_fd_pr/nfet_01v8.sym} 6000 -480 0 0 {name=xmin8
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 6020 -510 0 0 {name=l301 lab=inb8}
C {devices/lab_pin.sym} 5980 -480 0 0 {name=l302 lab=in8}
C {devices/lab_pin.sym} 6020 -450 0 0 {name=l303 lab=vssd}
C {devices/lab_pin.sym} 6020 -480 0 0 {name=l304 lab=vssd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 6250 -600 0 0 {name=xmlh8
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 6270 -630 0 0 {name=l305 lab=vdda}
C {devices/lab_pin.sym} 6230 -600 0 0 {name=l306 lab=cleared8}
C {devices/lab_pin.sym} 6270 -570 0 0 {name=l307 lab=held8}
C {devices/lab_pin.sym} 6270 -600 0 0 {name=l308 lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 6250 -360 0 0 {name=xmlc8
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 6270 -390 0 0 {name=l309 lab=vdda}
C {devices/lab_pin.sym} 6230 -360 0 0 {name=l310 lab=held8}
C {devices/lab_pin.sym} 6270 -330 0 0 {name=l311 lab=cleared8}
C {devices/lab_pin.sym} 6270 -360 0 0 {name=l312 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 6250 -240 0 0 {name=xmwh8
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 6270 -270 0 0 {name=l313 lab=held8}
C {devices/lab_pin.sym} 6230 -240 0 0 {name=l314 lab=in8}
C {devices/lab_pin.sym} 6270 -210 0 0 {name=l315 lab=vssa}
C {devices/lab_pin.sym} 6270 -240 0 0 {name=l316 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 6250 -120 0 0 {name=xmwc8
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 6270 -150 0 0 {name=l317 lab=cleared8}
C {devices/lab_pin.sym} 6230 -120 0 0 {name=l318 lab=inb8}
C {devices/lab_pin.sym} 6270 -90 0 0 {name=l319 lab=vssa}
C {devices/lab_pin.sym} 6270 -120 0 0 {name=l320 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 6250 0 0 0 {name=xmclr8
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 6270 -30 0 0 {name=l321 lab=cleared8}
C {devices/lab_pin.sym} 6230 0 0 0 {name=l322 lab=nok}
C {devices/lab_pin.sym} 6270 30 0 0 {name=l323 lab=vssa}
C {devices/lab_pin.sym} 6270 0 0 0 {name=l324 lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 6500 -300 0 0 {name=xmop8
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 6520 -330 0 0 {name=l325 lab=vdda}
C {devices/lab_pin.sym} 6480 -300 0 0 {name=l326 lab=held8}
C {devices/lab_pin.sym} 6520 -270 0 0 {name=l327 lab=out8}
C {devices/lab_pin.sym} 6520 -300 0 0 {name=l328 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 6500 -180 0 0 {name=xmon8
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 6520 -210 0 0 {name=l329 lab=out8}
C {devices/lab_pin.sym} 6480 -180 0 0 {name=l330 lab=held8}
C {devices/lab_pin.sym} 6520 -150 0 0 {name=l331 lab=vssa}
C {devices/lab_pin.sym} 6520 -180 0 0 {name=l332 lab=vssa}
