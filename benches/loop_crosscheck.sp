Khaviq bias loop gain by double injection at the OTA's in+ gate
.include ../spice/khaviq_core.spice
.param vdd=1.8

* Supply, reference and driver load
.include khaviq_fixture.spice

* Core with the loop opened at the OTA's in+ gate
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

* Series voltage and shunt current injection at the break
vinject sense rep dc 0 ac 1
iinject 0 sense dc 0 ac 0

.nodeset v(xcore.gbus)=0.8 v(rep)=0.8

.control
set wr_vecnames

* Code 0
op
let vsupply = v(vdda)
wrdata op.txt all
set high = "$&vsupply"
  * Voltage injection
  alter vinject ac = 1
  alter iinject ac = 0
  ac dec 40 1k 1g
  let voltage_ratio = -v(rep)/v(sense)

  * Current injection
  alter vinject ac = 0
  alter iinject ac = 1
  ac dec 40 1k 1g
  let current_ratio = i(vinject)/(1 - i(vinject))

  * Middlebrook's combination
  let loopgain = (ac1.voltage_ratio*current_ratio - 1)/(ac1.voltage_ratio + current_ratio + 2)
  let phase = 180/pi*cph(loopgain)
  meas ac crossover when vdb(loopgain)=0 fall=1
  meas ac phase_at_crossover find phase at=crossover
  let pm = 180 + phase_at_crossover
  let fc = crossover/1e3
  echo "pm_double_deg = $&pm"
  echo "crossover_double_khz = $&fc"

* Code 255, with the plots of code 0 named ac1 and ac2
alter vsw dc = $high
op
  * Voltage injection
  alter vinject ac = 1
  alter iinject ac = 0
  ac dec 40 1k 1g
  let voltage_ratio = -v(rep)/v(sense)

  * Current injection
  alter vinject ac = 0
  alter iinject ac = 1
  ac dec 40 1k 1g
  let current_ratio = i(vinject)/(1 - i(vinject))

  * Middlebrook's combination
  let loopgain = (ac3.voltage_ratio*current_ratio - 1)/(ac3.voltage_ratio + current_ratio + 2)
  let phase = 180/pi*cph(loopgain)
  meas ac crossover when vdb(loopgain)=0 fall=1
  meas ac phase_at_crossover find phase at=crossover
  let pm = 180 + phase_at_crossover
  let fc = crossover/1e3
  echo "pm_double_deg = $&pm"
  echo "crossover_double_khz = $&fc"
.endc
.end
