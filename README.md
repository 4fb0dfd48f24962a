# Khaviq

Khaviq is an 8-bit current-output DAC macro in SKY130 that sets the bias of the transmit driver in a duty-cycled sub-GHz radio. It sources code × 125 nA into the driver's diode-connected nfet_01v8 mirror input, up to 31.875 µA at code 255, which is 255/8 of a 1 µA reference. A replica bias loop sets the unit current from the reference, so the array tracks temperature and supply with no trim. A power-down pin turns the macro off, and a clocked sequencer wakes it in a fixed number of 4 MHz cycles and raises `ready` once the output has settled, after a wake-up and after every code change. The datasheet for users of the macro is `doc/datasheet.md`.

```
        vdda ──┬────────────┬───────────────┬──────────────
               R            R               R        res_xhigh_po, I·R ≈ 0.1 V
        gbus ─┤ Ms (x8)  ──┤ Ms (bit k,   ─┤ Ms      pfet_01v8 W/L = 16/1
   pull-up    │ replica     │  2^k units)   │ dummies
   (en low) ─►├┤ Msw on     ├┤ Msw ◄─ swb[k]            pfet_01v8 0.42/7.5, cascode
              │             └──────┬────────┘
              rep ──┬──► OTA in+   └──────────────► iout ──► driver mirror (outside)
                    Dr                 OTA (5T, lvt pair) drives gbus
      iref ──► ref ─┴──► OTA in−       Dr, Dref: nfet_01v8 2.5/20, matched
               Dref
   clk, pd, code[7:0] ──► sequencer (Icarus via d_cosim, vccd) ──► level shifters ──► en, sw[7:0] (vdda)
                                                                └─► ready          └─► switch drivers ──► swb[7:0]
```

You need the `signoff` command, which judges every figure below against the specification's limits, and the tools of this machine image: ngspice 45 with d_cosim, Icarus Verilog, xschem, Magic, KLayout, OpenROAD-flow-scripts under `$FLOW_HOME` and the sky130A PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. Today the drawn array's configuration ends `SIGNOFF PASS`, and the macro's ends `SIGNOFF OPEN`, because the rows listed in `signoff/pending` are not met yet. Every row of the specification is met, and the four that fail are the project's own aims for the glitch impulse (the major carry both ways and the worst step of the dac bench) and for the supply rejection. CI (`.ci/run`) took 21 min 46 s on 8 cores on a fresh clone with an empty HOME, with about 1 minute of unit tests, 18 minutes for the macro's rows (the power-up bench's four whole-macro transients at three corners are the longest) and 1 minute for its four planted faults, and under 3 minutes for the array's configuration (checks running side by side). The run before the power-up bench's holds were shortened took 25 min 28 s.

## Results

Every figure comes from `signoff run signoff/khaviq.toml` (the macro) and `signoff run signoff/khaviq_array.toml` (the drawn array alone). The source array is simulated from its extracted layout (capacitance only) and every other block from its schematic: leaf cells netlisted from xschem, the levels above in SPICE, with junction areas. signoff's report says "on the schematic" for these rows because the other leaves are not drawn yet. The model row compares the real-number model with that same netlist, and the sequencer's rows come from Icarus and from the OpenROAD flow with the kit's Liberty. Each value is the worst over the corners tt (1.8 V, 25 °C), ss_cold (vdda 1.62 V, vccd 1.98 V, −20 °C, high R and C) and ff_hot (vdda 1.98 V, vccd 1.62 V, 85 °C, low R and C), or over 30 mismatch samples at tt where the row says so.

| Row | Limit | Value | Where |
|---|---|---|---|
| Full-scale error, nominal sample | within ±3% | −0.11% | ss_cold |
| Full-scale error, mean ± 3σ over 30 samples | within ±3% | −2.91% to +2.72% | tt |
| Full-scale error, σ over 30 samples (reported) | | 0.94% | tt |
| Full-scale change, 1.62 to 1.98 V (stretch) | 0.5% | 0.057% | ss_cold |
| DNL, worst of 30 samples | 0.8 LSB | 0.37 LSB | tt |
| INL (endpoint), worst of 30 samples | 1.5 LSB | 0.19 LSB | tt |
| Active current, analog blocks | 10 µA | 7.93 µA | tt |
| Power-down current, analog blocks, iref on | 100 nA | 2.21 nA | ff_hot |
| Wake-up, pd release to 1 LSB of full scale | 20 µs | 12.5 µs | ss_cold |
| Bias-loop phase margin, codes 0 and 255 | 55° | 64.4° | ff_hot |
| Whole macro, settled codes against their endpoint line | 1.5 LSB | 0.064 LSB | tt |
| Whole macro, the same at every corner | 1.5 LSB | 0.075 LSB | ff_hot |
| Model's full scale against the transistors | 1% | 0.0095% | ff_hot |
| Sequencer's self-checking bench, failed checks | 0 | 0 | RTL and model, tt and ss_cold parameters |
| Sequencer's reset test, unknown outputs | 0 | 0 | RTL and model |
| Routed sequencer, worst setup slack (slow and fast, 5% derate) | 0 ns | 8.80 ns | Liberty |
| Routed sequencer, worst hold slack (slow and fast, 5% derate) | 0 ns | 0.105 ns | Liberty |
| Routed sequencer, routing DRC and antenna violations | 0 | 0 | |
| Sequencer active current at 4 MHz (reported) | | 7.68 µA | typical Liberty |
| Sequencer leakage (reported) | | 854 nA | ff_100C_1v95 Liberty |

The full-scale error is measured against 255/8 of the current that reaches iref past the bench source's 100 MΩ, so the 0.8% that such a source loses to the node (design review, M5) comes on top of it. The mean − 3σ of the full-scale error sits 0.09% inside its limit, and 100 samples with other seeds put it at −2.71% (note on the full-scale spread). The OTA's tail current grew by 1.8 times in the gate-bus repair while its pair stayed at 24/4 µm, which raised σ from 0.80 to 0.94%. A pair scaled with the tail brought σ to 0.86% but cut the phase margin at ff_hot to 55.7°, so it was not taken (note on the full-scale spread).

The project's own rows hold the design's internal margins, the repairs of the second stage, the ready mode of the third and the gate bus of the fourth.

| Row | Limit | Value | Where |
|---|---|---|---|
| Headroom, smallest V_DS above saturation | 100 mV | 141 mV | ss_cold |
| iout error against the code in force while `ready` is high | 1 LSB | 0.13 LSB | tt |
| Switch change to the fall of `ready` | 50 ns | 1.9 ns | ss_cold |
| Highest iout over settled full scale, wake-up and code steps | 1.6 | 1.33 | ff_hot |
| Highest iout over settled full scale, code steps only | 1.6 | 1.33 | ff_hot |
| Lowest iout, wake-up and code steps | −1 µA | −0.85 µA | ff_hot |
| Longest code-step settling to 1 LSB | 3.5 µs | 2.31 µs (64 to 191) | ss_cold |
| Major-carry glitch impulse, 127 to 128 | 16 LSB·µs | 39.3 LSB·µs (open) | ss_cold |
| Major-carry glitch impulse, 128 to 127 | 16 LSB·µs | 27.3 LSB·µs (open) | ss_cold |
| Largest glitch impulse over the dac bench's steps | 16 LSB·µs | 39.3 LSB·µs, 127 to 128 (open) | ss_cold |
| iout per volt of vdda, code 255 or 128, 100 kHz to 4 MHz | 8 µA/V | 14.8 µA/V (open) | ff_hot |
| Direct capacitance from vdda to iout at 10 MHz (reported) | | 457 fF | tt |
| iout noise, 1 kHz to 1 MHz, codes 255 and 128 (reported) | | 0.157 and 0.070 LSB | tt |
| Model's own full-scale error | ±3% | −0.12% | ss_cold |
| vccd at 0 V or ramping with pd high: highest iout | 1 LSB | 0.080 LSB | ff_hot |
| vccd at 0 V or ramping with pd high: supply current | 100 nA | 8.3 nA | ff_hot |
| Level shifters' own power-down current | 10 nA | 0.61 nA | ff_hot |
| Array alone: full scale over replica against 255/8 | ±1% | 5e-9 % | tt |
| Array alone: worst bit weight | 0.2 LSB | 0.0036 LSB | ss_cold |
| Array: bit and replica centroid offsets | 0.01 µm | 0 µm | drawn |
| Array: vdda from pin to farthest unit | 10 Ω | 6.43 Ω | drawn |
| Compliance above the 4/1 driver's full-scale voltage, codes 255 and 128 | 100 mV | 355 mV | ss_cold |
| Power-up with pd low: highest iout before the code is released | 1 LSB | 0.50 LSB | ff_hot |
| Power-up with pd low: en high before the reset releases | 0 µs | 0 µs | every order |
| Power-up: later supply at the reset's release (macro bench) | 1.05 to 1.6 V | 1.13 to 1.52 V | ff_hot, ss_cold |
| Power-up: clock edges from the flag to ready | 63 or more | 63 | tt, ss_cold |
| Power-up: both supplies valid to ready, iref 40 µs late | 70 µs | 62.1 µs | ff_hot |
| Power-up: iout from every rise of ready | 1 LSB | 0.0002 LSB | ff_hot |
| Power-up with iref absent: rises of ready | 0 | 0 | every corner |
| Slow ramps of 100 µs and 1 ms, one supply after the other: later supply at the reset's release | 1.05 to 1.6 V | 1.12 to 1.46 V | ff_hot, ss_cold |
| Slow ramps: clock edges from the flag to ready, rises of ready | 63, 1 | 63, 1 | every corner |
| Power-on reset alone: power-down current | 10 nA | 0.71 nA | ff_hot |
| Power-on reset alone: current with the flag up | 0.2 µA | 0.168 µA | tt |
| Power-on reset alone: flag window, mean − 3σ of the smaller half | 20 mV | 30.8 mV | tt, 30 samples |
| Power-on reset alone: iref at which the flag rises, rep held at V(ref) of the 1 µA reference | 0.3 to 0.8 µA | 0.61 to 0.69 µA | ss_cold, ff_hot |
| Power-on reset alone: vdda and vccd release levels | 1.05 to 1.6 V | 1.14 to 1.46 V | ff_hot, ss_cold |
| Reset test, power-up with pd low, unknown outputs | 0 | 0 | RTL and model |

Four project rows stay on the pending list with the analysis and attempts of their notes: the major carry's glitch impulse both ways and the largest impulse over the dac bench's steps (notes on the carry glitch and on the worst glitch step), and the supply rejection between 1 and 2 MHz (note on supply rejection). The list also holds what is not built or not met outside the rows: the regulation flag's blind spot for a starved loop, the switch's and the unit's margins at the mixed-process crossings, the loop's crossover budget, and the model's settling and glitch agreement. The sequencer's leakage from the fast hot Liberty is far above the analog blocks' power-down current. It is reported apart, as the specification asks, because the analog blocks need no vccd in power-down.

## Running

The main job is the whole macro at tt on the extracted array: power-down, release of `pd` between clock edges, wake-up at code 255, then the codes 0, 255, 4, 255, 127, 128, 127, 64 and 191, each held 7 µs. It takes about six minutes of one core and writes `doc/dac_wakeup.png`.

```
make dac
```

Each bench's CPU time at tt on one core, from `signoff sim signoff/khaviq.toml BENCH --corner tt -j 1` (user plus system time of the whole command, which includes about 28 s for the array's extraction in every bench that simulates the array):

| Bench | CPU time | Runs in it |
|---|---|---|
| dac | 346 s | whole-macro transient, 84 µs simulated |
| por | 1355 s | four whole-macro transients of 51 to 114 µs, one for each power-up order |
| por_ramps | 308 s | six runs of the sequencer side alone, 100 µs and 1 ms ramps |
| compliance | 64 s | operating point and two V(iout) ramps |
| porblock | 16 s | the power-on reset alone, ramps and DC sweeps |
| linearity | 508 s | 30 mismatch samples |
| model | 250 s | block runs, core operating point, model runs |
| flow | 102 s | OpenROAD flow of the sequencer |
| vccdoff | 72 s | power-down with vccd absent and ramping |
| modelfs | 61 s | static block runs, core operating point, static model |
| psrr | 57 s | two AC runs at each of codes 255 and 128 |
| powerdown | 57 s | |
| loop | 54 s | codes 0 and 255 |
| fullscale | 47 s | |
| noise | 42 s | .noise at codes 255 and 128 on plain resistors |
| unitmatch | 16 s | 30 samples, unit alone |
| logic | 16 s | Icarus, no transistors |

The test command builds the leaf netlists, the sequencer and the array's layout, runs the unit tests, runs `signoff run` on each configuration in `signoff/`, and prints the pending list. CI runs exactly this.

```
make check
```

While you work on one block, `signoff sim signoff/khaviq.toml BENCH --corner tt` runs one bench at one corner (add `--samples 0` to skip the mismatch run).

After `make check` (or `signoff run signoff/khaviq.toml`), `make plots` draws the datasheet's plots from the run folders in `build/signoff/khaviq/spec` and redraws the array picture. Set `PLOT_RUNS` to read another folder of `BENCH/CORNER` runs. The script stops with the name of the first missing or unreadable file and then writes no plot.

| Plot | Runs | Contents |
|---|---|---|
| `doc/wakeup_corners.png` | dac at tt, ss_cold, ff_hot | iout over time with the fall of pd, the rise of ready and each switch code |
| `doc/linearity_worst.png` | linearity, tt mismatch samples | DNL and INL at every code of the sample with the largest DNL magnitude |
| `doc/fullscale_supply.png` | fullscale at tt, ss_cold, ff_hot | full-scale iout at the corner's vdda, 1.62 V and 1.98 V (`supply.txt`) against 255/8 × iref and its limits |
| `doc/loop_bode.png` | loop at tt, ss_cold, ff_hot | loop gain and phase at codes 0 and 255 (`bode_0.txt`, `bode_255.txt`) with crossover and phase margin |
| `doc/psrr.png` | psrr at tt, ss_cold, ff_hot | iout per volt of vdda ripple and gbus's departure from vdda at codes 255 and 128 (`psrr_curves.txt`) |
| `doc/noise.png` | noise at tt | iout noise density at codes 255 and 128 (`noise_curves.txt`) |
| `doc/compliance.png` | compliance at tt, ss_cold, ff_hot | iout against V(iout) at codes 255 and 128, with the 4/1 driver's full-scale voltage |

`make model-params` runs the model bench at tt and ss_cold and keeps its parameter files in `model/params/` for the logic bench. `make model-records` runs the 256-code transfer curve and a wake-up at every code on the model at every corner and writes `doc/model_records.md`. `make flow` runs the sequencer through the stock OpenROAD flow into `build/flow`.

Four more records are too long for CI and are run by hand. `make crossings` runs the block benches and the compliance bench at the eighteen crossings of process, supply, temperature and resistance, the sf and fs ones at both ends of the supply and of temperature among them, on the extracted array with the resistor temperature factor that ngspice drops, and `make hold-sweep` runs the whole macro at ss_cold for HOLD = 24, 32 and 40. `make model-search` steps the model between every pair of codes at tt and ss_cold and writes its section of `doc/model_records.md`, and `make slow-steps` runs the model's ten slowest steps on transistors at ss_cold and the cold crossings. Their results are in the design review (doc/design_review.rst).

## Design

| Block | View | Contents |
|---|---|---|
| khaviq_unit | xschem | res_xhigh_po 0.35 × 108 µm, Ms pfet_01v8 16/1, Msw pfet_01v8 0.42/7.5 |
| khaviq_ota | xschem | nfet_01v8_lvt pair 24/4, unit-like pfet_01v8 mirror 172.8/0.75 degenerated by res_xhigh_po 5.73 × 76.7 µm, 6 µA tail, bias branch from Dref, tail and bias cut when en is low |
| khaviq_diodes | xschem | Dr and Dref, nfet_01v8 2.5/20, at 8/255 of the driver's 4/1 density |
| khaviq_pdswitch | xschem | pfet_01v8 1/0.5 pull-up of gbus, gate on en |
| khaviq_driver | xschem | eight inverters (0.42/0.5), each driving its switch gates through 11 µm of res_xhigh_po, with pfet pads that give every bit the load of bit 7's gates and wiring, and a second inverter per bit that drives 2^k MIM capacitors of 5.4 fF into gbus |
| khaviq_levelshift | xschem | nine latch shifters from vccd to vdda (en, sw[7:0]) with pfet_01v8_hvt 0.42/1, and a detector of vccd on vdda that clears every output while vccd is absent |
| khaviq_array | SPICE, drawn | 255 units in binary groups, 8 replica units with switches on, 82 dummies, one instance per unit, and 10 pF of pfet_01v8_lvt MOS capacitor from gbus to vdda |
| khaviq_por | xschem | power-on reset from two cross-supply detectors, each a latch with a 200 fF ramp capacitor, and the regulation flag (iref copy, rep window, ref floor) on a supply switched by en, shifted to vccd |
| khaviq_core | SPICE | array, OTA, diodes, pull-up and drivers; `khaviq_core_open` brings out rep and the OTA's in+ gate as separate pins |
| khaviq_dac | SPICE | `khaviq_control` (sequencer through d_cosim, kit output buffers, level shifters, power-on reset) and `khaviq_core_open`, with rep joined to the OTA's in+ here |
| khaviq_seq | SystemVerilog | synchroniser, HOLD = 40 and SETTLE = 19 cycles, code release, ready with STEP = 20 cycles after each code change |
| khaviq_dac_model | SystemVerilog (real) | the macro's real-number model, with the sequencer's RTL inside |

The loop holds the replica's drain voltage, loaded by Dr, equal to the reference diode's voltage, so the replica carries iref and each unit 125 nA. The OTA's output on gbus is the dominant pole. The OTA's mirror load is built like the units, a pfet_01v8 degenerated by res_xhigh_po, sized so that its diode sits near the voltage that gbus needs at every corner. The single-device runs that chose its size are not kept in the project. Both sides of the OTA then see the same drain voltage at balance, and the systematic offset, which Dr's gm/I of about 6 per volt would turn into full-scale error, cancels without a trim. Power-down pulls gbus to vdda, opens the OTA's tail and bias branch, and holds every switch off.

The sequencer runs from vccd and the analog blocks from vdda, and either supply can sit anywhere from 1.62 to 1.98 V. The level shifters give the pull-up and the switch drivers full vdda swings. While vccd is absent, a detector on vdda clears every shifter, so en and every switch stay off and the macro stays in power-down whatever the sequencer's side holds.

Each switch gate is driven through an 11 µm resistor, so that a switch turns on and off over a few hundred nanoseconds, with the same edge for every bit. The edge spreads the switch's channel charge, so iout neither spikes nor reverses far when units switch. gbus holds still at a code step for two reasons. It has 10 pF of MOS capacitance to vdda in the array, with the OTA's tail and mirror scaled by 1.8 so that its slew and crossover keep pace. And each bit's driver has a second inverter, on the bit's own input, that drives 2^k MIM capacitors of 5.4 fF into gbus and returns the charge that the bit's units take from gbus through their gate-drain capacitance as their drains fall. What is left at a step is the charge of the units' source nodes, which passes into iout as they turn on (1.33 times full scale at most, at ff_hot), and at the major carry the gap between the units that stop and those that start (note on the carry glitch).

### Array layout

`layout/khaviq_array.tcl` draws the array in Magic with the PDK's own device generators and writes `build/layout/khaviq_array.gds` (`make layout`). One unit cell, 15.14 × 22.93 µm, holds the resistor as a six-finger snake, Ms, and Msw turned upright beside it in the same n-well. The cell is placed on a grid of 23 columns by 15 rows, 366.0 × 361.0 µm with the trunk channel and the vdda bus (the script prints the cell and the bounding box, −17.8, −4 to 348.22, 356.95 µm, and signoff gives an area of 132115 µm²). The inner 21 × 13 cells hold the 263 active units and 10 dummies, and a ring of 72 dummies surrounds them. The gbus capacitor, 22 gates of pfet_01v8_lvt 8/8 µm in one device, lies under the vdda bus with its channel and ring on vdda. Every device size is a variable at the top of the script.

Every group is point-symmetric about the centre cell, which holds bit 0, so a linear gradient in x or y changes no bit's weight and not the replica's ratio to the array. The pairs are handed out from the centre outwards by largest deficit, so each group spreads over every radius. The outermost inner pairs are the dummies. In the map below, digits are bits, R is a replica unit and a dot is a dummy.

```
. . . . . . . . . . . . . . . . . . . . . . .
. . . 6 7 7 6 6 6 7 3 6 7 6 7 7 7 3 7 7 . . .
. . 6 5 7 6 R 7 6 5 4 6 7 7 7 6 7 7 6 R 4 7 .
. 5 7 5 6 7 1 6 7 7 5 2 7 4 5 7 7 6 7 7 6 7 .
. 6 4 4 7 6 3 6 7 4 6 5 7 7 6 7 6 7 4 7 7 7 .
. 7 2 7 6 R 6 6 7 6 7 7 6 7 R 7 7 7 7 5 7 6 .
. 7 5 7 7 7 7 7 3 4 5 6 7 6 5 6 5 6 5 5 7 5 .
. 7 5 7 7 7 7 7 7 7 7 0 7 7 7 7 7 7 7 7 5 7 .
. 5 7 5 5 6 5 6 5 6 7 6 5 4 3 7 7 7 7 7 5 7 .
. 6 7 5 7 7 7 7 R 7 6 7 7 6 7 6 6 R 6 7 2 7 .
. 7 7 7 4 7 6 7 6 7 7 5 6 4 7 6 3 6 7 4 4 6 .
. 7 6 7 7 6 7 7 5 4 7 2 5 7 7 6 1 7 6 5 7 5 .
. 7 4 R 6 7 7 6 7 7 7 6 4 5 6 7 R 6 7 5 6 . .
. . . 7 7 3 7 7 7 6 7 6 3 7 6 6 6 7 7 6 . . .
. . . . . . . . . . . . . . . . . . . . . . .
```

Each row of cells is crossed by a band of metal2 tracks (rep, an empty slot, iout, an empty slot, vssa, swb0 to swb7), and a via1 on each unit's out or swb strip picks its net. gbus has a metal2 track of its own above Ms, over a metal1 vdda strip tied to the Ms guard ring, so that gbus's wiring capacitance goes to vdda and it crosses no switch line. A track runs only as far as the last unit that uses it, and each strip spans only the tracks it can take. A dummy shorts its out, swb and gate strips to the vdda rail. The tracks end on metal3 trunks at the left edge, which carry the pins, and the gbus trunk runs over vdda metal1 as well.

vdda runs on a metal4 bus along the top into one metal4 strap per column, and down to each unit's rail through via3, via2 and via1 arrays. Under each strap a metal3 vssa shield covers the track band, so that iout and the switch lines cross no vdda metal.

The extracted wiring (`signoff extract signoff/khaviq_array.toml khaviq_array`) is 1.93 pF on gbus, 1.20 pF of it to vdda and 0.13 pF to vssa, 1.22 pF on iout, of which 95 fF to vdda, 0.32 pF on rep, and from 75 fF on swb0 to 1.35 pF on swb7. The switch drivers' pads make up the difference between the switch lines.

`layout/array_geometry.py` reads the built GDS, names each unit by the nets that its switch gate and output reach through the drawn metal, and prints each group's centroid offset, the bit weight and ratio errors under a gradient of 1% of the unit current across the array, and the vdda resistance from the pin to the farthest unit. It uses the high-end corner values of the PDK's Magic tech file (extract section): 0.145 Ω/sq for metal1, 0.056 Ω/sq for metal3 and metal4, and 15, 8 and 8 Ω per via1, via2 and via3 cut. `signoff/khaviq_array.toml` holds these figures, the array bench and the layout checks.

| Figure | Value | Limit |
|---|---|---|
| Largest bit centroid offset | 0 µm | 0.01 µm |
| Replica centroid offset | 0 µm | 0.01 µm |
| Bit weight error under the gradient, x or y | 1e-13 LSB | 1e-6 LSB |
| Ratio error under the gradient, x or y | 4e-14 % | 1e-6 % |
| vdda, pin to farthest unit | 6.43 Ω | 10 Ω |

`make picture` draws `doc/khaviq_array.png` from the GDS.

### Ports of khaviq_dac

| Port | Direction | Description |
|---|---|---|
| vdda, vssa | supply | analog supply, 1.62 to 1.98 V |
| vccd, vssd | supply | sequencer supply, the same range, independent of vdda; it may be absent while vdda is up, and the macro then stays in power-down |
| iref | input | 1 µA reference sunk into the macro from the host's own supply; it may stay on in power-down and must be on before pd falls |
| iout | output | DAC current, sourced into the driver's mirror input |
| clk | input | 4 MHz clock |
| pd | input | power-down, active high, asynchronous; the sequencer is also held in reset by the power-on reset, so pd may be at either level while the supplies ramp, within the limits given under Power-up |
| code0 … code7 | input | DAC code, sampled on the rising edge of clk |
| ready | output | high only when the wake-up count (HOLD + SETTLE) has ended and STEP = 20 cycles have passed since the switches last took a new code; iout is then within 1 LSB of that code's current. It falls on the edge that passes a new code to the switches, and on pd. A write of the code already on the switches changes nothing |

### Wake-up and code changes

When pd falls, en rises after two clock edges and closes the loop with the switches off. The sequencer passes the code to the switches after HOLD = 40 cycles. A HOLD sweep at ss_cold, before the gate-bus repair, showed the loop settled well before 24 cycles, so HOLD leaves a wide margin. At release, iout overshoots to 1.15 to 1.33 times full scale for about a microsecond before it settles, and gbus dips by 6 to 12 mV.

A counter in the sequencer counts the clock edges since the switches last took a new code, and ready is high only when the wake-up count of HOLD + SETTLE cycles has ended and that counter has reached STEP = 20. With a code other than 0 at release, ready therefore rises 20 cycles after the release (15.4 µs after pd falls). SETTLE = 19 still covers the release kick at ss_cold, and with code 0 it sets the rise. ready falls on the edge that passes a new code to the switches and rises 20 cycles (5.0 µs) later. The slowest step found, 64 to 191, settles to 1 LSB in 2.33 µs at ss_cold and 2.66 µs at the crossing ss, −20 °C, 1.62 V, high R, so STEP leaves 88% of margin (design review, Slowest code steps). The counter leaves pd at STEP and holds that value until the switches change, so no flop but the synchroniser's first changes state on the first edges after pd falls. The flow relies on this to leave pd untimed against clk.

### Power-up

khaviq_por holds the sequencer in reset while the supplies come up, whatever pd does, and draws only leakage (0.52 to 0.71 nA, `porblock`). Each supply is judged from the other by a pair of nfets on the sensed supply against an hvt pull-up from the other supply, which is off once both are in range, so no static current flows. A 200 fF capacitor to the sensed supply holds each detector at "bad" while both supplies ramp together within about 10 µs, and a weak pull-up latches it there until the pair wins. The reset releases between 1.12 and 1.52 V over every order and ramp of the benches, which ramp both supplies together only in 10 µs, and trips again below 0.77 to 1.02 V, or on the return of a deeper dip (note on the power-on reset). On a slower common ramp the capacitor's current is too small to hold the latch, and the reset can release with both supplies below 1 V (same note, schematic), so a host that ramps them together slowly must hold pd high until both are in range. The sequencer's bridge reads por at 0.3 V, below the 0.63 V from which the level shifters pass their inputs.

A reset released with pd low gives iref no edge to arrive before, so the sequencer marks it. en then rises two edges after the release as usual, but the count waits until the regulation flag has been seen: rep within ±51 to ±56 mV of ref (a 1:4 lvt pair each way) and V(ref) above about 0.5 V, with iref present (a copy of Dref's current against a 30 nA resistor current). Both checks of the reference compare V(ref) with a threshold, so with the loop following a rising reference the flag rises as soon as V(ref) clears them, with iref still well below 1 µA. The iref trip of `porblock` holds rep at V(ref) of the 1 µA reference, so it gives the iref at which ref comes within the window of that fixed rep, not the level of the iref check. The flag is biased from en and iref only, draws 0.17 µA at tt, and is synchronised by two flops and held from its first rise until pd or the reset. The fall of pd clears the mark, with or without a clock, so every wake-up from pd keeps the fixed count and its 20 µs. With iref 40 µs late, ready rises 57.7 µs (tt), 58.6 µs (ss_cold) and 62.1 µs (ff_hot) after both supplies are valid, 63 edges or more after the flag, and iout is within 0.0002 LSB of its settled value from every rise of ready (`por`). With iref absent ready never rises. The bench brings iref in as a 1 µs step. A reference that rises over tens of microseconds can raise the flag before the loop has settled, so a host with such a reference must hold pd high until iref is at its value.

The flag can't yet tell a loop whose OTA has run out of headroom from a regulating one at ss and sf, −20 °C, with vdda between 1.30 and 1.56 V (pending `flag_starved_loop`), so a host that powers up with pd low on a slowly rising vdda must hold vdda in range before iref arrives.

### Model

`model/khaviq_dac_model.sv` is a real-number model of khaviq_dac with the same ports (supplies and iref as real values, iout as a real current) and the sequencer's RTL inside. It reads a parameter file (`+khaviq_params=FILE`) that the model bench writes from block runs at the corner, and it never sees the whole core's figure that it is compared with.

| Part | Equation | Block run |
|---|---|---|
| Reference | V(ref) = Vd,ref(iref) | Dref alone, swept |
| Loop | V(rep) = V(ref) + Vos(gbus), and gbus where I_replica(gbus, V(rep)) = I_Dr(V(rep)), by bisection | OTA alone, open loop, output held; replica alone from the array netlist with every switch off; Dr alone |
| Output | iout = Σ share_k · 2^k · I_unit(gbus, V(iout)) + leakage, with V(iout) = Vd,drv(iout) by iteration | one unit alone over gbus and V(iout); the driver's diode alone |
| Switching | share_k(t) and the charge that bit k takes from gbus, from the switch edge on | the drivers and the extracted array with gbus held at the model's solution, one bit at a time |
| Loop settling | gbus slews at I_tail / C_gbus, then settles as a two-pole loop with the crossover (1/fc interpolated between codes 0 and 255) and the damping of the phase margin | OTA tail; gbus capacitance of the array, the drivers' cancelling capacitors and the pull-up over gbus, switches on and off; the loop bench at codes 0 and 255 |
| Output node | V(iout) is a state on the array's output capacitance and the driver's diode and wiring; the pin carries the units' current less what charges the array's side | the array's capacitance on iout with the switches off; the driver's diode and wiring |
| Power-down | gbus = vdda, every unit at its leakage | one unit alone, gate and switch at vdda |
| Power-up | por from vdda and vccd against the reset's release and trip at tt (1.3 and 0.8 V), raised once at time zero; the flag once en is high, iref is above 0.65 µA, V(ref) above 0.5 V and the replica's drain at the present gbus within 50 mV of V(ref), evaluated only while the sequencer waits for it | the power-on reset's bench at tt, rounded; the replica grid spans ±30 mV, so the model's flag rises a little late |

The model bench feeds the model the iref that reaches the core past the bench source's 100 MΩ, and prints `fs_agree_pct` against a whole-core operating point at code 255 with the same driver load (row `model`, 0.0063 to 0.0095% over the corners). Every block deck runs at the corner's own vdda. The model's own full-scale solution is also a short bench of its own, `modelfs` (`model_bench.py --static`), which runs only the static block runs and the core's operating point and holds the row `model_fs_error`. The planted fault `tests/faults/ota_mirror_resistor.patch`, a decimal slip in the OTA mirror's output-side resistor (76.7 to 7.67 µm), moves that error to −26.5 to −31.0% over the corners, and the row catches it. `tests/test_model.py` checks the model on a synthetic parameter set with a known solution, shows the agreement failing when the replica's current is scaled by 7/8, as a replica of seven units, and checks the static mode.

The model's code-step settling was held against the dac bench on the final circuit (`signoff sim signoff/khaviq.toml dac` at tt and ss_cold, and the model's own dac sequence on the parameter files of `make model-params`):

| Step | tt, model | tt, transistors | ss_cold, model | ss_cold, transistors |
|---|---|---|---|---|
| 255 to 0 | 0.825 µs | 0.791 µs (+4.2%) | 0.819 µs | 0.774 µs (+5.9%) |
| 0 to 255 | 1.651 µs | 1.731 µs (−4.6%) | 2.114 µs | 2.076 µs (+1.8%) |
| 127 to 128 | 1.373 µs | 1.100 µs (+24.8%) | 1.967 µs | 1.699 µs (+15.7%) |
| 128 to 127 | 1.470 µs | 1.484 µs (−0.9%) | 1.890 µs | 1.842 µs (+2.6%) |
| 64 to 191 | 1.747 µs | 1.852 µs (−5.7%) | 2.237 µs | 2.327 µs (−3.9%) |

Every step is within 20% but 127 to 128 at tt, where the model errs long by 0.27 µs. The model's peaks are higher than the transistors' (1.52 against 1.21 at tt), because its gbus dips about three times as far on a turn-on. `make model-search` steps the model between every pair of codes at tt and ss_cold and writes its slowest, highest and largest-glitch steps into `doc/model_records.md`, and `make slow-steps` runs the ten slowest of ss_cold on transistors (`Slowest code steps` in the design review).

`make model-records` writes `doc/model_records.md`, which holds the model's 256-code transfer curve and a wake-up at every code at every corner. The model's static DNL and INL stay below 0.002 LSB, because it carries no mismatch. Its wake-up is longest at ss_cold, 12.64 µs at code 184, and no wake-up or step is more than 1 LSB from its code when ready rises (at most 0.85 LSB, ss_cold).

### Sequencer bench and reset test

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
| `pd_low_unknowns` | logic_pd_low, 0 | The same count for a power-up with pd low, held by the power-on reset |

#### Logic bench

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
| vccd dip, pd low | vccd at 0.5 V for 10 µs while the macro runs: por holds everything off, and the wake-up counts HOLD from two edges after the edge that first sees the regulation flag |
| vccd dip, pd high, clock stopped | pd released before the clock restarts: the fall of pd clears the power-up mark, so the wake-up keeps the fixed count |

A check that can't run counts as a failure: an X where a value is compared, a run that the model stops, or a run still going after 4 ms of simulated time. The counts can be changed with `+hold=`, `+settle=` and `+step=` (the script's `--plusarg step=12`), so that a test can leave only the iout checks to catch a short count.

#### Reset test

`tb/khaviq_reset_tb.sv` powers up three models at once with pd and code unknown for the first 1.06 µs, which stands for the supply ramp and is not counted. Two then get pd high, one with its clock running and one with its clock stopped until 3.7 µs. Both release pd at code 0 and run to the end of SETTLE plus STEP, then take one change to code 128 and run STEP plus 10 edges more. A code of 0 at release leaves the quiet count at its reset value until that change, so a quiet count left out of the pd reset shows as an unknown ready from the end of SETTLE on. Unknowns are counted on the sequencer's en, sw and ready, on the model's ready and as NaN on iout, at every rising edge of each model's clock and at the end of each phase.

The third model gets pd low at the end of the ramp and never sees it high. vccd ramps from 0 V over the supply ramp, so the model's power-on reset holds every model, and the third's count is held by the row logic_pd_low. tests/test_logic.py shows a copy whose reset ignores the power-on reset leaving unknowns there.

#### Planted logic fault

`tests/faults/ready_from_stored_quiet.patch` decodes ready from the stored quiet count in place of its next value. Ready then falls one edge after the switches take a new code and rises one edge late, which the logic bench must catch (row logic_bench). `tests/test_logic.py` also runs the bench on copies of the sequencer with HOLD one short, a one-stage synchroniser, a ready that does not fall on a change and STEP = 12 at ss_cold, and the reset test on a copy whose quiet count is left out of the pd reset. Three more copies cover the power-up: a count that ignores the regulation flag and a power-up mark cleared only by a clock edge, both of which the logic bench must catch, and a reset that leaves out the power-on reset, which the reset test must count.

#### Results

Every figure below comes from `signoff sim signoff/khaviq.toml logic --corner tt`, which ran both parameter sets and the reset test, except the STEP = 12 row, which comes from `python3 tb/run_logic.py --rtl COPY --params model/params/khaviq_ss_cold.txt --part logic --plusarg step=12` on a copy of the sequencer with STEP = 12.

| Run | Checks | Failed | iout furthest from settled while ready |
|---|---|---|---|
| Logic bench, tt parameters | 638 | 0 | 0.201 LSB (code changes after ready, code 0) |
| Logic bench, ss_cold parameters | 638 | 0 | 0.081 LSB (code changes after ready, code 0) |
| Logic bench, STEP = 12, ss_cold parameters | 610 | 18 | 5.47 LSB (63 to 192 in cycle 9 of SETTLE) |
| Reset test, pd high at power-up | | 0 unknowns | |
| Reset test, pd low at power-up | | 0 unknowns | |

The STEP = 12 failures are all iout checks, because the bench is told the same count, so the model's code-step kicks at ss_cold make a too-short STEP visible. The planted fault gives 176 failed checks with both parameter sets (`python3 tb/run_logic.py` on a patched copy).

### Sequencer flow

`flow/run.sh` runs the kit's stock OpenROAD-flow-scripts (`make -f $FLOW_HOME/Makefile`, platform sky130hd) on `rtl/khaviq_seq.sv` with `flow/config.mk` and `flow/khaviq_seq.sdc`, into `$SIGNOFF_DIR` or `build/flow`, and reads its figures from the flow's own reports. It times and repairs two corners in one session, slow `ss_n40C_1v60` and fast `ff_n40C_1v95`, with a derate of 0.95 early and 1.05 late, and reads the SDC again after the clock tree (`SKIP_CTS_REPAIR_TIMING = 1` with a POST_CTS_TCL hook). LVS is not run, because the stock flow's `make lvs` fails as installed.

| Port | Constraint | Reason |
|---|---|---|
| clk | 250 ns, uncertainty 1.0 ns setup and 0.1 ns hold | host clock with jitter |
| code[7:0] | input delay 50 ns max, 0.2 ns min | host register on clk in the vccd domain, a fifth of the period for its decode |
| en, sw[7:0], ready | output delay 50 ns max, 0 ns min, 30 fF | level shifters and switch drivers, or a host flop for ready |
| inputs | driven by sky130_fd_sc_hd__buf_2 | host drive |
| pd | 10 ns maximum delay from the port, no hold check | asynchronous reset, whose release only the synchroniser's first flop sees |

The active current is that of a wake-up at 4 MHz and 1.8 V from the typical Liberty, with clk toggling twice a cycle, code and pd static and every register output at half a transition a cycle, which bounds a wake-up from above. The leakage is that of the fast hot Liberty (`ff_100C_1v95`). Run: `signoff sim signoff/khaviq.toml flow --corner tt`, which placed 22 flops among 168 cells in a die of 4309 µm² (about 66 × 66 µm).

## Benches

| Bench | Holds | Figures |
|---|---|---|
| fullscale | core, driver load | `error_pct`, `supply_change_pct`, headroom margins (Ms and Msw on a unit copy at the array's bias) |
| linearity | core, driver load | `dnl_lsb`, `inl_lsb` from the eight bit currents, each measured alone |
| loop | core, loop broken at the OTA's in+ gate | `pm_deg`, `crossover_khz` at codes 0 and 255 |
| dac | whole macro with the sequencer, codes 255 at wake-up, then 0, 255, 4, 255, 127, 128, 127, 64, 191 | `wakeup_us`, `code_error_lsb`, `iq_ua`, `ipd_na`, release dip and overshoot, `peak_ratio`, `step_peak_ratio`, `iout_lowest_ua`, each step's settling and glitch impulse and the worst, `glitch_carry_up_lsb_us` and `glitch_carry_down_lsb_us`, `ready_rises` and `ready_cycles_N` for each change, `ready_fall_ns`, and `ready_error_lsb` wherever ready is high; it fails when a rise of ready is missing or a code is held too briefly after it |
| model | block runs at the corner, the model in Icarus, the whole core at code 255 | `fs_agree_pct`, `fs_error_pct` (the model's own), the model's and the core's full scale and gbus, the model's wake-up |
| modelfs | the static block runs, the model's static solution, the whole core at code 255 | `fs_error_pct` (the model's own), `fs_agree_pct` |
| psrr | core at codes 255 and 128, loop closed, 1 V AC on vdda, then 1 nA AC into gbus | iout per volt at 100 kHz, 1, 4 and 10 MHz and the largest from 100 kHz to 4 MHz, v(gbus)/v(vdda), and the direct capacitance from vdda to iout once the gbus term is taken out |
| noise | core at codes 255 and 128 with iout held at the driver's full-scale voltage, every res_xhigh_po made a plain resistor of its nominal value (`benches/plain_resistors.py`, also `make noise-netlists`) | noise density at 1 kHz, 100 kHz and 1 MHz, and its integral from 1 kHz to 1 MHz in nA and LSB |
| logic | the sequencer and the model in Icarus | `failures` of the self-checking bench, `reset_unknowns`, `pd_low_unknowns` (information) |
| flow | the sequencer through the stock OpenROAD flow (sky130hd) | `setup_slack_ns`, `hold_slack_ns`, `violations`, `seq_active_ua`, `seq_leakage_na` |
| unitmatch | two units | `unit_mismatch_pct` (σ(I)/I over 30 samples) |
| powerdown | core with en low | iref dependence of the power-down current, gbus in power-down, pull-up leakage |
| vccdoff | whole macro with pd high, shifters started in the wrong state, vccd at 0 V and then ramped | en and switch levels, iout, power-down current, the shifters' own current |
| array | extracted array alone, gbus 1.0 V below vdda, outputs at 0.84 V | `ratio_error_pct`, `bit_error_lsb` and each bit's error against the replica |
| geometry | the built GDS | centroid offsets, gradient errors, `strap_ohm` |
| loop_crosscheck | as loop | the loop gain by double injection, run by hand |
| codestep | core | overshoot, settling and the lowest iout voltage for a step from code 0 to 255, run by hand |
| irefstep | core at code 0 or 255 | overshoot and settling of gbus and iout after a 2% step of iref, run by hand |
| unitsweep | one unit at the corner's gbus | change of its current over V(iout) from 0.35 to 0.9 V, run by hand |
| unitsupply | one unit with gbus riding on vdda's ripple | iout of 255 such units per volt of vdda at 1 and 4 MHz, run by hand |
| slow_steps | whole macro, the model's ten slowest steps and the major carry | as dac, in `crossings/khaviq_crossings.toml`, run by `make slow-steps` |
| glitch_steps | whole macro, the model's five worst pairs for impulse and for dip, the major carry and the review's steps | each step's impulse and dip and the worst, run by hand (note on the worst glitch step) |
| por | whole macro with pd low, `order` 0 vdda first, 1 vccd first, 2 both together and a vccd dip to 0.5 V once ready, 3 as 2 with iref absent; each supply ramps in 10 µs and iref arrives 40 µs after both | `iout_before_release_lsb`, `en_before_release_us`, `supply_at_release_v`, `flag_to_ready_cycles`, `valid_to_ready_us`, `ready_error_lsb` (judged with both supplies in range), `ready_rises` |
| por_ramps | `khaviq_control` with Dr and Dref fed from sources, 100 µs and 1 ms ramps in both orders and vdda creeping to 1.62 V | the figures of `por` that need no core |
| porblock | khaviq_por alone | trip levels of both supplies, power-down current, current with the flag up, the flag's window, iref trip |
| compliance | core at codes 255 and 128, V(iout) forced through 100 Ω | output resistance at the 4/1 driver's full-scale voltage, compliance voltage, `compliance_margin_mv`, and the full-scale voltage of denser drivers |

`benches/dac.sp` and `benches/slow_steps.sp` differ only in their code sequence, and share the timing, clock, power-down, macro and measurement of `benches/khaviq_steps.spice`. The DNL, INL, wake-up and step figures are computed by `benches/khaviq_figures.py`, which `tests/test_figures.py` checks on signals with known answers. Every bench fails when a node leaves the rails by more than 0.1 V. The switching benches integrate with gear.

The CPU time of each bench at tt is in the table under Running.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics |
| spice/ | array, core and macro |
| layout/ | Magic script of the array, its geometry check and its picture |
| rtl/ | sequencer and its d_cosim wrapper |
| model/ | real-number model, its block decks, its bench, its testbenches and records, and the tt and ss_cold parameter files (generated by `make model-params`) |
| tb/ | the sequencer's self-checking bench and reset test |
| flow/ | the sequencer's OpenROAD flow script, configuration and SDC |
| benches/ | ngspice decks and their measurement scripts |
| tests/ | unit tests, cases/, fixtures/ and faults/ (planted faults as patches) |
| signoff/ | configuration, the copy of the locked limits, and the pending list |
| doc/ | design review table, notes on design failures, plots |

The locked limits in `signoff/khaviq.limits.toml` are a copy of the shared lock, refreshed with `rsync -rl --exclude pending ../shared/lock/ .` from the project's root. Never edit the copy.
