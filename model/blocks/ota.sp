Khaviq model block: the OTA alone, open loop
.param vdd=1.8

* Inputs at the reference diode's voltage, output held by a source
xota vdda 0 inp ref out ref vdda khaviq_ota
vdda vdda 0 {vdd}
vref ref 0 @VREF@
vinp inp 0 @VREF@
vout out 0 0.8 ac 1

.control
set wr_vecnames
set wr_singlescale

* Output current over in+ at each held output voltage
dc vinp @INP_START@ @INP_STOP@ 200u vout @OUT_START@ @OUT_STOP@ 0.05
let iota = i(vout)
wrdata ota_offset.txt iota

* Tail current and output capacitance at balance
op
let tail = @m.xota.xxm5.msky130_fd_pr__nfet_01v8[id]
let supply = -i(vdda)
echo "tail_a $&tail" > ota_bias.txt
echo "supply_a $&supply" >> ota_bias.txt
ac lin 1 10k 10k
let cout = abs(imag(i(vout)))/(2*pi*10e3)
echo "cout_f $&cout" >> ota_bias.txt
.endc
.end
