Khaviq model block: Dr and Dref alone
.param vdd=1.8

* Each diode driven from its own voltage source
xdiodes 0 rep ref khaviq_diodes
vrep rep 0 0
vref ref 0 0

.control
set wr_vecnames
set wr_singlescale
dc vrep 0.3 1.2 2m vref 0.3 1.2 0.9
let idr = -i(vrep)
wrdata diode_rep.txt idr
dc vref 0.3 1.2 2m vrep 0.3 1.2 0.9
let idref = -i(vref)
wrdata diode_ref.txt idref
.endc
.end
