v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Khaviq switch drivers} 60 -700 0 0 0.5 0.5 {}
T {Pull-ups at the minimum L of 0.15, pull-downs long so that each switch turns on slowly} 60 -620 0 0 0.25 0.25 {}
T {W 0.42 (minimum) for 1 switch gate} 210 -480 0 0 0.2 0.2 {}
T {L 2: slow turn-on} 210 -200 0 0 0.2 0.2 {}
T {W 0.42 (minimum) for 2 switch gates} 510 -480 0 0 0.2 0.2 {}
T {L 2: slow turn-on} 510 -200 0 0 0.2 0.2 {}
T {W 0.42 (minimum) for 4 switch gates} 810 -480 0 0 0.2 0.2 {}
T {L 2: slow turn-on} 810 -200 0 0 0.2 0.2 {}
T {W 0.42 (minimum) for 8 switch gates} 1110 -480 0 0 0.2 0.2 {}
T {L 2: slow turn-on} 1110 -200 0 0 0.2 0.2 {}
T {W 0.84 for 16 switch gates} 1410 -480 0 0 0.2 0.2 {}
T {L 2: slow turn-on} 1410 -200 0 0 0.2 0.2 {}
T {W 1 for 32 switch gates} 1710 -480 0 0 0.2 0.2 {}
T {L 4: slow fall limits the turn-on kick on iout} 1710 -200 0 0 0.2 0.2 {}
T {W 2 for 64 switch gates} 2010 -480 0 0 0.2 0.2 {}
T {L 8: slow fall limits the turn-on kick on iout} 2010 -200 0 0 0.2 0.2 {}
T {W 4 for 128 switch gates} 2310 -480 0 0 0.2 0.2 {}
T {L 16: slow fall limits the turn-on kick on iout} 2310 -200 0 0 0.2 0.2 {}
N 100 -520 200 -520 {lab=vdda}
N 200 -520 500 -520 {lab=vdda}
N 500 -520 800 -520 {lab=vdda}
N 800 -520 1100 -520 {lab=vdda}
N 1100 -520 1400 -520 {lab=vdda}
N 1400 -520 1700 -520 {lab=vdda}
N 1700 -520 2000 -520 {lab=vdda}
N 2000 -520 2300 -520 {lab=vdda}
N 100 -140 200 -140 {lab=vssa}
N 200 -140 500 -140 {lab=vssa}
N 500 -140 800 -140 {lab=vssa}
N 800 -140 1100 -140 {lab=vssa}
N 1100 -140 1400 -140 {lab=vssa}
N 1400 -140 1700 -140 {lab=vssa}
N 1700 -140 2000 -140 {lab=vssa}
N 2000 -140 2300 -140 {lab=vssa}
N 200 -520 200 -430 {lab=vdda}
N 200 -370 200 -330 {lab=swb0}
N 200 -330 200 -290 {lab=swb0}
N 200 -330 260 -330 {lab=swb0}
N 200 -230 200 -140 {lab=vssa}
N 140 -400 160 -400 {lab=sw0}
N 140 -260 160 -260 {lab=sw0}
N 140 -400 140 -330 {lab=sw0}
N 140 -330 140 -260 {lab=sw0}
N 100 -330 140 -330 {lab=sw0}
N 200 -400 290 -400 {lab=vdda}
N 200 -260 290 -260 {lab=vssa}
N 500 -520 500 -430 {lab=vdda}
N 500 -370 500 -330 {lab=swb1}
N 500 -330 500 -290 {lab=swb1}
N 500 -330 560 -330 {lab=swb1}
N 500 -230 500 -140 {lab=vssa}
N 440 -400 460 -400 {lab=sw1}
N 440 -260 460 -260 {lab=sw1}
N 440 -400 440 -330 {lab=sw1}
N 440 -330 440 -260 {lab=sw1}
N 400 -330 440 -330 {lab=sw1}
N 500 -400 590 -400 {lab=vdda}
N 500 -260 590 -260 {lab=vssa}
N 800 -520 800 -430 {lab=vdda}
N 800 -370 800 -330 {lab=swb2}
N 800 -330 800 -290 {lab=swb2}
N 800 -330 860 -330 {lab=swb2}
N 800 -230 800 -140 {lab=vssa}
N 740 -400 760 -400 {lab=sw2}
N 740 -260 760 -260 {lab=sw2}
N 740 -400 740 -330 {lab=sw2}
N 740 -330 740 -260 {lab=sw2}
N 700 -330 740 -330 {lab=sw2}
N 800 -400 890 -400 {lab=vdda}
N 800 -260 890 -260 {lab=vssa}
N 1100 -520 1100 -430 {lab=vdda}
N 1100 -370 1100 -330 {lab=swb3}
N 1100 -330 1100 -290 {lab=swb3}
N 1100 -330 1160 -330 {lab=swb3}
N 1100 -230 1100 -140 {lab=vssa}
N 1040 -400 1060 -400 {lab=sw3}
N 1040 -260 1060 -260 {lab=sw3}
N 1040 -400 1040 -330 {lab=sw3}
N 1040 -330 1040 -260 {lab=sw3}
N 1000 -330 1040 -330 {lab=sw3}
N 1100 -400 1190 -400 {lab=vdda}
N 1100 -260 1190 -260 {lab=vssa}
N 1400 -520 1400 -430 {lab=vdda}
N 1400 -370 1400 -330 {lab=swb4}
N 1400 -330 1400 -290 {lab=swb4}
N 1400 -330 1460 -330 {lab=swb4}
N 1400 -230 1400 -140 {lab=vssa}
N 1340 -400 1360 -400 {lab=sw4}
N 1340 -260 1360 -260 {lab=sw4}
N 1340 -400 1340 -330 {lab=sw4}
N 1340 -330 1340 -260 {lab=sw4}
N 1300 -330 1340 -330 {lab=sw4}
N 1400 -400 1490 -400 {lab=vdda}
N 1400 -260 1490 -260 {lab=vssa}
N 1700 -520 1700 -430 {lab=vdda}
N 1700 -370 1700 -330 {lab=swb5}
N 1700 -330 1700 -290 {lab=swb5}
N 1700 -330 1760 -330 {lab=swb5}
N 1700 -230 1700 -140 {lab=vssa}
N 1640 -400 1660 -400 {lab=sw5}
N 1640 -260 1660 -260 {lab=sw5}
N 1640 -400 1640 -330 {lab=sw5}
N 1640 -330 1640 -260 {lab=sw5}
N 1600 -330 1640 -330 {lab=sw5}
N 1700 -400 1790 -400 {lab=vdda}
N 1700 -260 1790 -260 {lab=vssa}
N 2000 -520 2000 -430 {lab=vdda}
N 2000 -370 2000 -330 {lab=swb6}
N 2000 -330 2000 -290 {lab=swb6}
N 2000 -330 2060 -330 {lab=swb6}
N 2000 -230 2000 -140 {lab=vssa}
N 1940 -400 1960 -400 {lab=sw6}
N 1940 -260 1960 -260 {lab=sw6}
N 1940 -400 1940 -330 {lab=sw6}
N 1940 -330 1940 -260 {lab=sw6}
N 1900 -330 1940 -330 {lab=sw6}
N 2000 -400 2090 -400 {lab=vdda}
N 2000 -260 2090 -260 {lab=vssa}
N 2300 -520 2300 -430 {lab=vdda}
N 2300 -370 2300 -330 {lab=swb7}
N 2300 -330 2300 -290 {lab=swb7}
N 2300 -330 2360 -330 {lab=swb7}
N 2300 -230 2300 -140 {lab=vssa}
N 2240 -400 2260 -400 {lab=sw7}
N 2240 -260 2260 -260 {lab=sw7}
N 2240 -400 2240 -330 {lab=sw7}
N 2240 -330 2240 -260 {lab=sw7}
N 2200 -330 2240 -330 {lab=sw7}
N 2300 -400 2390 -400 {lab=vdda}
N 2300 -260 2390 -260 {lab=vssa}
C {devices/iopin.sym} 100 -520 2 0 {name=p1 lab=vdda}
C {devices/iopin.sym} 100 -140 2 0 {name=p2 lab=vssa}
C {devices/ipin.sym} 100 -330 0 0 {name=p3 lab=sw0}
C {devices/ipin.sym} 400 -330 0 0 {name=p4 lab=sw1}
C {devices/ipin.sym} 700 -330 0 0 {name=p5 lab=sw2}
C {devices/ipin.sym} 1000 -330 0 0 {name=p6 lab=sw3}
C {devices/ipin.sym} 1300 -330 0 0 {name=p7 lab=sw4}
C {devices/ipin.sym} 1600 -330 0 0 {name=p8 lab=sw5}
C {devices/ipin.sym} 1900 -330 0 0 {name=p9 lab=sw6}
C {devices/ipin.sym} 2200 -330 0 0 {name=p10 lab=sw7}
C {devices/opin.sym} 260 -330 0 0 {name=p11 lab=swb0}
C {devices/opin.sym} 560 -330 0 0 {name=p12 lab=swb1}
C {devices/opin.sym} 860 -330 0 0 {name=p13 lab=swb2}
C {devices/opin.sym} 1160 -330 0 0 {name=p14 lab=swb3}
C {devices/opin.sym} 1460 -330 0 0 {name=p15 lab=swb4}
C {devices/opin.sym} 1760 -330 0 0 {name=p16 lab=swb5}
C {devices/opin.sym} 2060 -330 0 0 {name=p17 lab=swb6}
C {devices/opin.sym} 2360 -330 0 0 {name=p18 lab=swb7}
C {sky130_fd_pr/pfet_01v8.sym} 180 -400 0 0 {name=xmp0
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 -260 0 0 {name=xmn0
W=0.42
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 -400 0 0 {name=xmp1
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 -260 0 0 {name=xmn1
W=0.42
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 780 -400 0 0 {name=xmp2
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 -260 0 0 {name=xmn2
W=0.42
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -400 0 0 {name=xmp3
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -260 0 0 {name=xmn3
W=0.42
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -400 0 0 {name=xmp4
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -260 0 0 {name=xmn4
W=0.42
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -400 0 0 {name=xmp5
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -260 0 0 {name=xmn5
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -400 0 0 {name=xmp6
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -260 0 0 {name=xmn6
W=0.42
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -400 0 0 {name=xmp7
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -260 0 0 {name=xmn7
W=0.42
L=16
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 290 -400 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} 290 -260 0 1 {name=l2 lab=vssa}
C {devices/lab_pin.sym} 590 -400 0 1 {name=l3 lab=vdda}
C {devices/lab_pin.sym} 590 -260 0 1 {name=l4 lab=vssa}
C {devices/lab_pin.sym} 890 -400 0 1 {name=l5 lab=vdda}
C {devices/lab_pin.sym} 890 -260 0 1 {name=l6 lab=vssa}
C {devices/lab_pin.sym} 1190 -400 0 1 {name=l7 lab=vdda}
C {devices/lab_pin.sym} 1190 -260 0 1 {name=l8 lab=vssa}
C {devices/lab_pin.sym} 1490 -400 0 1 {name=l9 lab=vdda}
C {devices/lab_pin.sym} 1490 -260 0 1 {name=l10 lab=vssa}
C {devices/lab_pin.sym} 1790 -400 0 1 {name=l11 lab=vdda}
C {devices/lab_pin.sym} 1790 -260 0 1 {name=l12 lab=vssa}
C {devices/lab_pin.sym} 2090 -400 0 1 {name=l13 lab=vdda}
C {devices/lab_pin.sym} 2090 -260 0 1 {name=l14 lab=vssa}
C {devices/lab_pin.sym} 2390 -400 0 1 {name=l15 lab=vdda}
C {devices/lab_pin.sym} 2390 -260 0 1 {name=l16 lab=vssa}
