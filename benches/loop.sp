Khaviq bias loop gain at codes 0 and 255
.include ../spice/khaviq_core.spice
.param vdd=1.8

* Supply, reference and driver load
.include khaviq_fixture.spice

* Core with the loop broken at the OTA's in+ gate
xcore vdda 0 iref iout en sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 rep sense khaviq_core_open
ren vdda en 1k
vsw code 0 0
rsw0 code sw0 1k
rsw1 code sw1 1k
rsw2 code sw2 1k
rsw3 code sw3 1k
rsw4 code sw4 1k
rsw5 code sw5 1k
rsw6 code sw6 1k
rsw7 code sw7 1k

* Break: DC closed through the inductor, AC driven through the capacitor
lbreak rep sense 1g
cbreak sense inject 1
vinject inject 0 dc 0 ac 1

* Gate load of the OTA's in+ copied onto rep, set from the operating point
cgate rep 0 0.1p

.nodeset v(xcore.gbus)=0.8 v(rep)=0.8

.control
set wr_vecnames

foreach code 0 255
  if $code = 255
    alter vsw dc = $high
  end

  * Operating point and gate load
  op
  let vsupply = v(vdda)
  if $code = 0
    wrdata op.txt all
    set high = "$&vsupply"
  end
  let cgg = @m.xcore.xota.xxm1.msky130_fd_pr__nfet_01v8_lvt[cgg]
  alter cgate = $&cgg
  let cggff = cgg*1e15
  echo "cgate_ff = $&cggff"

  * Loop gain
  ac dec 40 1k 1g
  let loopgain = -v(rep)/v(sense)
  let phase = 180/pi*cph(loopgain)
  meas ac crossover when vdb(loopgain)=0 fall=1
  meas ac phase_at_crossover find phase at=crossover
  meas ac dc_gain_db find vdb(loopgain) at=1k
  let pm = 180 + phase_at_crossover
  let fc = crossover/1e3
  echo "pm_deg = $&pm"
  echo "crossover_khz = $&fc"
  echo "loop_gain_db = $&dc_gain_db"

  * Write the Bode data for the datasheet
  let gain_db = db(loopgain)
  wrdata bode_{$code}.txt gain_db phase
end
.endc
.end
