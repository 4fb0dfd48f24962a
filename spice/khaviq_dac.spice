* Khaviq DAC macro
.include khaviq_core.spice

* Sequencer, its output cells, the level shifters and the power-on reset
.subckt khaviq_control vdda vssa vccd vssd ref rep clk pd code0 code1 code2 code3 code4 code5 code6 code7 ready en sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7

* Sequencer, simulated in Icarus through d_cosim
* One threshold at half the supply keeps the inputs out of the unknown state, which Icarus would take as a clock edge.
.model khaviq_seq_in adc_bridge(in_low={vccd/2} in_high={vccd/2} rise_delay=10p fall_delay=10p)
.model khaviq_seq_out dac_bridge(out_low=0 out_high={vccd} out_undef={vccd/2} input_load=1f t_rise=200p t_fall=200p)
.model khaviq_seq_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/khaviq_seq_cosim.vvp"] delay=300p)
aseq_in [code7 code6 code5 code4 code3 code2 code1 code0 flag pd clk] [dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dflag dpd dclk] khaviq_seq_in
* por is read at 0.3 V, below the 0.63 V at which the shifters start to pass their inputs, so the
* sequencer is held before anything it drives can reach the core while vccd ramps.
.model khaviq_por_in adc_bridge(in_low=0.3 in_high=0.3 rise_delay=10p fall_delay=10p)
aseq_por [por] [dpor] khaviq_por_in
aseq [dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dflag dpor dpd dclk] [dsw7 dsw6 dsw5 dsw4 dsw3 dsw2 dsw1 dsw0 den dready] khaviq_seq_logic
aseq_out [dsw7 dsw6 dsw5 dsw4 dsw3 dsw2 dsw1 dsw0 den dready] [seqsw7 seqsw6 seqsw5 seqsw4 seqsw3 seqsw2 seqsw1 seqsw0 seqen seqready] khaviq_seq_out

* Output cells of the sequencer
xbuf_en seqen vssd vssd vccd vccd bufen sky130_fd_sc_hd__buf_1
xbuf_ready seqready vssd vssd vccd vccd ready sky130_fd_sc_hd__buf_1
xbuf_sw0 seqsw0 vssd vssd vccd vccd bufsw0 sky130_fd_sc_hd__buf_1
xbuf_sw1 seqsw1 vssd vssd vccd vccd bufsw1 sky130_fd_sc_hd__buf_1
xbuf_sw2 seqsw2 vssd vssd vccd vccd bufsw2 sky130_fd_sc_hd__buf_1
xbuf_sw3 seqsw3 vssd vssd vccd vccd bufsw3 sky130_fd_sc_hd__buf_1
xbuf_sw4 seqsw4 vssd vssd vccd vccd bufsw4 sky130_fd_sc_hd__buf_1
xbuf_sw5 seqsw5 vssd vssd vccd vccd bufsw5 sky130_fd_sc_hd__buf_1
xbuf_sw6 seqsw6 vssd vssd vccd vccd bufsw6 sky130_fd_sc_hd__buf_1
xbuf_sw7 seqsw7 vssd vssd vccd vccd bufsw7 sky130_fd_sc_hd__buf_1

* Level shifters to vdda, low while vccd is absent
xshift vdda vssa vccd vssd bufsw0 bufsw1 bufsw2 bufsw3 bufsw4 bufsw5 bufsw6 bufsw7 bufen sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 en khaviq_levelshift

* Power-on reset and regulation flag, beside the sequencer
xpor vdda vssa vccd vssd en ref rep por flag khaviq_por

.ends khaviq_control

.subckt khaviq_dac vdda vssa vccd vssd iref iout clk pd code0 code1 code2 code3 code4 code5 code6 code7 ready
xcontrol vdda vssa vccd vssd iref rep clk pd code0 code1 code2 code3 code4 code5 code6 code7 ready en sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 khaviq_control

* Analog core, with the replica's drain joined to the OTA's in+ here
xcore vdda vssa iref iout en sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 rep rep khaviq_core_open

* Start the solver from power-down
* Without this hint the first operating point at ff_hot settled on a false state
* with the OTA's mirror source far below ground.
.nodeset v(xcore.gbus)={vdd}
.ends khaviq_dac
