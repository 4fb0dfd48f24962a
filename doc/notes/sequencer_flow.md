# Sequencer through the stock flow

The sequencer (khaviq_seq) is synthesized, placed and routed by the kit's stock OpenROAD-flow-scripts on the sky130hd platform. `flow/run.sh` runs `make -f $FLOW_HOME/Makefile` with `flow/config.mk` on the RTL as it stands in `rtl/khaviq_seq.sv`, with the default HOLD and SETTLE counts that the macro also uses, and then reads its figures from the flow's reports. Nothing in the tree needs to change when the RTL gains logic, provided it stays in that one file.

## Running

Run `make flow` (or `bash flow/run.sh`) from the project's root. The work, log, report and result folders go to `build/flow`, or to `$SIGNOFF_DIR` when signoff runs the bench, and each run empties them first, so every figure comes from that run. The run takes about a minute. You can also run it as the project's command bench:

    signoff sim signoff/khaviq.toml flow --corner tt

The bench has no transistor corner, because the flow times its own Liberty corners. The script exits non-zero when the flow fails or when any report is missing or can't be read.

| File | Contents |
|---|---|
| flow/run.sh | runs the flow to `finish`, then the power report, then prints the figures |
| flow/config.mk | design, corners, floorplan, repair settings and the two hooks |
| flow/khaviq_seq.sdc | clock, derates, port budgets, drive and load, the pd constraint |
| flow/post_cts.tcl | reads the SDC again once the clock tree is built and repairs both corners |
| flow/final_report.tcl | writes the worst setup and hold slack of each corner of the routed design |
| flow/power.tcl | reports power of the routed design from the typical and fast hot Liberty |
| flow/figures.py | reads the reports and prints the figures as `name = number` |

## Settings

The flow times two corners in one session and repairs both: slow is `ss_n40C_1v60` and fast is `ff_n40C_1v95`. At 1.6 V the cold slow library is the slower of the two slow ones in the kit, because of temperature inversion. The SDC sets a derate of 0.95 early and 1.05 late on cells and nets, which the flow keeps in every stage's SDC. Repair after the clock tree runs from the hook, so that input and output budgets follow the built tree (`SKIP_CTS_REPAIR_TIMING = 1`). The hold margin is 0.1 ns. The flow runs with at most four threads, with `OR_SEED = 42` and `TMPDIR=/tmp` for ABC. The core is sized from a utilization of 30%, which gives a die of 50.5 µm by 50.5 µm today. LVS is not run, because the stock flow's `make lvs` fails as installed.

| Port | Constraint | Reason |
|---|---|---|
| clk | 250 ns period (4 MHz), uncertainty 1.0 ns setup and 0.1 ns hold | host clock with jitter |
| code[7:0] | input delay 50 ns max, 0.2 ns min | host register on clk in the vccd domain, with a fifth of the period for its decode |
| en, sw[7:0], ready | output delay 50 ns max, 0 ns min, 30 fF load | level shifters and switch drivers (a buf_1 input and the wire to it), or a host flop for ready |
| all inputs | driven by sky130_fd_sc_hd__buf_2 | host drive |
| pd | max delay 10 ns from the port, no hold check | asynchronous reset, see below |

Input and output budgets count from the mean clock arrival at the registers (`at_mean_arrival` from signoff's SDC helper), because the host's registers sit behind a clock tree of their own.

pd is released at any time relative to clk. The synchroniser's first flop takes the release. Every other flop has its D input at its reset value for the first edges after the release, since en is still low, so a recovery or removal miss on those flops changes no state. The reset net is therefore not timed against clk, and a 10 ns bound keeps its spread across the flops small. Every flop that is added to the sequencer must keep this property, or pd needs its recovery and removal checks back.

## Switching activity

The active current is reported for a wake-up at 4 MHz and 1.8 V from the typical Liberty (`tt_025C_1v80`). clk toggles twice a cycle from its clock definition, code and pd are static, and every register output is given half a transition per cycle with a duty of 0.5. Bit 0 of the counter toggles every cycle and its higher bits less, and sw and ready change once in a wake-up, so this bounds a wake-up from above. The combinational nets follow from the registers. After ready, with code static, only the clock tree and the flops' clock pins draw current. Leakage is the leakage column of the report with the fast hot Liberty (`ff_100C_1v95`), divided by its 1.95 V.

## Results

Run: `signoff sim signoff/khaviq.toml flow --corner tt` (the bench reads no transistor corner).

| Figure | Value | Limit |
|---|---|---|
| setup_slack_ns (worst of slow and fast, derated) | 9.43 ns | ≥ 0 |
| hold_slack_ns (worst of slow and fast, derated) | 0.176 ns | ≥ 0 |
| violations (routing DRC plus antenna nets) | 0 | 0 |
| seq_active_ua (typical, 4 MHz, 1.8 V) | 4.75 µA | reported |
| seq_leakage_na (ff_100C_1v95) | 527 nA | reported |

| Corner | Setup slack | Hold slack |
|---|---|---|
| slow (ss_n40C_1v60) | 9.43 ns | 0.643 ns |
| fast (ff_n40C_1v95) | 9.81 ns | 0.176 ns |

The worst setup path is the 10 ns bound on pd, not a clocked path. The same run placed 102 standard cells (17 flops, 19 port buffers, 4 clock buffers and 1 tie cell among them) in a core of 2002 µm², and the router's last iteration ended with no DRC violation and no antenna violation. The stock flow's KLayout check of the GDS, which includes npc.2, found no violation on a run of `bash flow/run.sh` into build/flow (`make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow FLOW_VARIANT=base drc`, with absolute paths). That check is not part of the bench.

Note that the sequencer's leakage at the fast hot corner is five times the 100 nA power-down limit of the analog blocks. In the same run, the flops take 229 nA of it, the combinational cells with the port buffers 262 nA and the clock tree 36 nA. The specification counts the analog blocks' power-down current on transistors and only reports the sequencer's from the library, so the two must be stated separately in the datasheet.
