Khaviq bit currents for DNL and INL
.include ../spice/khaviq_core.spice
.param vdd=1.8

* Supply, reference and driver load
.include khaviq_fixture.spice

* Core, loop closed, bits from bench sources
xcore vdda 0 iref iout en sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 khaviq_core
ren vdda en 1k
vsw0 code0 0 0
vsw1 code1 0 0
vsw2 code2 0 0
vsw3 code3 0 0
vsw4 code4 0 0
vsw5 code5 0 0
vsw6 code6 0 0
vsw7 code7 0 0
rsw0 code0 sw0 1k
rsw1 code1 sw1 1k
rsw2 code2 sw2 1k
rsw3 code3 sw3 1k
rsw4 code4 sw4 1k
rsw5 code5 sw5 1k
rsw6 code6 sw6 1k
rsw7 code7 sw7 1k

.nodeset v(xcore.xloop.gbus)=0.8 v(xcore.rep)=0.8

.control
set wr_vecnames

* Code 0
op
let vsupply = v(vdda)
wrdata op.txt all
set high = "$&vsupply"
set zero = "$&i(viout)"
let izero = i(viout)*1e9
echo "izero_na = $&izero"
shell rm -f bits.txt

* Each bit alone
foreach bit 0 1 2 3 4 5 6 7
  alter vsw$bit dc = $high
  op
  let current = i(viout) - $zero
  echo "$bit $&current" >> bits.txt
  alter vsw$bit dc = 0
end
.endc
.end
