Khaviq supply rejection at codes 255 and 128
.include ../spice/khaviq_core.spice
.param vdd=1.8

* Supply, reference and driver load
.include khaviq_fixture.spice

* Core, loop closed
* Code 255 is the worst for the units' own path: every unit conducts, so the gain from gbus to iout
* and the drain capacitance that passes vdda into iout are both largest. Code 128 is the worst for
* gbus: bit 7 alone conducts while the cancelling capacitors of bits 0 to 6 sit at vssa, which gives
* gbus its largest capacitance away from vdda.
xcore vdda 0 iref iout en sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 khaviq_core
ren vdda en 1k
rsw7 vdda sw7 1k

* Bits 0 to 6 tied to vdda at code 255, and to ground once the gain of elow is set to 0
elow low 0 vdda 0 1
rsw0 low sw0 1k
rsw1 low sw1 1k
rsw2 low sw2 1k
rsw3 low sw3 1k
rsw4 low sw4 1k
rsw5 low sw5 1k
rsw6 low sw6 1k

* Test current into gbus, for the gain from gbus to iout
* ngspice names the core's inner nodes by their instance path, so a top-level source reaches gbus directly.
igbus 0 xcore.xloop.gbus dc 0 ac 0

.nodeset v(xcore.xloop.gbus)=0.8 v(xcore.rep)=0.8

.control
set wr_vecnames

foreach code 255 128
  if $code = 128
    alter elow gain = 0
  end

  * Operating point for the rail check
  op
  let vsupply = v(vdda)
  if $code = 255
    wrdata op.txt all
  else
    wrdata op_128.txt all
  end
  let iout_ua = i(viout)*1e6
  echo "iout_{$code}_ua = $&iout_ua"

  * Ripple on vdda
  alter @vdda[acmag] = 1
  alter @igbus[acmag] = 0
  ac dec 40 10k 100meg
  let iout_re = real(i(viout))
  let iout_im = imag(i(viout))
  let gbus_re = real(v(xcore.xloop.gbus))
  let gbus_im = imag(v(xcore.xloop.gbus))
  let vdda_re = real(v(vdda))
  let vdda_im = imag(v(vdda))
  wrdata supply_{$code}.txt iout_re iout_im gbus_re gbus_im vdda_re vdda_im

  * Current into gbus with vdda quiet
  alter @vdda[acmag] = 0
  alter @igbus[acmag] = 1n
  ac dec 40 10k 100meg
  let iout_re = real(i(viout))
  let iout_im = imag(i(viout))
  let gbus_re = real(v(xcore.xloop.gbus))
  let gbus_im = imag(v(xcore.xloop.gbus))
  wrdata inject_{$code}.txt iout_re iout_im gbus_re gbus_im
end
.endc
.end
