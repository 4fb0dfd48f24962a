Design review
=============

The plan was reviewed against the specification before any circuit was drawn. Each finding below gives the failing case, its severity, the fix taken and the test or run that covers it. Unless a row names another run, figures come from ``signoff sim signoff/khaviq.toml BENCH --corner CORNER --samples 0`` with the source array simulated from its extracted layout and every other block from its schematic (leaf cells from xschem, levels above in SPICE). Rows marked *open* stay on the pending list, ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At ss_cold, gbus sat below the OTA's output floor with Ms at W/L = 1/8, so the loop saturated and the units starved.
     - critical
     - Ms at W/L = 16/1 in weak inversion, I·R = 0.1 V, pair at W/L = 24/4, tail at low overdrive from its own bias diode.
     - ``fullscale`` prints each margin and ``headroom_mv`` at every corner, held to 100 mV by the row ``headroom``. Smallest margin: 141 mV (Ms, ss_cold). At the crossings (`Crossings`_) the smallest is 103 mV (Msw at ss, 85 °C, 1.62 V, with Msw at 0.42/7.5 µm after G5).
   * - R2
     - At release the off units return their extra gate charge, gbus dips and iout overshoots, and ready rose before iout was within 1 LSB.
     - major
     - HOLD = 40 and SETTLE = 19 clock cycles, set from ss_cold with 25% margin or more. The switch drivers turn every switch on and off through the same RC edge.
     - ``dac`` prints ``gbus_dip_mv``, ``release_peak_pct``, ``settle_after_release_us``, ``ready_error_lsb`` and ``peak_ratio``. The row ``ready_settled`` fails any corner where iout leaves 1 LSB of its final value after ready. The HOLD sweep at ss_cold is in `HOLD sweep`_. Since the gate-bus repair (B1) the release peaks at 1.33 times full scale (ff_hot) and gbus dips by 12.5 mV at most.
   * - R3
     - A break at gbus removes the gbus capacitance from the OTA output, so the margin would describe another loop.
     - major
     - ``loop`` breaks between rep and the OTA's in+ gate, with that gate's capacitance (from the operating point) copied onto rep.
     - ``loop`` at every corner. The cross-check against double injection at tt is in `Loop cross-check`_, and the iref step in `Reference step`_.
   * - R4
     - Crossover and poles budgeted with two thirds of C_ox·W·L per unit and the wrong gm/I.
     - major
     - Crossover measured at codes 0 and 255 with the driver load.
     - ``loop`` prints ``crossover_khz`` and ``pm_deg`` at both codes. Code 0 crosses over at 163 kHz at ss_cold, below the 250 kHz budget (*open* as ``crossover_budget``, see the note on the full-scale spread). Phase margin is at least 64.4° (ff_hot, code 255), and 62.7° at the crossings.
   * - R5
     - gm·R ≥ 1 gives σ(I)/I of 2 to 3%.
     - major
     - Unit sized from the full matching expression: 16 µm² of gate, I·R = 0.1 V.
     - ``unitmatch``, 30 samples at tt (stretch row ``unit_sigma``). ``linearity`` on the worst of 30 samples (rows ``dnl`` and ``inl``). Figures in the README.
   * - R6
     - Measuring each bit alone puts the lower bits at a lower V(iout), which adds systematic DNL.
     - major
     - Msw works as a cascode, now at W/L = 0.42/7.5 µm (G5) with 169 mV or more of V_DS above saturation at every corner.
     - ``unitsweep`` (one unit, gate at the corner's gbus from ``fullscale``, V(iout) from 0.35 to 0.9 V, run once with ``--at gate=0.80832``, ``0.49939`` and ``1.13986`` at tt, ss_cold and ff_hot): the unit current changes by 30, 34 and 37 ppm, which puts less than 0.005 LSB of systematic DNL at the 127 to 128 step. Nominal ``linearity``: DNL 0.0033, 0.0027 and 0.0050 LSB. The sweep ran with Msw at 0.42/3.36 µm and was not repeated with 0.42/7.5 µm, whose longer channel raises the cascode's output resistance.
   * - R7
     - ngspice ignores the temperature coefficient of res_xhigh_po.
     - major
     - Margins must hold with R scaled by 1.12 at −20 °C and 0.87 at 85 °C.
     - ``make crossings`` runs the block benches on netlist copies whose res_xhigh_po lengths carry the factor (`Crossings`_).
   * - R8
     - A bench that draws iref from vdda counts it in ipd and iq.
     - major
     - iref comes from its own bench source with 100 MΩ in parallel, and stays on in power-down.
     - ``powerdown``: iref stepped from 1 µA to 0 moves the core's current by 0.021 nA at ff_hot (row ``ipd_iref``, under 1 nA).
   * - R9
     - The pull-up was driven through an inverter, so it conducted while the loop ran.
     - minor
     - The pull-up's gate is en itself, so it conducts only while en is low.
     - ``powerdown``: gbus is within 0.5 µV of vdda with en low (row ``pd_gbus``), and the pull-up leaks 15 fA at ff_hot with en high (row ``pullup_leak``).
   * - R10
     - IR drop in the vdda strap is absent from capacitance-only extraction.
     - minor
     - At most 10 Ω from the pin to any unit, from drawn widths.
     - ``geometry`` in ``signoff/khaviq_array.toml``: 5.89 Ω from the vdda pin to the farthest unit at the PDK's high-end sheet and cut resistances (row ``strap``). At 37 µA that is at most 0.22 mV, which moves a unit by under 0.07%. No simulation with the metal resistance was run.
   * - R11
     - The crossing list had ff cold at 1.62 V in place of ff hot at 1.62 V.
     - minor
     - The crossings are tt at 1.62 V, ff at 85 °C and 1.62 V, ss at 85 °C, ff at −20 °C and 1.62 V, and each corner with high and low resistance, all with the resistor factor.
     - ``make crossings``, recorded in `Crossings`_.
   * - C1
     - ready rises before iout has settled, and a first-crossing wake-up figure stops on the overshoot.
     - major
     - ``wakeup_us`` is the last entry of iout into its final ±1 LSB band. The row ``ready_settled`` holds iout within 1 LSB from ready on.
     - ``dac`` at every corner. Unit tests in ``tests/test_figures.py`` use an overshooting waveform where the first crossing gives the wrong answer.
   * - C2
     - In power-down with iref flowing, the OTA bias branch that copies Dref keeps drawing from vdda.
     - major
     - en also opens the bias branch (xmb0 in series with the copy of Dref), and ipd is measured with 1 µA of iref flowing.
     - ``dac``: ipd = 1.89 nA at ff_hot with iref on. ``powerdown`` prints the core's own power-down current.

Loop cross-check
----------------

The ``loop`` bench breaks the loop with an inductor and a capacitor at the OTA's in+ gate and copies that gate's capacitance onto rep. ``benches/loop_crosscheck.sp`` measures the same loop by Middlebrook's double injection at the same point, which needs no copy of the load. Both were run once at tt on the final circuit with the extracted array (``signoff sim signoff/khaviq.toml loop_crosscheck loop --corner tt --samples 0``):

.. list-table::
   :header-rows: 1

   * - Code
     - Method
     - Crossover (kHz)
     - Phase margin (deg)
   * - 0
     - L-C break, gate load copied
     - 190.9
     - 81.0
   * - 0
     - Double injection
     - 191.4
     - 82.2
   * - 255
     - L-C break, gate load copied
     - 390.6
     - 65.7
   * - 255
     - Double injection
     - 394.5
     - 67.9

The two methods agree within 2.2 degrees, inside the 3 degrees that the review asks. The L-C break reads the lower margin, so the ``pm`` row errs on the safe side.

Review of the second-stage changes
----------------------------------

The changed plan (level shifters from vccd to vdda, the sequencer's supply as a corner parameter, the drawn array, and for the next stage the ready mode and the model) was reviewed before design, and the level shifters were reviewed once more in the form proposed for design, with one channel simulated at the PDK's corners. Findings S2 and S4 belong to the ready mode and the model, which came with the third stage and got a review of their own (`Review of the ready mode and the model`_).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - vccd at 0 V with vdda up and pd high: a cross-coupled shifter with both pull-downs off can settle high and turn the loop and switches on in power-down.
     - major
     - A detector on vdda (pfet_01v8_hvt 0.42/1 over an nfet, input vccd) drives a pull-down on each channel's cleared node, so every output falls to the power-down state while vccd is absent.
     - ``vccdoff`` holds the macro with pd high, starts every latch in the wrong state with vccd at 0 V, then ramps vccd. Rows ``vccdoff_en``, ``vccdoff_switch``, ``vccdoff_gate``, ``vccdoff_iout``, ``vccdoff_ipd`` and ``vccdoff_clear`` at every corner.
   * - S2
     - The ready mode on code changes is checked by nothing that can fail.
     - major
     - ready is high only when the wake-up count has ended and STEP = 20 cycles have passed since the switches last took a new code. The model carries the release and step kicks from block runs.
     - ``dac`` holds each code 7 µs and prints ``ready_rises``, ``ready_cycles_N`` and ``ready_fall_ns``, and fails when a rise is missing. Rows ``ready_settled`` and ``ready_fall``. The logic bench (``logic``) changes the code in each cycle of SETTLE, writes the same code and changes it every cycle. See M1 to M3 and M7.
   * - S3
     - A replica unit moved off the common centroid keeps DRC, LVS and the capacitance-only extraction unchanged.
     - major
     - ``layout/array_geometry.py`` reads the built GDS, names each unit by the nets its switch gate and output reach, and prints each group's centroid offset and the weight errors under a linear gradient.
     - Rows ``bit_centroid``, ``replica_centroid``, ``gradient_bit_weight`` and ``gradient_ratio`` in ``signoff/khaviq_array.toml``. The planted fault ``tests/faults/replica_off_centre.patch`` moves one replica unit by one column and is caught by ``replica_centroid`` (2.15 µm) while LVS still matches.
   * - S4
     - The model's agreement cannot fail if it takes its unit current from the core it is compared with.
     - major
     - The model solves the loop itself from separate block runs (replica alone from the array netlist and one unit alone over gbus, the unit over V(iout), the OTA's offset open loop, the diodes alone, the driver's diode alone).
     - Row ``model`` at every corner. ``tests/test_model.py`` scales the replica's current by 7/8, as a replica of seven units, and shows the agreement failing (+14%). See M4 and M5.
   * - S5
     - Minimum-length shifter PMOS leak 33 to 130 nA at ff_hot.
     - minor
     - Every vdda-side pfet that is off in power-down is pfet_01v8_hvt 0.42/1.
     - ``vccdoff`` prints the shifters' own power-down current (row ``levelshift_ipd``, at most 10 nA): 0.61 nA at ff_hot.
   * - L1
     - The vccd-absent pull-down on the node that feeds the output inverter drives en and every sw high while vccd is absent.
     - critical
     - The pull-down sits beside the pull-down driven by the complement, on the node named ``cleared``, which is low in power-down.
     - ``vccdoff`` at every corner, from a wrong-state start.
   * - L2
     - Minimum-length output pfets of the shifters leak 34 nA (nine channels) at ff_hot.
     - major
     - The output pfets are pfet_01v8_hvt 0.42/1.
     - Row ``levelshift_ipd``.
   * - L3
     - An unsized detector pfet at minimum length conducts 28 nA with V_SG = 0.36 V at ff_hot.
     - major
     - The detector pfet is pfet_01v8_hvt 0.42/1.
     - Row ``levelshift_ipd`` at ff_hot, where vccd is 1.62 V and vdda 1.98 V.
   * - L4
     - At ss_cold the drivers see vdda (1.62 V) in place of vccd (1.98 V) at their inputs, so their edges and the recovery after release change.
     - minor
     - SETTLE was derived again from the dac bench with the shifters in place, and raised from 17 to 19 cycles.
     - ``dac`` at every corner (row ``ready_settled``) and `HOLD sweep`_.

Review of the ready mode and the model
--------------------------------------

The ready mode and the model were reviewed in the form proposed for design, against the specification and the plan, by working the sequencer's cycles and the model's equations by hand and by one ``dac`` run at ss_cold with a longer hold and the codes 255, 128, 127, 0, 255, 63, 192 and 0. Unless a row names another run, the figures below come from ``signoff sim signoff/khaviq.toml BENCH --corner CORNER --samples 0`` on the final circuit with the array extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - STEP = 17 rested on 3.39 µs for 127 to 128 at ss_cold, taken against a settled value from a window that was still moving. Against the tail's end, 127 to 128 settles in 3.89 µs and 63 to 192 in 3.55 µs, so 17 cycles left 10 to 20% of margin.
     - major
     - STEP = 20 cycles (5.0 µs). ``dac`` holds each code 7 µs and takes the settled value from its last microsecond, 2 µs after ready rises.
     - ``dac`` at ss_cold: 127 to 128 settles in 3.85 µs and 63 to 192 in 3.58 µs, inside STEP with 30% margin. The project row ``step_settle`` (3.5 µs) was *open* at 3.85 µs, with three attempts in the note on code-step settling, and is met since the gate-bus repair (B2).
   * - M2
     - ready_error_lsb compared iout with a mean that began 0.2 µs after ready, so a STEP of 15 read 0.96 LSB on a tail 1.21 LSB away.
     - major
     - The settled value comes from the window 6 to 7 µs after each change.
     - ``tests/test_figures.py``: a ready 0.3 µs after a change whose ramp takes 0.5 µs reads more than 1 LSB.
   * - M3
     - The model moved gbus by a code change's net charge at one instant, so 127 to 128 settled at once in the model while bits 0 to 6 turn off well before bit 7 turns on in the transistors.
     - major
     - Each bit's turn-on and turn-off current and its gate charge on gbus are taken over time from a block run of the drivers and the extracted array with gbus held at the model's own solution. The loop settled with its slowest pole at the crossover, 1/fc interpolated between codes 0 and 255, and the damping of the phase margin, and since the gate-bus repair as a two-pole loop with the crossover and phase margin, with V(iout) as a state on the output node's capacitance (note on the model's steps on the stiff gate bus). The logic bench checks iout with the tt and ss_cold parameter sets.
     - ``model/khaviq_model_tb.sv`` (``+mode=dac``) runs the model through the ``dac`` sequence and ``benches/khaviq_figures.py`` reads its waveform. At ss_cold 127 to 128 settles in 4.24 µs in the model and 3.85 µs on transistors, 63 to 192 in 3.63 and 3.58 µs, 0 to 127 in 4.31 and 3.61 µs. The wake-up is 13.85 µs in the model and 13.34 µs on transistors. 128 to 63 settles in 2.14 µs in the model against 0.99 µs, because the model's bits cancel their charges less well. The logic bench, told STEP = 12 on a copy of the sequencer with STEP = 12, failed 18 iout checks with the ss_cold parameters. These figures are from before the gate-bus repair, and the model's settling is held again in T5 below. On the repaired circuit every step settles within 3 µs at ss_cold, so STEP = 12 no longer fails and stays in ``tests/test_logic.py`` as a listed miss, and STEP = 8 fails 4 iout checks (1.81 LSB).
   * - M4
     - A replica of seven units planted in the layout fails LVS and the array's own rows first, so the model's figure never catches it.
     - major
     - The planted circuit fault is a decimal slip in the OTA's output-side mirror resistor (``tests/faults/ota_mirror_resistor.patch``), which only the schematic and the model's OTA run carry. The seven-unit replica stays as a unit test.
     - Row ``model_fs_error`` (the model's own full-scale error within ±3%), on the short bench ``modelfs`` since B5, catches the fault. ``tests/test_model.py`` runs the seven-unit replica.
   * - M5
     - The bench source's 100 MΩ takes 0.8% of iref, so a model fed 1 µA starts 0.8% above the core.
     - major
     - The model is fed the current that reaches the core past the source, read from the same corner's core run.
     - ``tests/test_model.py``: fed 1 µA in place of the 0.992 µA that reaches the core, the model's full scale rises by the same ratio. Agreement is 0.0063 to 0.0095% at the three corners on the repaired circuit (row ``model``).
   * - M6
     - With 255 only at wake-up, the code figure found no settled 255 and every dac figure went unmeasured.
     - minor
     - Code 255 is taken from the wake-up interval when no later 255 follows.
     - ``tests/test_figures.py``, a sequence with 255 only at wake-up.
   * - M7
     - A ready that falls one to four cycles late passed, because nothing looked between a change and the fall.
     - minor
     - ``ready_error_lsb`` holds iout against the code in force wherever ready is high, and ``ready_fall_ns`` prints the largest delay from a switch change to the fall of ready.
     - Row ``ready_fall`` (50 ns). ``tests/test_figures.py``: ready falling 500 ns late reads more than 1 LSB and 500 ns.
   * - M8
     - A single pass of the static solution would read the OTA's offset at a guessed gbus.
     - minor
     - The model finds gbus by bisection on the replica's excess current, reading the offset at each trial gbus, so no start value enters.
     - ``tests/test_model.py``: a synthetic parameter set with a 1 mV offset gives the known full scale within 0.01%.
   * - M9
     - A quiet counter left out of the pd reset would make ready unknown only after the wake-up count, which a short reset test never reaches.
     - minor
     - quiet leaves pd at STEP. The reset test runs through SETTLE and STEP with code 0 at release and one change after.
     - Row ``logic_reset``, and a unit test on a copy with quiet outside the reset.

Repairs of the first stage
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - Switches turned off through minimum-length pull-ups, so their channel charge drove iout to 3.4 to 8.6 times full scale for nanoseconds, and iout reversed to −2 to −6 µA.
     - major
     - Msw at 0.42/3.36 (a sixth of the channel charge at the same W/L), and every switch gate driven through 50 µm of res_xhigh_po both ways, with pads that give every bit bit 7's load of gates and wiring.
     - ``dac`` prints ``peak_ratio`` and ``iout_lowest_ua`` over the wake-up and every step (rows ``peak_ratio``, at most 1.6, and ``iout_lowest``, at least −1 µA). The steps then peaked below 1.6 times full scale and the release at 1.9 to 2.0 times. Since the gate-bus repair (B1) Msw is 0.42/7.5 µm, the resistors are 11 µm with charge cancelling on gbus, and every step and the release peak at 1.33 or less (note on the turn-on overshoot).
   * - T2
     - Code steps took up to 3.9 µs to settle, and the code figure averaged over their tail.
     - major
     - The same edge for every bit both ways, so a step trades units at the same time.
     - ``dac`` prints each step's settling time and the worst (row ``step_settle``, at most 3.5 µs). The row was set from the 4.5 µs hold of that stage less its averaging window. With the 7 µs hold of the ready mode the worst read 3.85 µs. Since the gate-bus repair the slowest step of the dac bench settles in 2.33 µs (64 to 191, ss_cold).
   * - T3
     - Full-scale error σ = 1.85% over 30 samples, so mean ± 3σ spans ±5.5%.
     - major
     - OTA pair 24/4, mirror 96/0.75 over 2.85 × 68.66 µm of res_xhigh_po, Dr and Dref 2.5/20.
     - Row ``fs_3sigma`` (30 samples at tt, mean ± 3σ within ±3%). The attempts are in the note on the full-scale spread.
   * - T4
     - With vccd at 1.62 V and vdda at 1.98 V, bit 7's switch gate sat at 0.79 V and the full-scale error reached −2.8%.
     - major
     - khaviq_levelshift between the sequencer's buffers and the core. The corners carry vccd at the other end of its range, and every bench with vccd feeds it from ``{vccd}``.
     - Every row at ff_hot, where vccd is 1.62 V and vdda 1.98 V.
   * - T5
     - Trapezoidal integration may ring on iout after units switch off.
     - minor
     - The switching benches (``dac``, ``codestep``, ``irefstep``) integrate with gear.
     - `Integration method`_.
   * - T6
     - pd fell exactly on a rising clock edge, so the synchroniser's first edge was a race.
     - minor
     - pd now falls a quarter period after a rising edge.
     - `Release phase of pd`_.
   * - T7
     - The unit sweep over V(iout), the HOLD sweep and the iref step were not run.
     - minor
     - Run once each.
     - R6 above, `HOLD sweep`_ and `Reference step`_.

Review of the gate bus
----------------------

A review of the landed waveforms, with stimulus that the benches of that stage did not use, found that the remaining weaknesses came from gbus (findings B1 to B6). The plan's review of the later stages adds T3 and T5, and the repair, in the form proposed for design, was reviewed once more against the specification and the plan with single-device runs and a step bench on the schematic array (findings G1 to G5). Unless a row names another run, figures come from the final circuit with the redrawn array extracted, at tt, ss_cold and ff_hot in that order.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - A step that turns most units on after ready (0 to 255) lifted iout to 1.9, 1.7 and 2.05 times full scale, because the units pull gbus down through their gate-drain capacitance and the OTA's 3.3 µA tail restores about 10 pF. The dac bench's step list held no such step.
     - major
     - 10 pF of lvt MOS capacitor from gbus to vdda in the array, the OTA's tail and mirror scaled by 1.8, and a capacitor of 2^k × 5.4 fF from each bit's own inverter into gbus that returns the charge the bit's units take (note on the turn-on overshoot).
     - ``dac`` steps 255, then 0, 255, 127, 128, 127, 64 and 191: the most units off and on after ready, the major carry both ways and a step across several bits. Rows ``peak_ratio`` and ``step_peak``: 1.21, 1.15 and 1.33 times full scale, every step and the release (0 to 255 and the release are the highest).
   * - B2
     - The major carry dipped iout to 28% of its settled value at ss_cold (49 LSB·µs), and 64 to 191 settled in 4.15 µs, so STEP had 20% margin.
     - major
     - gbus held (B1), drivers at 11 µm so that a step settles faster. The carry's gap between turn-off and turn-on remains.
     - Rows ``carry_glitch_up`` and ``carry_glitch_down`` (16 LSB·µs): 21.9, 39.3 and 20.0 LSB·µs up, 18.7, 27.3 and 18.6 LSB·µs down, *open* (note on the carry glitch). Row ``step_settle``: 1.85, 2.33 and 1.57 µs (64 to 191) against 3.5 µs.
   * - B3
     - iout moved by 16 to 52 µA per volt of vdda from 1 to 10 MHz, with gbus 6 to 7% away from vdda on the extracted array.
     - major
     - gbus capacitance to vdda (B1), iout and the switch lines off the vdda straps, and the longer Msw (note on supply rejection).
     - ``psrr`` at codes 255 and 128, row ``psrr`` (8 µA/V from 100 kHz to 4 MHz): 13.2, 12.1 and 14.8 µA/V, between 1 and 2 MHz, and 5.7, 4.5 and 7.7 µA/V at 4 MHz, *open*. The direct term is reported as ``vdda_iout_cap``.
   * - B4
     - ngspice's .noise gives res_xhigh_po no noise, so a noise figure would leave out the resistors.
     - minor
     - The noise bench copies the leaf and array netlists with each res_xhigh_po replaced by a plain resistor of its nominal value and its capacitance (``benches/plain_resistors.py``).
     - ``noise`` at tt, reported rows ``noise_rms_255`` and ``noise_rms_128``: 0.157 LSB (19.7 nA) at code 255 and 0.070 LSB (8.8 nA) at code 128, from 1 kHz to 1 MHz.
   * - B5
     - CI took 29 min 38 s, of which the model's fault reran the whole model bench at three corners.
     - minor
     - The model's full-scale solution is a short bench of its own (``modelfs``), which the model's fault aims at.
     - ``.ci/run`` on a fresh clone took 11 min 48 s on 8 cores, the macro's three faults 73 s of it (README).
   * - B6
     - Msw had 80 mV of V_DS above saturation at the crossing ss, 85 °C, 1.62 V; the dac crossings ran on the schematic array; the README's layout sizes were stale.
     - minor
     - Msw at 0.42/7.5 µm (G5). The crossings run on the extracted array with its resistor lengths scaled. The README takes its sizes from the script's output.
     - `Crossings`_.
   * - T3 (plan)
     - No gbus repair can hold 8 µA/V up to 10 MHz, because a second path from vdda into the bit lines and iout dominates there.
     - major
     - The row holds from 100 kHz to 4 MHz, the bench reports v(gbus)/v(vdda) and the direct term as a capacitance, and the datasheet asks for vdda filtering.
     - ``psrr`` prints ``gbus_apart_*``, ``cdirect_255_4mhz_ff`` and ``cdirect_255_10mhz_ff`` (415 to 510 fF at 10 MHz).
   * - T5 (plan)
     - STEP = 20 cycles had 20% margin over 64 to 191 at ss_cold, and the model's settling ranking was unchecked.
     - minor
     - The model's settling was held against the transistors on the turn-on, turn-off and major-carry steps, and the model's ten slowest pairs ran on transistors at ss_cold and the cold crossings.
     - `Slowest code steps`_: the model is within 20% of the transistors but on 127 to 128 at tt (+24.8%, *open* as ``model_step_agreement``). The slowest step found, 64 to 191, settles in 2.66 µs at the crossing ss, −20 °C, 1.62 V, high R, and STEP = 20 cycles covers it with 88% margin.
   * - G1
     - With a fast cancelling edge and an 11 µm resistor, 255 to 128 and 0 to 255 peaked at 1.62 to 1.67 times full scale at ff_hot on the review's step bench.
     - major
     - The cancelling edge taken from swb through an inverter, so that it follows the switch edge, was tried and peaked at 1.68 at ff_hot on the dac bench. The cancelling inverter stays on the bit's input, and the driver resistor was chosen against the peak.
     - ``dac`` at ff_hot, steps 0 to 255 and 255 to 127 (rows ``peak_ratio``, ``step_peak``).
   * - G2
     - A fast falling switch edge couples the bit 7 gates into iout and takes it to −7.2 µA at ff_hot on 0 to 255.
     - major
     - The resistor keeps the falling edge slow enough (11 µm with Msw at 0.42/7.5 µm).
     - Row ``iout_lowest`` over every step of ``dac``, turn-on steps included: −0.61, −0.46 and −0.85 µA (255 to 0), and −0.97 µA at the crossing ff, 85 °C, 1.98 V, low R.
   * - G3
     - A short driver resistor holds swb at vssa while the n-well ripples, which the review's schematic run put at 22 µA/V at 4 MHz.
     - major
     - On the array before its redraw, 30 and 50 µm resistors read 19.2 and 19.7 µA/V at 4 MHz at tt against 19.4 with 15 µm, so the resistor was not the cause there. On the redrawn array the resistor matters: 11 µm reads about 15% more than 15 µm (14.8 against 12.7 µA/V at ff_hot, worst from 100 kHz to 4 MHz). 11 µm was kept for the carry glitch (B2), and the row stays *open*. gbus's capacitance to vssa fell from 331 to 134 fF in the redraw.
     - ``psrr`` (note on supply rejection).
   * - G4
     - A cancelling buffer with minimum-length pfets leaks up to 95 nA each at ff_hot.
     - major
     - The cancelling inverters are pfet and nfet 0.42/0.5, as in the drivers.
     - Row ``ipd`` at ff_hot: 2.03 nA.
   * - G5
     - Msw at 0.42/5.46 µm leaves 93 mV at the crossing ss, 85 °C, 1.62 V.
     - minor
     - Msw at 0.42/7.5 µm.
     - ``make crossings``: Msw has 103 mV at ss, 85 °C, 1.62 V and 113 mV at ff, 85 °C, 1.62 V.

Slowest code steps
------------------

The model's settling was first held against the ``dac`` bench on the final circuit, at tt and ss_cold, on the steps that turn every unit off and on, the major carry both ways and 64 to 191 (README, Model). Every step agrees within 20% but 127 to 128 at tt, where the model errs long by 24.8% (1.373 against 1.100 µs); at ss_cold, the corner that sets STEP, the largest difference is 15.7%. ``make model-search`` then stepped the model between every pair of codes at tt and ss_cold (``doc/model_records.md``, Code steps). Its slowest steps at ss_cold are 0 to 182 through 0 to 191, all 2.27 µs, and at tt 0 to 179 through 0 to 188, all 1.77 µs.

``make slow-steps`` runs ``benches/slow_steps.sp``, the whole macro with the ten slowest pairs of ss_cold each entered from code 0 and the major carry both ways at the end, at ss_cold and at the cold crossings with the resistor factor (``signoff sim crossings/khaviq_crossings.toml slow_steps`` through ``crossings/run.sh``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Ten pairs, settling to 1 LSB
     - Slowest
     - Largest iout error while ready is high
   * - ss_cold
     - 2.10 to 2.16 µs
     - 0 to 191
     - 0.087 LSB
   * - ss, −20 °C, 1.62 V, high R
     - 2.49 to 2.54 µs
     - 0 to 191
     - 0.083 LSB
   * - ss, −20 °C, 1.62 V, low R
     - 1.90 to 1.93 µs
     - 0 to 191
     - 0.092 LSB
   * - ff, −20 °C, 1.62 V, low R
     - 1.90 to 1.93 µs
     - 0 to 191
     - 0.129 LSB

The transistors settle these pairs 5% faster than the model, but the ``dac`` bench's 64 to 191 is slower on transistors than any of them: 2.33 µs at ss_cold and 2.66 µs at the crossing ss, −20 °C, 1.62 V, high R (`Crossings`_). That is the slowest step found, and STEP = 20 cycles (5.0 µs) covers it with 88% margin, more than the 25% asked (3.33 µs would do), so STEP is unchanged.

Crossings
---------

``make crossings`` (``crossings/run.sh``) extracts the drawn array once and runs the block benches at ten crossings, on copies of the leaf netlists and of the extracted array whose res_xhigh_po lengths are scaled by ``rtc`` (1.12 at −20 °C, 1.0 at 25 °C, 0.87 at 85 °C). signoff takes no expression in a drawn cell's lengths, so each factor gets its own copies and its own run. vccd sits at the other end of its range from vdda, and at 1.62 V where vdda is 1.8 V. On the repaired circuit ``fullscale`` and ``dac`` ran first, then ``loop`` and ``powerdown`` (``BENCHES="fullscale dac" make crossings``, then ``BENCHES="loop powerdown"``), and ``vccdoff`` was not run again at the crossings. The table gives the worst of codes 0 and 255 for the phase margin.

.. list-table::
   :header-rows: 1

   * - Crossing
     - fs error (%)
     - Headroom (mV)
     - PM (°)
     - Crossover at code 0 (kHz)
     - code_error (LSB)
     - Slowest step (µs)
     - Lowest iout (µA)
     - Peak over full scale
     - Carry up, down (LSB·µs)
   * - tt, 1.62 V
     - −0.039
     - 166
     - 69.1
     - 199
     - 0.049
     - 1.92
     - −0.49
     - 1.17
     - 28.9, 21.4
   * - ff, 85 °C, 1.62 V, low R
     - −0.022
     - 113
     - 63.0
     - 270
     - 0.056
     - 1.44
     - −0.69
     - 1.20
     - 16.8, 15.1
   * - ss, 85 °C, 1.62 V, high R
     - −0.030
     - 103
     - 66.4
     - 212
     - 0.058
     - 1.84
     - −0.52
     - 1.05
     - 24.1, 21.2
   * - ff, −20 °C, 1.62 V, low R
     - −0.048
     - 173
     - 70.7
     - 196
     - 0.042
     - 2.00
     - −0.48
     - 1.30
     - 32.5, 22.4
   * - tt, high R
     - −0.075
     - 174
     - 70.9
     - 177
     - 0.049
     - 2.03
     - −0.54
     - 1.15
     - 24.2, 20.4
   * - tt, low R
     - −0.043
     - 174
     - 66.6
     - 232
     - 0.048
     - 1.64
     - −0.70
     - 1.28
     - 19.5, 17.1
   * - ss, −20 °C, 1.62 V, high R
     - −0.142
     - 127
     - 73.9
     - 147
     - 0.044
     - 2.66
     - −0.40
     - 1.20
     - 45.5, 30.9
   * - ss, −20 °C, 1.62 V, low R
     - −0.141
     - 160
     - 69.7
     - 195
     - 0.042
     - 2.01
     - −0.53
     - 1.27
     - 32.1, 21.8
   * - ff, 85 °C, 1.98 V, high R
     - +0.008
     - 169
     - 67.1
     - 216
     - 0.058
     - 1.87
     - −0.75
     - 1.13
     - 19.2, 19.2
   * - ff, 85 °C, 1.98 V, low R
     - +0.039
     - 169
     - 62.7
     - 275
     - 0.057
     - 1.46
     - −0.97
     - 1.29
     - 19.6, 18.1

Every block works at every crossing, and every locked row holds there: fs error from −0.142 to +0.039%, phase margin 62.7° or more, wake-up from 11.8 to 12.8 µs, function at most 0.058 LSB, iq from 7.40 to 8.21 µA, ipd at most 2.04 nA. ``powerdown`` keeps gbus within 1.3 µV of vdda with en low, the pull-up leaks at most 15 fA with en high, and stepping iref moves the core's current by at most 0.023 nA. The project rows of these benches hold too, but for the major carry's glitch impulse: Msw has 103 mV of V_DS above saturation at ss, 85 °C, 1.62 V (G5), the lowest iout is −0.97 µA at ff, 85 °C, 1.98 V, low R, the peak is at most 1.30 times full scale, the slowest step settles in 2.66 µs (64 to 191, ss, −20 °C, high R), and iout stays within 0.16 LSB of the code while ready is high. The crossover at code 0 falls to 147 kHz at ss, −20 °C, high R (``crossover_budget``).

HOLD sweep
----------

``make hold-sweep`` (``crossings/hold_sweep.sh``) builds the sequencer with other HOLD counts in copies of the tree and runs ``dac`` at ss_cold on the extracted array, with SETTLE = 19 in every copy.

.. list-table::
   :header-rows: 1

   * - HOLD (cycles)
     - Wake-up (µs)
     - Recovery after release (µs)
     - iout error from ready on (LSB)
     - Release peak over full scale
   * - 24
     - 9.33
     - 2.89
     - 0.058
     - 1.65
   * - 32
     - 11.34
     - 2.90
     - 0.055
     - 1.67
   * - 40
     - 13.33
     - 2.89
     - 0.023
     - 1.68

gbus has finished its slew and the loop has settled well before 24 cycles, so the recovery after release does not depend on HOLD in this range, and HOLD = 40 leaves a wide margin. SETTLE = 19 cycles (4.75 µs) covers the 2.89 µs recovery at ss_cold with 64% to spare. The sweep was not run again after the gate-bus repair, with which the release settles to 1 LSB in 2.05 µs at ss_cold and 2.37 µs at the crossing ss, −20 °C, 1.62 V, high R (``dac``, ``settle_after_release_us``).

Release phase of pd
-------------------

The ``dac`` bench releases pd a quarter period after a rising clock edge. It was run once at tt with pd released on the edge and at three phases within one period (``signoff sim signoff/khaviq.toml dac --corner tt --samples 0 --at twake=3.0u,3.0625u,3.125u,3.1875u``). Released on the edge, the synchroniser took that edge and the code was released at 13.25 µs. At the three other phases it was released at 13.50 µs. The count therefore moves by exactly one clock, and only at the race point. Between the phases, wake-up varied from 12.59 to 12.77 µs, and code_error_lsb (0.146 LSB), the peak (1.89) and the worst step settling (2.89 µs) did not change.

Integration method
------------------

The switching benches integrate with gear. Trapezoidal integration was compared once, on the ``dac`` deck that signoff wrote at tt before the repairs (first drivers and OTA, schematic array), rerun with ``.option method=gear`` removed. Every figure agreed within 1% except two: the settling of the step from 0 to 1, 0.003 µs with gear against 0.112 µs with trapezoidal integration, and the lowest iout, −27.7 µA against −29.2 µA. The ``codestep`` deck, compared the same way, agreed within 1% (turn-on peak 1.531 against 1.532 times full scale, settling 2.493 against 2.500 µs). The ringing of several microseconds that the review saw with trapezoidal integration did not appear in these two runs.

Reference step
--------------

``benches/irefstep.sp`` adds 20 nA (2%) to iref at 20 µs with the loop closed and measures the overshoot of gbus and iout over the step's size. It was run once on the final circuit with the extracted array (``signoff sim signoff/khaviq.toml irefstep --corner tt,ff_hot,ss_cold --samples 0 --at code=0,255``, iout at code 255 only).

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin at code 0 and 255 (°)
     - gbus overshoot at code 0
     - iout overshoot at code 255
     - iout within 2% at code 255
   * - tt
     - 81.0, 66.0
     - none
     - 2.4%
     - 1.27 µs
   * - ss_cold
     - 85.0, 69.7
     - none
     - 0.7%
     - 0.98 µs
   * - ff_hot
     - 76.0, 61.6
     - none
     - 5.7%
     - 1.34 µs

The overshoot ranks with the margin, the largest where the margin is smallest. A two-pole loop with these margins would overshoot by 4 to 9%, and the measured figures lie at or below that, because the loop's higher poles and zeros are not those of a pure two-pole loop. At code 0, where the margin is 76° or more, gbus settles without overshoot.

Review of the power-up and the mixed-process crossings
------------------------------------------------------

A review of the built design with runs of its own found findings F1 to F4. The plan's review of the power-up adds T4 and U1 to U5, and the power-on reset and a biased on-level for the switch gates, in the form proposed for design, were reviewed once more against the specification and the plan with single-device and loop runs (P1 to P4 and G1 to G4). Unless a row names another run, figures come from ``signoff sim signoff/khaviq.toml BENCH --corner CORNER --samples 0`` with the array extracted, at tt, ss_cold and ff_hot in that order, and crossing figures from ``make crossings`` (``crossings/khaviq_crossings.toml``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The crossings ran with the tt, ss and ff models only. In this kit's models fs has the slow nfet and the fast pfet. At fs, 1.62 V, 85 °C Msw keeps 32 mV above saturation against the 100 mV of the row ``headroom``, and at sf, 1.62 V, −20 °C Ms keeps about 100 mV.
     - major
     - The eight sf and fs crossings at both ends of the supply and of temperature, with the resistor factor, join ``make crossings``. Three attempts at a biased on-level for the switch gates did not mend Msw without costing another row (G1 to G4, note on the switch on-level), so the driver is unchanged. *open* as ``crossing_msw_headroom`` and ``crossing_ms_headroom``.
     - Crossings (note on the mixed-process crossings): Msw 32.1 mV at fs, 85 °C, 1.62 V and 87.8 mV at fs, 85 °C, 1.98 V; Ms 91.9 mV at sf, −20 °C, 1.62 V. Every other margin is 135 mV or more. Full-scale error within 0.16%, phase margin 61.7° or more. ``dac`` at fs, −20 °C, 1.98 V and sf, −20 °C, 1.62 V: wake-up 12.61 and 12.88 µs, peak 1.29 and 1.18, carry glitch up 23.0 and 51.0 LSB·µs.
   * - F2
     - The output compliance was stated nowhere, though the user's driver sets V(iout).
     - major
     - ``compliance`` sweeps V(iout) from 0 V to vdda at codes 255 and 128 and prints the output resistance at the 4/1 driver's full-scale voltage and the compliance voltage. Row ``compliance`` holds 100 mV above that voltage.
     - ``compliance``: margin 422, 355 and 427 mV; the lowest over the crossings is 240 mV at fs, 85 °C, 1.62 V (note on the compliance). A 2/1 driver keeps 100 mV at every corner and crossing (107 mV at fs, 85 °C, 1.62 V).
   * - F3
     - Steps that turn many units on while a few turn off are as large as the carry (18 to 205 and 37 to 246), and the model's search ranked no impulse or dip.
     - major
     - The search ranks impulse and dip. Its worst pairs and the review's steps ran on transistors at every corner, and the worst of them, 4 to 255, joined the ``dac`` list. Row ``glitch_worst`` holds the largest impulse of the list at 16 LSB·µs.
     - ``glitch_steps`` at every corner (note on the worst glitch step): the worst impulse is 39.3 LSB·µs (127 to 128, ss_cold), the worst dip 110.7 LSB (127 to 128, ss_cold); outside the carry 24.5 LSB·µs (4 to 255) and 28.8 LSB (37 to 246). ``glitch_worst``: 22.5, 39.3 and 26.9 LSB·µs (*open*). The model overstates turn-on impulses about twice (note on the model's glitch agreement, *open* as ``model_glitch_agreement``).
   * - F4
     - 100 samples with other seeds put the full-scale error's mean ± 3σ at −2.71 to +2.84% (σ 0.92%).
     - minor
     - No change found restores margin without cutting the phase margin (note on the full-scale spread).
     - ``fullscale``, 30 samples at tt: −2.91 to +2.72% (row ``fs_3sigma``).
   * - T4
     - A power-on reset released with pd low gives iref no edge, and ready rose at 15.25 µs with gbus at vdda and iref arriving at 40 µs.
     - major
     - khaviq_por holds the sequencer in reset until both supplies are up. After a reset released with pd low, the count waits for the regulation flag.
     - ``por``, iref 40 µs after the supplies: ready 57.7, 58.6 and 62.1 µs after both supplies are valid, with iout within 0.0002 LSB of its settled value from every rise of ready (rows ``por_ready``, ``por_ready_error``).
   * - U1
     - A reset that waits for detectors biased only while the loop runs never releases.
     - major
     - Only the supply detectors hold the reset. The flag gates the count after en rises.
     - ``por``: en rises two edges after the release in every order (row ``por_count``, 63 edges from the flag to ready or more).
   * - U2
     - With iref absent, rep and ref both sit near 0 V and "rep near ref" passes.
     - major
     - The flag is iref present and rep in its window and V(ref) above a floor, each checked on its own.
     - ``por`` order 3, iref absent: ready never rises (row ``por_no_iref``). ``porblock``: the flag rises at iref 0.66, 0.61 and 0.69 µA (row ``por_iref_trip``).
   * - U3
     - A window of a few mV fails on the loop's own offset, and a level check re-arms at every release kick.
     - major
     - Window of ±51 to ±56 mV from a 1:4 lvt pair, latched by the sequencer from its first rise until pd or the reset.
     - ``porblock``, 30 samples at tt: smaller half-width 30.8 to 66.6 mV at mean ± 3σ (row ``por_window``); σ about 6.0 mV, so the nominal 52 mV exceeds 20 mV plus 4σ (44 mV). The logic bench's dip case checks the latch.
   * - U4
     - A wait in series with the count breaks the 20 µs wake-up.
     - major
     - The count waits only after a reset released with pd low. The fall of pd clears that mark with or without a clock.
     - ``dac``: wake-up 12.2, 12.5 and 12.0 µs (row ``wakeup``). The logic bench wakes from pd with the clock stopped after a vccd dip and expects the fixed count.
   * - U5
     - The loop detectors have almost no room in the active budget.
     - minor
     - The flag's copies of Dref run at 1/20 of its current and the flag's supply is switched by en.
     - ``porblock``: 0.168, 0.137 and 0.247 µA with the flag up (row ``por_flag_current`` at tt); ``dac`` iq 7.93 µA at tt.
   * - P1
     - At ss and sf, −20 °C, vdda 1.30 to 1.56 V, the OTA's output runs out of headroom while V(rep) stays within 39 mV of V(ref), so the flag rises with the replica 25% low to 18% high.
     - critical
     - A check that gbus sits 0.2 V above the OTA's tail is proposed. It is not built. *open* as ``flag_starved_loop``.
     - None yet. The slow-ramp bench feeds the flag from sources, so it cannot show the case.
   * - P2
     - The power-up mark was cleared only by a clock edge while pd was high, so a host that stops the clock in power-down woke every time through the flag.
     - major
     - The fall of pd clears the mark.
     - ``logic``: vccd dip in power-down with the clock stopped, then a release before the clock restarts, checked against the fixed count. ``tests/test_logic.py`` shows a copy with the clocked mark failing it.
   * - P3
     - A threshold detector at a fixed current spreads 466 mV over the corners, wider than any window below 1.62 V.
     - major
     - The detectors only keep the logic in reset, between the logic's reliable level and 1.62 V, and the flag judges the loop.
     - ``porblock`` and ``por_ramps``: releases from 1.12 to 1.52 V over every order and ramp (rows ``por_release``, ``ramp_release``), falling trips from 0.77 to 1.02 V where the bench sees them (note on the power-on reset).
   * - P4
     - The sequencer's input bridge read por at half the nominal vccd, above the level at which the level shifters start to pass their inputs, so a ramping vccd could show en high before por.
     - major
     - por has its own bridge at 0.3 V.
     - ``por``: en high for 0 µs before the first release in every order (row ``por_en_early``).
   * - G1
     - A pfet source follower can't hold the switch gates' on-level near vssa, and a step lifts it by 0.2 to 0.28 V.
     - critical
     - An nfet shunt in a loop was tried instead.
     - Note on the switch on-level, three attempts.
   * - G2
     - The proposed target left Msw 67 mV at fs, 85 °C, 1.62 V.
     - major
     - A target 0.44 V above V(rep) was tried. No offset element tracked it: a resistor lifted the level by 46 mV at tt, an lvt copy overshot and left Ms 33.5 mV, an lvt offset gave three times too much or too little.
     - Note on the switch on-level. The driver is unchanged.
   * - G3
     - The replica's switch gates stay at vssa, so a lifted on-level leaves an uncancelled full-scale term.
     - minor
     - Not needed while the driver is unchanged.
     - None.
   * - G4
     - The on-level generator and the flag together push the active current past 8 µA.
     - minor
     - The generator was not taken.
     - ``dac`` iq 7.93 µA at tt.
   * - D1
     - The datasheet and README overstated the reset on slow common ramps, the flag's iref check (no 1/20 copy, also U5), a late reference's rise and the full-scale error's reference.
     - minor
     - Both reworded.
     - Runs outside the benches, not kept.

The power-on reset's own bench was run once at the eighteen crossings with the resistor factor (``BENCHES=porblock bash crossings/run.sh``). Its releases stay between 1.08 and 1.51 V, its power-down current at or below 0.87 nA, the flag's window between ±45 and ±62 mV and its iref trip between 0.62 and 0.69 µA (note on the power-on reset). The macro's power-up benches were not run at the crossings.
