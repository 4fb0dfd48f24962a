* Khaviq source array

* Binary groups, one instance per unit so that each draws its own mismatch
.subckt khaviq_units2 vdda vssa gbus swb out
x1 vdda vssa gbus swb out khaviq_unit
x2 vdda vssa gbus swb out khaviq_unit
.ends khaviq_units2

.subckt khaviq_units4 vdda vssa gbus swb out
x1 vdda vssa gbus swb out khaviq_units2
x2 vdda vssa gbus swb out khaviq_units2
.ends khaviq_units4

.subckt khaviq_units8 vdda vssa gbus swb out
x1 vdda vssa gbus swb out khaviq_units4
x2 vdda vssa gbus swb out khaviq_units4
.ends khaviq_units8

.subckt khaviq_units16 vdda vssa gbus swb out
x1 vdda vssa gbus swb out khaviq_units8
x2 vdda vssa gbus swb out khaviq_units8
.ends khaviq_units16

.subckt khaviq_units32 vdda vssa gbus swb out
x1 vdda vssa gbus swb out khaviq_units16
x2 vdda vssa gbus swb out khaviq_units16
.ends khaviq_units32

.subckt khaviq_units64 vdda vssa gbus swb out
x1 vdda vssa gbus swb out khaviq_units32
x2 vdda vssa gbus swb out khaviq_units32
.ends khaviq_units64

.subckt khaviq_units128 vdda vssa gbus swb out
x1 vdda vssa gbus swb out khaviq_units64
x2 vdda vssa gbus swb out khaviq_units64
.ends khaviq_units128

.subckt khaviq_array vdda vssa gbus rep iout swb0 swb1 swb2 swb3 swb4 swb5 swb6 swb7

* Bits
xbit0 vdda vssa gbus swb0 iout khaviq_unit
xbit1 vdda vssa gbus swb1 iout khaviq_units2
xbit2 vdda vssa gbus swb2 iout khaviq_units4
xbit3 vdda vssa gbus swb3 iout khaviq_units8
xbit4 vdda vssa gbus swb4 iout khaviq_units16
xbit5 vdda vssa gbus swb5 iout khaviq_units32
xbit6 vdda vssa gbus swb6 iout khaviq_units64
xbit7 vdda vssa gbus swb7 iout khaviq_units128

* gbus held to vdda: 22 lvt MOS capacitors, inverted with gbus 0.6 to 1.1 V below vdda, about 10 pF at tt
xcgbus vdda gbus vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=8 m=22

* Replica, switches held on
xreplica vdda vssa gbus vssa rep khaviq_units8

* Dummies, off, with every terminal at vdda: the outer ring of 72 and 10 inside
xdummy1 vdda vssa vdda vdda vdda khaviq_units64
xdummy2 vdda vssa vdda vdda vdda khaviq_units16
xdummy3 vdda vssa vdda vdda vdda khaviq_units2
.ends khaviq_array
