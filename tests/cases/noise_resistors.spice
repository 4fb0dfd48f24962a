* Known res_xhigh_po lines in the xschem and extracted forms
.subckt known vdda vssa gbus s d n1 a b c e f
Xxr vdda s vssa sky130_fd_pr__res_xhigh_po_0p35 L=108 mult=1 m=1
Xxms d gbus s vdda sky130_fd_pr__pfet_01v8 L=1 W=16 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
X6 n1 vdda vssa sky130_fd_pr__res_xhigh_po_0p35 l=107.99
Xwide a b vssa sky130_fd_pr__res_xhigh_po_2p85 L=68.66 mult=1 m=2
Xscalable c vdda vssa sky130_fd_pr__res_xhigh_po w=0.69 l=10
* The next instance, sky130_fd_pr__res_xhigh_po_0p35, is split over two lines
Xsplit e f vssa sky130_fd_pr__res_xhigh_po_0p35
+ l = 50
.ends known
