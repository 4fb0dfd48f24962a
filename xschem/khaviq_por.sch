v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Khaviq power-on reset and regulation flag} 40 -1200 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -1000 0 0 {name=p0 lab=vdda}
C {devices/iopin.sym} -400 -960 0 0 {name=p1 lab=vssa}
C {devices/iopin.sym} -400 -920 0 0 {name=p2 lab=vccd}
C {devices/iopin.sym} -400 -880 0 0 {name=p3 lab=vssd}
C {devices/ipin.sym} -400 -840 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -400 -800 0 0 {name=p5 lab=ref}
C {devices/ipin.sym} -400 -760 0 0 {name=p6 lab=rep}
C {devices/opin.sym} -400 -720 0 0 {name=p7 lab=por}
C {devices/opin.sym} -400 -680 0 0 {name=p8 lab=flag}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1000 0 0 {name=xa1
W=0.84
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -1030 0 1 {name=l1 lab=na}
C {devices/lab_pin.sym} 220 -970 0 1 {name=l2 lab=sa}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l3 lab=vccd}
C {devices/lab_pin.sym} 220 -1000 0 1 {name=l4 lab=vssa}
T {vccd sensed from vdda: trips where this pair outpulls the pull-ups, 1.1 to 1.5 V} 140 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -1000 0 0 {name=xa2
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 -1030 0 1 {name=l5 lab=sa}
C {devices/lab_pin.sym} 520 -970 0 1 {name=l6 lab=vssa}
C {devices/lab_pin.sym} 480 -1000 0 0 {name=l7 lab=sa}
C {devices/lab_pin.sym} 520 -1000 0 1 {name=l8 lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -1000 0 0 {name=xa3
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 820 -1030 0 1 {name=l9 lab=vdda}
C {devices/lab_pin.sym} 820 -970 0 1 {name=l10 lab=na}
C {devices/lab_pin.sym} 780 -1000 0 0 {name=l11 lab=vccd}
C {devices/lab_pin.sym} 820 -1000 0 1 {name=l12 lab=vdda}
T {hvt pull-up, off whenever both supplies are in range} 740 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 -1000 0 0 {name=xa6
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 1120 -1030 0 1 {name=l13 lab=vdda}
C {devices/lab_pin.sym} 1120 -970 0 1 {name=l14 lab=na6}
C {devices/lab_pin.sym} 1080 -1000 0 0 {name=l15 lab=vg}
C {devices/lab_pin.sym} 1120 -1000 0 1 {name=l16 lab=vdda}
T {latch: holds vccd bad until the pull-down wins, then draws nothing} 1040 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -1000 0 0 {name=xa7a
W=0.42
L=4
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -1030 0 1 {name=l17 lab=xa7s1}
C {devices/lab_pin.sym} 1420 -970 0 1 {name=l18 lab=na}
C {devices/lab_pin.sym} 1380 -1000 0 0 {name=l19 lab=vssa}
C {devices/lab_pin.sym} 1420 -1000 0 1 {name=l20 lab=vdda}
T {weak latch pull-up, 5 x 0.42/4 (0.42/20 has no valid hvt bin at ss)} 1340 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 -1000 0 0 {name=xa7b
W=0.42
L=4
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 1720 -1030 0 1 {name=l21 lab=xa7s2}
C {devices/lab_pin.sym} 1720 -970 0 1 {name=l22 lab=xa7s1}
C {devices/lab_pin.sym} 1680 -1000 0 0 {name=l23 lab=vssa}
C {devices/lab_pin.sym} 1720 -1000 0 1 {name=l24 lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 -1000 0 0 {name=xa7c
W=0.42
L=4
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 2020 -1030 0 1 {name=l25 lab=xa7s3}
C {devices/lab_pin.sym} 2020 -970 0 1 {name=l26 lab=xa7s2}
C {devices/lab_pin.sym} 1980 -1000 0 0 {name=l27 lab=vssa}
C {devices/lab_pin.sym} 2020 -1000 0 1 {name=l28 lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2300 -1000 0 0 {name=xa7d
W=0.42
L=4
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 2320 -1030 0 1 {name=l29 lab=xa7s4}
C {devices/lab_pin.sym} 2320 -970 0 1 {name=l30 lab=xa7s3}
C {devices/lab_pin.sym} 2280 -1000 0 0 {name=l31 lab=vssa}
C {devices/lab_pin.sym} 2320 -1000 0 1 {name=l32 lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -750 0 0 {name=xa7e
W=0.42
L=4
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 -780 0 1 {name=l33 lab=na6}
C {devices/lab_pin.sym} 220 -720 0 1 {name=l34 lab=xa7s4}
C {devices/lab_pin.sym} 180 -750 0 0 {name=l35 lab=vssa}
C {devices/lab_pin.sym} 220 -750 0 1 {name=l36 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -750 0 0 {name=xca
W=10
L=10
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 500 -780 0 0 {name=l37 lab=na}
C {devices/lab_pin.sym} 500 -720 0 0 {name=l38 lab=vdda}
T {200 fF: holds na at vdda while both supplies ramp together} 440 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -750 0 0 {name=xa8
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 -780 0 1 {name=l39 lab=vdda}
C {devices/lab_pin.sym} 820 -720 0 1 {name=l40 lab=vg}
C {devices/lab_pin.sym} 780 -750 0 0 {name=l41 lab=na}
C {devices/lab_pin.sym} 820 -750 0 1 {name=l42 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -750 0 0 {name=xa9
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 -780 0 1 {name=l43 lab=vg}
C {devices/lab_pin.sym} 1120 -720 0 1 {name=l44 lab=vssa}
C {devices/lab_pin.sym} 1080 -750 0 0 {name=l45 lab=na}
C {devices/lab_pin.sym} 1120 -750 0 1 {name=l46 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -750 0 0 {name=xb1
W=0.84
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -780 0 1 {name=l47 lab=nb}
C {devices/lab_pin.sym} 1420 -720 0 1 {name=l48 lab=sb}
C {devices/lab_pin.sym} 1380 -750 0 0 {name=l49 lab=vdda}
C {devices/lab_pin.sym} 1420 -750 0 1 {name=l50 lab=vssd}
T {vdda sensed from vccd, the same way} 1340 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -750 0 0 {name=xb2
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1720 -780 0 1 {name=l51 lab=sb}
C {devices/lab_pin.sym} 1720 -720 0 1 {name=l52 lab=vssd}
C {devices/lab_pin.sym} 1680 -750 0 0 {name=l53 lab=sb}
C {devices/lab_pin.sym} 1720 -750 0 1 {name=l54 lab=vssd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 -750 0 0 {name=xb3
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 2020 -780 0 1 {name=l55 lab=vccd}
C {devices/lab_pin.sym} 2020 -720 0 1 {name=l56 lab=nb}
C {devices/lab_pin.sym} 1980 -750 0 0 {name=l57 lab=vdda}
C {devices/lab_pin.sym} 2020 -750 0 1 {name=l58 lab=vccd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2300 -750 0 0 {name=xb6
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 2320 -780 0 1 {name=l59 lab=vccd}
C {devices/lab_pin.sym} 2320 -720 0 1 {name=l60 lab=nb6}
C {devices/lab_pin.sym} 2280 -750 0 0 {name=l61 lab=vbg}
C {devices/lab_pin.sym} 2320 -750 0 1 {name=l62 lab=vccd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -500 0 0 {name=xb7a
W=0.42
L=4
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 -530 0 1 {name=l63 lab=xb7s1}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l64 lab=nb}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l65 lab=vssd}
C {devices/lab_pin.sym} 220 -500 0 1 {name=l66 lab=vccd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -500 0 0 {name=xb7b
W=0.42
L=4
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l67 lab=xb7s2}
C {devices/lab_pin.sym} 520 -470 0 1 {name=l68 lab=xb7s1}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l69 lab=vssd}
C {devices/lab_pin.sym} 520 -500 0 1 {name=l70 lab=vccd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -500 0 0 {name=xb7c
W=0.42
L=4
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l71 lab=xb7s3}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l72 lab=xb7s2}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l73 lab=vssd}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l74 lab=vccd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 -500 0 0 {name=xb7d
W=0.42
L=4
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l75 lab=xb7s4}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=l76 lab=xb7s3}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l77 lab=vssd}
C {devices/lab_pin.sym} 1120 -500 0 1 {name=l78 lab=vccd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -500 0 0 {name=xb7e
W=0.42
L=4
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l79 lab=nb6}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l80 lab=xb7s4}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l81 lab=vssd}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l82 lab=vccd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -500 0 0 {name=xcb
W=10
L=10
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 1700 -530 0 0 {name=l83 lab=nb}
C {devices/lab_pin.sym} 1700 -470 0 0 {name=l84 lab=vccd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -500 0 0 {name=xb8
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 -530 0 1 {name=l85 lab=vccd}
C {devices/lab_pin.sym} 2020 -470 0 1 {name=l86 lab=vbg}
C {devices/lab_pin.sym} 1980 -500 0 0 {name=l87 lab=nb}
C {devices/lab_pin.sym} 2020 -500 0 1 {name=l88 lab=vccd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -500 0 0 {name=xb9
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2320 -530 0 1 {name=l89 lab=vbg}
C {devices/lab_pin.sym} 2320 -470 0 1 {name=l90 lab=vssd}
C {devices/lab_pin.sym} 2280 -500 0 0 {name=l91 lab=nb}
C {devices/lab_pin.sym} 2320 -500 0 1 {name=l92 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -250 0 0 {name=xc1
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -280 0 1 {name=l93 lab=vccd}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l94 lab=q}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l95 lab=vg}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l96 lab=vccd}
T {por: NAND of both supplies good, standard pfets so it pulls up from 0.7 V} 140 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -250 0 0 {name=xc2
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l97 lab=vccd}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l98 lab=q}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l99 lab=vbg}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l100 lab=vccd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -250 0 0 {name=xc3
W=0.84
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l101 lab=q}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l102 lab=qs}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l103 lab=vg}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l104 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -250 0 0 {name=xc4
W=0.84
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 -280 0 1 {name=l105 lab=qs}
C {devices/lab_pin.sym} 1120 -220 0 1 {name=l106 lab=vssd}
C {devices/lab_pin.sym} 1080 -250 0 0 {name=l107 lab=vbg}
C {devices/lab_pin.sym} 1120 -250 0 1 {name=l108 lab=vssd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -250 0 0 {name=xcq
W=5
L=5
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 1400 -280 0 0 {name=l109 lab=q}
C {devices/lab_pin.sym} 1400 -220 0 0 {name=l110 lab=vccd}
T {50 fF from vccd: raises por as vccd comes back faster than the pull-ups can} 1340 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -250 0 0 {name=xc5
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1720 -280 0 1 {name=l111 lab=vccd}
C {devices/lab_pin.sym} 1720 -220 0 1 {name=l112 lab=qb}
C {devices/lab_pin.sym} 1680 -250 0 0 {name=l113 lab=q}
C {devices/lab_pin.sym} 1720 -250 0 1 {name=l114 lab=vccd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -250 0 0 {name=xc6
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 -280 0 1 {name=l115 lab=qb}
C {devices/lab_pin.sym} 2020 -220 0 1 {name=l116 lab=vssd}
C {devices/lab_pin.sym} 1980 -250 0 0 {name=l117 lab=q}
C {devices/lab_pin.sym} 2020 -250 0 1 {name=l118 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -250 0 0 {name=xc7
W=0.84
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2320 -280 0 1 {name=l119 lab=vccd}
C {devices/lab_pin.sym} 2320 -220 0 1 {name=l120 lab=por}
C {devices/lab_pin.sym} 2280 -250 0 0 {name=l121 lab=qb}
C {devices/lab_pin.sym} 2320 -250 0 1 {name=l122 lab=vccd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=xc8
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l123 lab=por}
C {devices/lab_pin.sym} 220 30 0 1 {name=l124 lab=vssd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l125 lab=qb}
C {devices/lab_pin.sym} 220 0 0 1 {name=l126 lab=vssd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 0 0 0 {name=xe1
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l127 lab=vdda}
C {devices/lab_pin.sym} 520 30 0 1 {name=l128 lab=enb}
C {devices/lab_pin.sym} 480 0 0 0 {name=l129 lab=en}
C {devices/lab_pin.sym} 520 0 0 1 {name=l130 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=xe2
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l131 lab=enb}
C {devices/lab_pin.sym} 820 30 0 1 {name=l132 lab=vssa}
C {devices/lab_pin.sym} 780 0 0 0 {name=l133 lab=en}
C {devices/lab_pin.sym} 820 0 0 1 {name=l134 lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 0 0 0 {name=xe3
W=1
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l135 lab=vdda}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l136 lab=vsw}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l137 lab=enb}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l138 lab=vdda}
T {flag supply switched by en, hvt L 1 for its leakage in power-down} 1040 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 0 0 0 {name=xr1
L=1000
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l139 lab=vsw}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l140 lab=rb}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l141 lab=vssa}
T {7 x 1000 um res_xhigh_po, about 40 Mohm: 30 nA threshold current} 1340 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 0 0 0 {name=xr2
L=1000
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l142 lab=rb}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l143 lab=rc}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l144 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 0 0 0 {name=xr3
L=1000
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l145 lab=rc}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l146 lab=rd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l147 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2300 0 0 0 {name=xr4
L=1000
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 -30 0 0 {name=l148 lab=rd}
C {devices/lab_pin.sym} 2300 30 0 0 {name=l149 lab=re}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l150 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 250 0 0 {name=xr5
L=1000
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 220 0 0 {name=l151 lab=re}
C {devices/lab_pin.sym} 200 280 0 0 {name=l152 lab=rf}
C {devices/lab_pin.sym} 180 250 0 0 {name=l153 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 250 0 0 {name=xr6
L=1000
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 220 0 0 {name=l154 lab=rf}
C {devices/lab_pin.sym} 500 280 0 0 {name=l155 lab=rg}
C {devices/lab_pin.sym} 480 250 0 0 {name=l156 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 250 0 0 {name=xr7
L=1000
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 220 0 0 {name=l157 lab=rg}
C {devices/lab_pin.sym} 800 280 0 0 {name=l158 lab=rh}
C {devices/lab_pin.sym} 780 250 0 0 {name=l159 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1100 250 0 0 {name=xd1
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 220 0 1 {name=l160 lab=rh}
C {devices/lab_pin.sym} 1120 280 0 1 {name=l161 lab=vssa}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l162 lab=rh}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l163 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1400 250 0 0 {name=xd2
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 220 0 1 {name=l164 lab=pm}
C {devices/lab_pin.sym} 1420 280 0 1 {name=l165 lab=vssa}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l166 lab=rh}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l167 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1700 250 0 0 {name=xd3
W=0.42
L=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1720 220 0 1 {name=l168 lab=vsw}
C {devices/lab_pin.sym} 1720 280 0 1 {name=l169 lab=pm}
C {devices/lab_pin.sym} 1680 250 0 0 {name=l170 lab=pm}
C {devices/lab_pin.sym} 1720 250 0 1 {name=l171 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2000 250 0 0 {name=xk1a
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 220 0 1 {name=l172 lab=oa}
C {devices/lab_pin.sym} 2020 280 0 1 {name=l173 lab=xk1s1}
C {devices/lab_pin.sym} 1980 250 0 0 {name=l174 lab=ref}
C {devices/lab_pin.sym} 2020 250 0 1 {name=l175 lab=vssa}
T {iref copy, 0.42/20 against Dref 2.5/20: trips near 0.6 uA of iref} 1940 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 250 0 0 {name=xk1b
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2320 220 0 1 {name=l176 lab=xk1s1}
C {devices/lab_pin.sym} 2320 280 0 1 {name=l177 lab=vssa}
C {devices/lab_pin.sym} 2280 250 0 0 {name=l178 lab=ref}
C {devices/lab_pin.sym} 2320 250 0 1 {name=l179 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=xk2
W=0.42
L=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 1 {name=l180 lab=vsw}
C {devices/lab_pin.sym} 220 530 0 1 {name=l181 lab=oa}
C {devices/lab_pin.sym} 180 500 0 0 {name=l182 lab=pm}
C {devices/lab_pin.sym} 220 500 0 1 {name=l183 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=xf1
W=0.42
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 1 {name=l184 lab=oc}
C {devices/lab_pin.sym} 520 530 0 1 {name=l185 lab=vssa}
C {devices/lab_pin.sym} 480 500 0 0 {name=l186 lab=ref}
C {devices/lab_pin.sym} 520 500 0 1 {name=l187 lab=vssa}
T {ref floor: conducts against half the threshold current above about 0.5 V} 440 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=xf2
W=0.42
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 1 {name=l188 lab=vsw}
C {devices/lab_pin.sym} 820 530 0 1 {name=l189 lab=oc}
C {devices/lab_pin.sym} 780 500 0 0 {name=l190 lab=pm}
C {devices/lab_pin.sym} 820 500 0 1 {name=l191 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1100 500 0 0 {name=xt1a
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l192 lab=t1}
C {devices/lab_pin.sym} 1120 530 0 1 {name=l193 lab=xt1s1}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l194 lab=ref}
C {devices/lab_pin.sym} 1120 500 0 1 {name=l195 lab=vssa}
T {tail 0.5/80 from ref, about 50 nA at 1 uA (0.42/20 has no valid bin at ss)} 1040 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=xt1b
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l196 lab=xt1s1}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l197 lab=xt1s2}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l198 lab=ref}
C {devices/lab_pin.sym} 1420 500 0 1 {name=l199 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1700 500 0 0 {name=xt1c
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1720 470 0 1 {name=l200 lab=xt1s2}
C {devices/lab_pin.sym} 1720 530 0 1 {name=l201 lab=xt1s3}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l202 lab=ref}
C {devices/lab_pin.sym} 1720 500 0 1 {name=l203 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=xt1d
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l204 lab=xt1s3}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l205 lab=vssa}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l206 lab=ref}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l207 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 500 0 0 {name=xp1
W=1
L=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2320 470 0 1 {name=l208 lab=l1}
C {devices/lab_pin.sym} 2320 530 0 1 {name=l209 lab=t1}
C {devices/lab_pin.sym} 2280 500 0 0 {name=l210 lab=rep}
C {devices/lab_pin.sym} 2320 500 0 1 {name=l211 lab=vssa}
T {lvt pair 1:4 in weak inversion: nVT ln 4, about 50 mV offset each way} 2240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 750 0 0 {name=xp2
W=4
L=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 720 0 1 {name=l212 lab=o1}
C {devices/lab_pin.sym} 220 780 0 1 {name=l213 lab=t1}
C {devices/lab_pin.sym} 180 750 0 0 {name=l214 lab=ref}
C {devices/lab_pin.sym} 220 750 0 1 {name=l215 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 500 750 0 0 {name=xm1
W=0.42
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 720 0 1 {name=l216 lab=vsw}
C {devices/lab_pin.sym} 520 780 0 1 {name=l217 lab=l1}
C {devices/lab_pin.sym} 480 750 0 0 {name=l218 lab=l1}
C {devices/lab_pin.sym} 520 750 0 1 {name=l219 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 800 750 0 0 {name=xm2
W=0.42
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 720 0 1 {name=l220 lab=vsw}
C {devices/lab_pin.sym} 820 780 0 1 {name=l221 lab=o1}
C {devices/lab_pin.sym} 780 750 0 0 {name=l222 lab=l1}
C {devices/lab_pin.sym} 820 750 0 1 {name=l223 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1100 750 0 0 {name=xt2a
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 720 0 1 {name=l224 lab=t2}
C {devices/lab_pin.sym} 1120 780 0 1 {name=l225 lab=xt2s1}
C {devices/lab_pin.sym} 1080 750 0 0 {name=l226 lab=ref}
C {devices/lab_pin.sym} 1120 750 0 1 {name=l227 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1400 750 0 0 {name=xt2b
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 720 0 1 {name=l228 lab=xt2s1}
C {devices/lab_pin.sym} 1420 780 0 1 {name=l229 lab=xt2s2}
C {devices/lab_pin.sym} 1380 750 0 0 {name=l230 lab=ref}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l231 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1700 750 0 0 {name=xt2c
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1720 720 0 1 {name=l232 lab=xt2s2}
C {devices/lab_pin.sym} 1720 780 0 1 {name=l233 lab=xt2s3}
C {devices/lab_pin.sym} 1680 750 0 0 {name=l234 lab=ref}
C {devices/lab_pin.sym} 1720 750 0 1 {name=l235 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2000 750 0 0 {name=xt2d
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 720 0 1 {name=l236 lab=xt2s3}
C {devices/lab_pin.sym} 2020 780 0 1 {name=l237 lab=vssa}
C {devices/lab_pin.sym} 1980 750 0 0 {name=l238 lab=ref}
C {devices/lab_pin.sym} 2020 750 0 1 {name=l239 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 750 0 0 {name=xp3
W=1
L=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2320 720 0 1 {name=l240 lab=l2}
C {devices/lab_pin.sym} 2320 780 0 1 {name=l241 lab=t2}
C {devices/lab_pin.sym} 2280 750 0 0 {name=l242 lab=ref}
C {devices/lab_pin.sym} 2320 750 0 1 {name=l243 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1000 0 0 {name=xp4
W=4
L=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 1 {name=l244 lab=o2}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l245 lab=t2}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l246 lab=rep}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l247 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 500 1000 0 0 {name=xm3
W=0.42
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 970 0 1 {name=l248 lab=vsw}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l249 lab=l2}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l250 lab=l2}
C {devices/lab_pin.sym} 520 1000 0 1 {name=l251 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=xm4
W=0.42
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 1 {name=l252 lab=vsw}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l253 lab=o2}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l254 lab=l2}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l255 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1000 0 0 {name=xg1
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 970 0 1 {name=l256 lab=vsw}
C {devices/lab_pin.sym} 1120 1030 0 1 {name=l257 lab=fx}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l258 lab=oa}
C {devices/lab_pin.sym} 1120 1000 0 1 {name=l259 lab=vdda}
T {flag = en and a and b and c} 1040 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1000 0 0 {name=xg2
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l260 lab=fx}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l261 lab=fy}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l262 lab=o1}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l263 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1000 0 0 {name=xg3
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1720 970 0 1 {name=l264 lab=fy}
C {devices/lab_pin.sym} 1720 1030 0 1 {name=l265 lab=fz}
C {devices/lab_pin.sym} 1680 1000 0 0 {name=l266 lab=o2}
C {devices/lab_pin.sym} 1720 1000 0 1 {name=l267 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1000 0 0 {name=xg4
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 970 0 1 {name=l268 lab=fz}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l269 lab=fv}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l270 lab=oc}
C {devices/lab_pin.sym} 2020 1000 0 1 {name=l271 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1000 0 0 {name=xg5
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2320 970 0 1 {name=l272 lab=fv}
C {devices/lab_pin.sym} 2320 1030 0 1 {name=l273 lab=vssa}
C {devices/lab_pin.sym} 2280 1000 0 0 {name=l274 lab=oa}
C {devices/lab_pin.sym} 2320 1000 0 1 {name=l275 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 200 1250 0 0 {name=xg6
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 1220 0 1 {name=l276 lab=fv}
C {devices/lab_pin.sym} 220 1280 0 1 {name=l277 lab=vssa}
C {devices/lab_pin.sym} 180 1250 0 0 {name=l278 lab=o1}
C {devices/lab_pin.sym} 220 1250 0 1 {name=l279 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 500 1250 0 0 {name=xg7
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 1220 0 1 {name=l280 lab=fv}
C {devices/lab_pin.sym} 520 1280 0 1 {name=l281 lab=vssa}
C {devices/lab_pin.sym} 480 1250 0 0 {name=l282 lab=o2}
C {devices/lab_pin.sym} 520 1250 0 1 {name=l283 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 1250 0 0 {name=xg8
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 1220 0 1 {name=l284 lab=fv}
C {devices/lab_pin.sym} 820 1280 0 1 {name=l285 lab=vssa}
C {devices/lab_pin.sym} 780 1250 0 0 {name=l286 lab=oc}
C {devices/lab_pin.sym} 820 1250 0 1 {name=l287 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1250 0 0 {name=xg9
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 1220 0 1 {name=l288 lab=fv}
C {devices/lab_pin.sym} 1120 1280 0 1 {name=l289 lab=vssa}
C {devices/lab_pin.sym} 1080 1250 0 0 {name=l290 lab=enb}
C {devices/lab_pin.sym} 1120 1250 0 1 {name=l291 lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 1250 0 0 {name=xg10
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 1420 1220 0 1 {name=l292 lab=vdda}
C {devices/lab_pin.sym} 1420 1280 0 1 {name=l293 lab=fvb}
C {devices/lab_pin.sym} 1380 1250 0 0 {name=l294 lab=fv}
C {devices/lab_pin.sym} 1420 1250 0 1 {name=l295 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1250 0 0 {name=xg11
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1720 1220 0 1 {name=l296 lab=fvb}
C {devices/lab_pin.sym} 1720 1280 0 1 {name=l297 lab=vssa}
C {devices/lab_pin.sym} 1680 1250 0 0 {name=l298 lab=fv}
C {devices/lab_pin.sym} 1720 1250 0 1 {name=l299 lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 1250 0 0 {name=xh1
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 2020 1220 0 1 {name=l300 lab=vccd}
C {devices/lab_pin.sym} 2020 1280 0 1 {name=l301 lab=hs}
C {devices/lab_pin.sym} 1980 1250 0 0 {name=l302 lab=hc}
C {devices/lab_pin.sym} 2020 1250 0 1 {name=l303 lab=vccd}
T {flag to vccd: hvt latch, cleared while vdda is bad} 1940 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2300 1250 0 0 {name=xh2
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 2320 1220 0 1 {name=l304 lab=vccd}
C {devices/lab_pin.sym} 2320 1280 0 1 {name=l305 lab=hc}
C {devices/lab_pin.sym} 2280 1250 0 0 {name=l306 lab=hs}
C {devices/lab_pin.sym} 2320 1250 0 1 {name=l307 lab=vccd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=xh3
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 1470 0 1 {name=l308 lab=hs}
C {devices/lab_pin.sym} 220 1530 0 1 {name=l309 lab=vssd}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l310 lab=fv}
C {devices/lab_pin.sym} 220 1500 0 1 {name=l311 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 500 1500 0 0 {name=xh4
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 1470 0 1 {name=l312 lab=hc}
C {devices/lab_pin.sym} 520 1530 0 1 {name=l313 lab=vssd}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l314 lab=fvb}
C {devices/lab_pin.sym} 520 1500 0 1 {name=l315 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=xh5
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l316 lab=hc}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l317 lab=vssd}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l318 lab=nb}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l319 lab=vssd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 1500 0 0 {name=xh6
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 1120 1470 0 1 {name=l320 lab=vccd}
C {devices/lab_pin.sym} 1120 1530 0 1 {name=l321 lab=flag}
C {devices/lab_pin.sym} 1080 1500 0 0 {name=l322 lab=hs}
C {devices/lab_pin.sym} 1120 1500 0 1 {name=l323 lab=vccd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1500 0 0 {name=xh7
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=l324 lab=flag}
C {devices/lab_pin.sym} 1420 1530 0 1 {name=l325 lab=vssd}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l326 lab=hs}
C {devices/lab_pin.sym} 1420 1500 0 1 {name=l327 lab=vssd}
