v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Khaviq replica and reference diodes} -60 -560 0 0 0.5 0.5 {}
T {W/L 2.5/20 is 8/255 of the driver's 4/1} -60 -320 0 0 0.25 0.25 {}
T {50 um2 for matching, at the longest L the models bin} -60 -295 0 0 0.25 0.25 {}
T {Matched to xdr to set the replica current to iref} 780 -320 0 0 0.25 0.25 {}
N 320 -420 320 -360 {lab=rep}
N 320 -360 320 -330 {lab=rep}
N 260 -360 320 -360 {lab=rep}
N 260 -360 260 -300 {lab=rep}
N 260 -300 280 -300 {lab=rep}
N 680 -420 680 -360 {lab=ref}
N 680 -360 680 -330 {lab=ref}
N 680 -360 740 -360 {lab=ref}
N 740 -360 740 -300 {lab=ref}
N 720 -300 740 -300 {lab=ref}
N 320 -270 320 -200 {lab=vssa}
N 680 -270 680 -200 {lab=vssa}
N 320 -200 500 -200 {lab=vssa}
N 500 -200 680 -200 {lab=vssa}
N 500 -200 500 -160 {lab=vssa}
N 320 -300 410 -300 {lab=vssa}
N 590 -300 680 -300 {lab=vssa}
C {devices/iopin.sym} 500 -160 1 0 {name=p1 lab=vssa}
C {devices/iopin.sym} 320 -420 3 0 {name=p2 lab=rep}
C {devices/iopin.sym} 680 -420 3 0 {name=p3 lab=ref}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=xdr
W=2.5
L=20
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 1 {name=xdref
W=2.5
L=20
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 410 -300 0 1 {name=l1 lab=vssa}
C {devices/lab_pin.sym} 590 -300 0 0 {name=l2 lab=vssa}
