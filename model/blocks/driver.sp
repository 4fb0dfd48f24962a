Khaviq model block: the driver's mirror input alone
.param vdd=1.8

* The fixture's diode, without its wiring capacitance
vout drv 0 0
xdriver drv drv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set wr_vecnames
set wr_singlescale
dc vout 0 1.3 2m
let idrv = -i(vout)
wrdata driver_diode.txt idrv
.endc
.end
