Khaviq model block: capacitance on gbus and on iout of the array, the drivers and the pull-up
.param vdd=1.8

* Array at its rep and iout operating points, drivers with their inputs held, pull-up off
xarray vdda 0 gbus rep iout swb0 swb1 swb2 swb3 swb4 swb5 swb6 swb7 khaviq_array
xdriver vdda 0 sw sw sw sw sw sw sw sw swb0 swb1 swb2 swb3 swb4 swb5 swb6 swb7 gbus khaviq_driver
xpullup vdda gbus vdda khaviq_pdswitch
vdda vdda 0 {vdd}
vgbus gbus 0 0.8 ac 1
vrep rep 0 @VREP@
viout iout 0 @VIOUT@
vsw sw 0 0

* A driver input at vdda turns its units on
.control
set wr_vecnames
echo "gbus_v switch_on_f switch_off_f" > gbus_cap.txt
foreach level @GBUS_LEVELS@
  alter vgbus dc = $level
  alter vsw dc = @VDD@
  ac lin 1 10k 10k
  let con = abs(imag(i(vgbus)))/(2*pi*10e3)
  set onvalue = "$&con"
  alter vsw dc = 0
  ac lin 1 10k 10k
  let coff = abs(imag(i(vgbus)))/(2*pi*10e3)
  echo "$level $onvalue $&coff" >> gbus_cap.txt
end

* Capacitance on iout with every switch off and gbus at the model's solution
alter vgbus dc = @GBUS@
alter vsw dc = 0
alter @vgbus[acmag] = 0
alter @viout[acmag] = 1
echo "iout_v output_f" > output_cap.txt
foreach level @IOUT_LEVELS@
  alter viout dc = $level
  ac lin 1 10k 10k
  let cout = abs(imag(i(viout)))/(2*pi*10e3)
  echo "$level $&cout" >> output_cap.txt
end
.endc
.end
