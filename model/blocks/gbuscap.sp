Khaviq model block: capacitance on gbus of the array and the pull-up
.param vdd=1.8

* Array at its rep and iout operating points, pull-up off
xarray vdda 0 gbus rep iout swb swb swb swb swb swb swb swb khaviq_array
xpullup vdda gbus vdda khaviq_pdswitch
vdda vdda 0 {vdd}
vgbus gbus 0 0.8 ac 1
vrep rep 0 @VREP@
viout iout 0 @VIOUT@
vswb swb 0 0

.control
set wr_vecnames
echo "gbus_v switch_on_f switch_off_f" > gbus_cap.txt
foreach level @GBUS_LEVELS@
  alter vgbus dc = $level
  alter vswb dc = 0
  ac lin 1 10k 10k
  let con = abs(imag(i(vgbus)))/(2*pi*10e3)
  set onvalue = "$&con"
  alter vswb dc = @VDD@
  ac lin 1 10k 10k
  let coff = abs(imag(i(vgbus)))/(2*pi*10e3)
  echo "$level $onvalue $&coff" >> gbus_cap.txt
end
.endc
.end
