v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Khaviq unit current source} 160 -500 0 0 0.5 0.5 {}
T {I*R near 0.1 V at 125 nA} 600 -310 0 0 0.25 0.25 {}
T {W/L 16 for weak inversion and gbus headroom} 600 -220 0 0 0.25 0.25 {}
T {16 um2 of gate area: about 1.2% sigma(I)/I} 600 -195 0 0 0.25 0.25 {}
T {Long and narrow to double as the cascode} 600 -130 0 0 0.25 0.25 {}
T {Minimum W at W/L 1/18 keeps 100 mV of V_DS above saturation at ss 85 C 1.62 V} 600 -105 0 0 0.25 0.25 {}
N 400 -400 400 -330 {lab=vdda}
N 320 -300 380 -300 {lab=vssa}
N 400 -270 400 -240 {lab=s}
N 400 -180 400 -150 {lab=d}
N 400 -90 400 -40 {lab=out}
N 280 -210 360 -210 {lab=gbus}
N 280 -120 360 -120 {lab=swb}
N 400 -210 490 -210 {lab=vdda}
N 400 -120 490 -120 {lab=vdda}
C {devices/iopin.sym} 400 -400 3 0 {name=p1 lab=vdda}
C {devices/iopin.sym} 320 -300 2 0 {name=p2 lab=vssa}
C {devices/ipin.sym} 280 -210 0 0 {name=p3 lab=gbus}
C {devices/ipin.sym} 280 -120 0 0 {name=p4 lab=swb}
C {devices/opin.sym} 400 -40 1 0 {name=p5 lab=out}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 -300 2 1 {name=xr
L=108
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 380 -210 0 0 {name=xms
W=16
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 380 -120 0 0 {name=xmsw
W=0.42
L=7.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_wire.sym} 400 -255 1 0 {name=l1 lab=s}
C {devices/lab_wire.sym} 400 -165 1 0 {name=l2 lab=d}
C {devices/lab_pin.sym} 490 -210 0 1 {name=l3 lab=vdda}
C {devices/lab_pin.sym} 490 -120 0 1 {name=l4 lab=vdda}
