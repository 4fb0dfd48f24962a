Khaviq unit current matching
.param vdd=1.8
.param gate=0.82
.param vout=0.84

* Supply and shared gate
vdda vdda 0 {vdd}
vgbus gbus 0 {gate}

* Two units with their switches on, into the full-scale output voltage
xunit1 vdda 0 gbus 0 out1 khaviq_unit
xunit2 vdda 0 gbus 0 out2 khaviq_unit
vout1 out1 0 {vout}
vout2 out2 0 {vout}

.control
set wr_vecnames
op
let vsupply = v(vdda)
wrdata op.txt all

* Difference of the pair, as one unit's sigma
let first = i(vout1)
let second = i(vout2)
let mismatch = 100*(first - second)/((first + second)/2)/sqrt(2)
let unit = (first + second)/2*1e9
echo "unit_na = $&unit"
echo "unit_mismatch_pct = $&mismatch"
.endc
.end
