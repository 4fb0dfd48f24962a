Khaviq model block: the replica alone, from the array netlist
.param vdd=1.8

* Every switch off, so only the replica's eight units feed rep
xarray vdda 0 gbus rep iout swb swb swb swb swb swb swb swb khaviq_array
vdda vdda 0 {vdd}
vgbus gbus 0 0.8
vrep rep 0 @VREP@
viout iout 0 0.8
vswb swb 0 {vdd}

.control
set wr_vecnames
set wr_singlescale
dc vgbus @GBUS_START@ @GBUS_STOP@ 10m vrep @REP_START@ @REP_STOP@ @REP_STEP@
let irep = i(vrep)
wrdata replica.txt irep
.endc
.end
