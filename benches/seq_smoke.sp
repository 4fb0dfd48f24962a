Khaviq sequencer smoke test

.option noinit

* Timing
* The window from t_wake to t_change holds a wake-up of up to 15 us, and the window from
* t_change to t_stop holds the 20 cycles after a code change that ready waits for.
.param vdd = 1.8
.param tck = 250n
.param t_wake = 1.1u
.param t_change = 17.1u
.param t_stop = 23u
.param t_sleep = 23.6u
.param t_end = 24u

* Drive the supply, clock and power-down
* The clock stops at t_stop, so pd rises with no clock edge.
Vccd vccd 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 0 1n 1n {tck/2 - 1n} {tck} {t_stop/tck})
Vpd pd 0 PWL(0 {vdd} {t_wake} {vdd} {t_wake + 1n} 0 {t_sleep} 0 {t_sleep + 1n} {vdd})

* Drive code 45 until t_change, then its complement 210
.subckt codebit out first=0
V1 out 0 PWL(0 {first*vdd} {t_change} {first*vdd} {t_change + 1n} {(1 - first)*vdd})
.ends
Xc7 c7 codebit first=0
Xc6 c6 codebit first=0
Xc5 c5 codebit first=1
Xc4 c4 codebit first=0
Xc3 c3 codebit first=1
Xc2 c2 codebit first=1
Xc1 c1 codebit first=0
Xc0 c0 codebit first=1

* Power-on reset released and flag low from the start
* The wake-up here starts from a fall of pd, which keeps the fixed count whatever the flag does.
Vpor por 0 0
Vflag flag 0 0

* Sequencer with its bridges
* The compiled sequencer is read from ../build/rtl/khaviq_seq_cosim.vvp,
* relative to this deck's folder, where the control section moves before
* the transient. A single bridge threshold keeps the logic inputs out of
* the unknown state, which Icarus would count as a second rising edge.
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=200p t_fall=200p)
.model seq_cosim d_cosim(simulation="ivlng" sim_args=["../build/rtl/khaviq_seq_cosim.vvp"] delay=300p)
Aseq_in [c7 c6 c5 c4 c3 c2 c1 c0 flag por pd clk] [dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dflag dpor dpd dclk] seq_in
Aseq [dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dflag dpor dpd dclk] [dsw7 dsw6 dsw5 dsw4 dsw3 dsw2 dsw1 dsw0 den dready] seq_cosim
Aseq_out [dsw7 dsw6 dsw5 dsw4 dsw3 dsw2 dsw1 dsw0 den dready] [sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0 en ready] seq_out

* Sum the switch enables as a code, and every output
Bcode swcode 0 V = (v(sw0) + 2*v(sw1) + 4*v(sw2) + 8*v(sw3) + 16*v(sw4) + 32*v(sw5) + 64*v(sw6) + 128*v(sw7)) / {vdd}
Bany any 0 V = v(en) + v(ready) + v(sw0) + v(sw1) + v(sw2) + v(sw3) + v(sw4) + v(sw5) + v(sw6) + v(sw7)

* Transient, started from the control section
.tran 1n {t_end}

* Wake-up times from the fall of pd
.meas tran t_en TRIG v(pd) VAL={vdd/2} FALL=1 TARG v(en) VAL={vdd/2} RISE=1
.meas tran t_release TRIG v(pd) VAL={vdd/2} FALL=1 TARG v(swcode) VAL=0.5 RISE=1
.meas tran t_ready TRIG v(pd) VAL={vdd/2} FALL=1 TARG v(ready) VAL={vdd/2} RISE=1
.meas tran en_delay_us PARAM='t_en*1e6'
.meas tran release_us PARAM='t_release*1e6'
.meas tran ready_us PARAM='t_ready*1e6'

* Codes passed to the switches
.meas tran code_ready FIND v(swcode) WHEN v(ready)={vdd/2} RISE=1
.meas tran code_late FIND v(swcode) AT={t_sleep - 10n}

* Power-down with the clock stopped
.meas tran t_quiet TRIG v(clk) VAL={vdd/2} FALL=LAST TARG v(pd) VAL={vdd/2} RISE=1
.meas tran t_en_off TRIG v(pd) VAL={vdd/2} RISE=1 TARG v(en) VAL={vdd/2} FALL=LAST
.meas tran t_sw_off TRIG v(pd) VAL={vdd/2} RISE=1 TARG v(swcode) VAL=0.5 FALL=LAST
.meas tran t_ready_off TRIG v(pd) VAL={vdd/2} RISE=1 TARG v(ready) VAL={vdd/2} FALL=LAST
.meas tran clk_quiet_us PARAM='t_quiet*1e6'
.meas tran en_off_ns PARAM='t_en_off*1e9'
.meas tran sw_off_ns PARAM='t_sw_off*1e9'
.meas tran ready_off_ns PARAM='t_ready_off*1e9'
.meas tran off_level_v MAX v(any) FROM={t_sleep + 10n} TO={t_end}

* Batch mode would run .tran a second time after the control section, and
* a second analysis in one session hangs d_cosim, because Icarus can't
* restart. The quit commands prevent it.
.control
set num_threads=1
cd $inputdir
run

* Fail when ready never rose
* A missing or unreadable vvp leaves every output low with only a warning.
if vecmax(v(ready)) < 0.5 * vecmax(v(vccd))
  echo Error: the sequencer never raised ready
  quit 1
end
quit 0
.endc

.end
