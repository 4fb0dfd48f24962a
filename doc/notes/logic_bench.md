# Sequencer bench and reset test

The sequencer is checked in Icarus around the real-number model, so each check sees the same RTL that the transistor runs use and the output current that the model gives for it. Two testbenches and one script make up the `logic` bench of the macro's configuration.

```
python3 tb/run_logic.py
signoff sim signoff/khaviq.toml logic --corner tt
```

The script compiles both testbenches with `iverilog -g2012`, runs the logic bench once with each of the model's parameter files (tt and ss_cold) and the reset test once with the tt file, and prints three figures on stdout. Progress and every failed check go to stderr, and each run's whole output is kept in the working folder (`$SIGNOFF_DIR`, else `build/logic`). The model is fed iref = 0.99206 µA, the current that the core gets past the 100 MΩ of the fixture's reference source. The script exits non-zero when a compile fails, a parameter file is missing or is rejected by the model, a run crashes or times out, or a figure line is missing.

| Figure | Row | Meaning |
|---|---|---|
| `failures` | logic_bench, 0 | Failed checks of the logic bench, summed over the tt and ss_cold runs |
| `reset_unknowns` | logic_reset, 0 | X or Z on en, sw or ready and NaN on iout after the supply ramp, pd high at power-up |
| `pd_low_unknowns` | none | The same count for a power-up with pd low, printed for information |

## Logic bench

`tb/khaviq_logic_tb.sv` drives clk (4 MHz, rising edges at whole multiples of 250 ns), pd and code, and changes the inputs only between edges. A reference sequencer in the testbench counts rising edges from the fall of pd and gives the expected en, sw and ready from the port table's counts (HOLD 40, SETTLE 19, STEP 20). Every 10 ns it compares them with the sequencer's outputs, checks iout against the model's settled current of the code in sw while ready is high (within 1 LSB, LSB = settled full scale / 255), and checks that iout is below 0.1 LSB from 50 ns after pd rises until en rises again. Each case also checks its own edges: en on the second edge after pd falls, the code on edge HOLD + 2, and the first rise of ready on edge max(HOLD + SETTLE + 2, last switch change + STEP).

| Case | Stimulus |
|---|---|
| Wake-up | Codes 255, 0, 1 and 128 at release |
| pd pulses | 20 to 230 ns and 1 µs, at 10, 60, 125, 190 and 240 ns into the period, in HOLD, in SETTLE, at the release edge and after ready |
| Stopped clock | Clock stopped in power-down while the code changes, then pd released after the clock restarts, or before it |
| Change during HOLD | Four changes, with 192 or 0 present at the release edge |
| Change in SETTLE | One wake-up for each cycle 0 to 18 after release: 127 to 128, 63 to 192 and back |
| Same code | The code written again after ready, and a glitch to 0 between two edges |
| Every cycle | Twelve changes on consecutive edges, after ready and from HOLD into SETTLE |
| After ready | Seven changes 30 edges apart, among them 127 to 128 and 63 to 192 |

A check that can't run counts as a failure: an X where a value is compared, a run that the model stops, or a run still going after 4 ms of simulated time. The counts can be changed with `+hold=`, `+settle=` and `+step=` (the script's `--plusarg step=12`), so that a test can leave only the iout checks to catch a short count.

## Reset test

`tb/khaviq_reset_tb.sv` powers up three models at once with pd and code unknown for the first 1.06 µs, which stands for the supply ramp and is not counted. Two then get pd high, one with its clock running and one with its clock stopped until 3.7 µs. Both release pd at code 0 and run to the end of SETTLE plus STEP, then take one change to code 128 and run STEP plus 10 edges more. A code of 0 at release leaves the quiet count at its reset value until that change, so a quiet count left out of the pd reset shows as an unknown ready from the end of SETTLE on. Unknowns are counted on the sequencer's en, sw and ready, on the model's ready and as NaN on iout, at every rising edge of each model's clock and at the end of each phase.

The third model gets pd low at the end of the ramp and never sees it high. Its flops have no value, so ready and the counters stay unknown. This is the macro's documented limitation that pd must be high while vccd ramps, and its count is not judged.

## Planted fault

`tests/faults/ready_from_stored_quiet.patch` decodes ready from the stored quiet count in place of its next value. Ready then falls one edge after the switches take a new code and rises one edge late, which the logic bench must catch (row logic_bench). `tests/test_logic.py` also runs the bench on copies of the sequencer with HOLD one short, a one-stage synchroniser, a ready that does not fall on a change and STEP = 12 at ss_cold, and the reset test on a copy whose quiet count is left out of the pd reset.

## Results

Every figure below comes from `signoff sim signoff/khaviq.toml logic --corner tt`, which ran both parameter sets and the reset test, except the STEP = 12 row, which comes from `python3 tb/run_logic.py --rtl COPY --params model/params/khaviq_ss_cold.txt --part logic --plusarg step=12` on a copy of the sequencer with STEP = 12.

| Run | Checks | Failed | iout furthest from settled while ready |
|---|---|---|---|
| Logic bench, tt parameters | 610 | 0 | 0.312 LSB (release at code 85) |
| Logic bench, ss_cold parameters | 610 | 0 | 0.670 LSB (release at code 128) |
| Logic bench, STEP = 12, ss_cold parameters | 610 | 18 | 5.47 LSB (63 to 192 in cycle 9 of SETTLE) |
| Reset test, pd high at power-up | | 0 unknowns | |
| Reset test, pd low at power-up | | 302 unknowns (information) | |

The STEP = 12 failures are all iout checks, because the bench is told the same count, so the model's code-step kicks at ss_cold make a too-short STEP visible. The planted fault gives 176 failed checks with both parameter sets (`python3 tb/run_logic.py` on a patched copy).
