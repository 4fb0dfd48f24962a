* Khaviq analog core
.include khaviq_array.spice

* Core with the OTA's in+ gate (sense) brought out, for loop benches
.subckt khaviq_core_open vdda vssa iref iout en sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 rep sense
xarray vdda vssa gbus rep iout swb0 swb1 swb2 swb3 swb4 swb5 swb6 swb7 khaviq_array
xota vdda vssa sense iref gbus iref en khaviq_ota
xdiodes vssa rep iref khaviq_diodes
xpullup vdda gbus en khaviq_pdswitch
xdriver vdda vssa sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 swb0 swb1 swb2 swb3 swb4 swb5 swb6 swb7 gbus khaviq_driver

* Wire loads, estimated until the core is drawn
cwire_vdda vdda vssa 1p
.ends khaviq_core_open

.subckt khaviq_core vdda vssa iref iout en sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7
xloop vdda vssa iref iout en sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 rep rep khaviq_core_open
.ends khaviq_core
