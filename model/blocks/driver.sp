Khaviq model block: the driver's mirror input alone
.param vdd=1.8

* The fixture's diode and its wiring capacitance
vout drv 0 0 ac 1
xdriver drv drv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwiring drv 0 0.2p

.control
set wr_vecnames
set wr_singlescale
dc vout 0 1.3 2m
let idrv = -i(vout)
wrdata driver_diode.txt idrv

* Capacitance of the diode and wiring at each held voltage
echo "drv_v driver_f" > driver_cap.txt
foreach level @IOUT_LEVELS@
  alter vout dc = $level
  ac lin 1 10k 10k
  let cdrv = abs(imag(i(vout)))/(2*pi*10e3)
  echo "$level $&cdrv" >> driver_cap.txt
end
.endc
.end
