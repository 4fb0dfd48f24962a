v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Khaviq power-down pull-up} 40 -520 0 0 0.5 0.5 {}
T {Conducts while en is low} 500 -320 0 0 0.25 0.25 {}
T {L 0.5 keeps its leakage low while the loop runs} 500 -295 0 0 0.25 0.25 {}
N 320 -400 320 -330 {lab=vdda}
N 320 -270 320 -200 {lab=gbus}
N 220 -300 280 -300 {lab=en}
N 320 -300 410 -300 {lab=vdda}
C {devices/iopin.sym} 320 -400 3 0 {name=p1 lab=vdda}
C {devices/opin.sym} 320 -200 1 0 {name=p2 lab=gbus}
C {devices/ipin.sym} 220 -300 0 0 {name=p3 lab=en}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=xmpu
W=1
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 410 -300 0 1 {name=l1 lab=vdda}
