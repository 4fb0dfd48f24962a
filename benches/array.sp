Khaviq source array alone

* Supply, and the gate bus held 1.0 V below vdda through a resistor
vdda vdda 0 {vdd}
vgate vdda gatesrc 1.0
rgate gatesrc gbus 1meg

* Outputs held at the full-scale output voltage
viout iout 0 0.84
vrep rep 0 0.84

* Switch gates, every bit off
vswb0 swb0 0 {vdd}
vswb1 swb1 0 {vdd}
vswb2 swb2 0 {vdd}
vswb3 swb3 0 {vdd}
vswb4 swb4 0 {vdd}
vswb5 swb5 0 {vdd}
vswb6 swb6 0 {vdd}
vswb7 swb7 0 {vdd}

xarray vdda 0 gbus rep iout swb0 swb1 swb2 swb3 swb4 swb5 swb6 swb7 khaviq_array

.control
set wr_vecnames
let lsb = 0
let worst = 0

* Measure each bit alone against the replica
foreach bit 0 1 2 3 4 5 6 7
  alter vswb$bit dc = 0
  op
  let replica = i(vrep)
  let lsb = replica/8
  let weight = i(viout)/lsb - 2^$bit
  echo "error_lsb_bit$bit = $&weight"
  if abs(weight) > worst
    let worst = abs(weight)
  end
  let off = v(vdda)
  alter vswb$bit dc = $&off
end

* Measure full scale against the replica
foreach bit 0 1 2 3 4 5 6 7
  alter vswb$bit dc = 0
end
op
let vsupply = v(vdda)
let source = v(xarray.xbit0.s)
echo "bit0_source_v = $&source"
wrdata op.txt all
let unit = i(vrep)/8*1e9
let ratio = 100*((i(viout)/i(vrep))/(255/8) - 1)
echo "unit_na = $&unit"
echo "ratio_error_pct = $&ratio"
echo "bit_error_lsb = $&worst"
.endc
.end
