* Khaviq bench fixture

* Analog supply
vdda vdda 0 {vdd}

* Reference from its own source, with finite output resistance
iref 0 irefsrc 1u
rsource irefsrc 0 100meg
viref irefsrc iref 0

* Driver mirror input with its wiring
viout iout drv 0
xdriver drv drv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwiring drv 0 0.2p
