# Khaviq

Khaviq is an 8-bit current-output DAC macro in SKY130 that sets the bias of the transmit driver in a duty-cycled sub-GHz radio. It sources code × 125 nA into the driver's diode-connected nfet_01v8 mirror input, up to 31.875 µA at code 255, which is 255/8 of a 1 µA reference. A replica bias loop sets the unit current from the reference, so the array tracks temperature and supply with no trim. A power-down pin turns the macro off, and a clocked sequencer wakes it in a fixed number of 4 MHz cycles and raises `ready` once the output has settled.

```
        vdda ──┬────────────┬───────────────┬──────────────
               R            R               R        res_xhigh_po, I·R ≈ 0.1 V
        gbus ─┤ Ms (x8)  ──┤ Ms (bit k,   ─┤ Ms      pfet_01v8 W/L = 16/1
   pull-up    │ replica     │  2^k units)   │ dummies
   (en low) ─►├┤ Msw on     ├┤ Msw ◄─ swb[k]            pfet_01v8 W/L = 1/8, cascode
              │             └──────┬────────┘
              rep ──┬──► OTA in+   └──────────────► iout ──► driver mirror (outside)
                    Dr                 OTA (5T, lvt pair) drives gbus
      iref ──► ref ─┴──► OTA in−       Dr, Dref: nfet_01v8 2/16, matched
               Dref
   clk, pd, code[7:0] ──► sequencer (Icarus via d_cosim) ──► en, sw[7:0] ──► switch drivers
                                                          └─► ready
```

You need the `signoff` command, which judges every figure below against the specification's limits, and the tools of this machine image: ngspice 45 with d_cosim, Icarus Verilog, xschem and the sky130A PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. Today the run ends `SIGNOFF OPEN`, because the parts listed in `signoff/pending` are not built yet.

## Results

Every figure comes from `signoff run signoff/khaviq.toml` on the schematic: leaf cells netlisted from xschem, the levels above in SPICE, with estimated wire loads and junction areas. Nothing is drawn or extracted yet, and there is no model. Each value is the worst over the corners tt (1.8 V, 25 °C), ss_cold (1.62 V, −20 °C, high R and C) and ff_hot (1.98 V, 85 °C, low R and C), or over 30 mismatch samples at tt where the row says so.

| Row | Limit | Value | Where | View |
|---|---|---|---|---|
| Full-scale error, nominal sample | within ±3% | −0.39% | ss_cold | schematic |
| Full-scale error, sigma over 30 samples | reported | 2.15% | tt | schematic |
| Full-scale change, 1.62 to 1.98 V (stretch) | 0.5% | 0.17% | ss_cold | schematic |
| DNL, worst of 30 samples | 0.8 LSB | 0.32 LSB | tt | schematic |
| INL (endpoint), worst of 30 samples | 1.5 LSB | 0.19 LSB | tt | schematic |
| Active current, analog blocks | 10 µA | 5.22 µA | tt | schematic |
| Power-down current, analog blocks, iref on | 100 nA | 1.58 nA | ff_hot | schematic |
| Wake-up, pd release to 1 LSB of full scale | 20 µs | 13.5 µs | ss_cold | schematic |
| Bias-loop phase margin, codes 0 and 255 | 55° | 74.2° | ff_hot | schematic |
| Whole macro, settled codes against their endpoint line | 1.5 LSB | 0.13 LSB | tt | schematic |
| Whole macro, the same at every corner | 1.5 LSB | 0.92 LSB | ss_cold | schematic |
| Headroom, smallest V_DS above saturation | 100 mV | 135 mV | ss_cold | schematic |
| iout error from `ready` on | 1 LSB | 0.026 LSB | ss_cold | schematic |
| Model against transistors | 1% | not built | | model |
| Sequencer bench, reset test, flow | 0 failures, no unknowns, no negative slack | not built | | |

The sequencer's own current and leakage will be reported from the kit's Liberty by the flow bench, which is not built yet.

## Running

The main job is the whole macro at tt: power-down, release of `pd`, wake-up at code 255, then the codes 0, 1, 127, 128, 170, 85 and 255. It takes about six minutes of one core and writes `doc/dac_wakeup.png`.

```
make dac
```

The test command builds the leaf netlists and the sequencer, runs the unit tests, runs `signoff run` on each configuration in `signoff/`, and prints the pending list. CI runs exactly this.

```
make check
```

While you work on one block, `signoff sim signoff/khaviq.toml BENCH --corner tt` runs one bench at one corner (add `--samples 0` to skip the mismatch run).

## Design

| Block | View | Contents |
|---|---|---|
| khaviq_unit | xschem | res_xhigh_po 0.35 × 108 µm, Ms pfet_01v8 16/1, Msw pfet_01v8 1/8 |
| khaviq_ota | xschem | nfet_01v8_lvt pair 8/2, unit-like pfet_01v8 mirror 64/0.5 with 6.7 µm degeneration, 4 µA tail, bias branch from Dref, tail and bias cut when en is low |
| khaviq_diodes | xschem | Dr and Dref, nfet_01v8 2/16, at 8/255 of the driver's 4/1 density |
| khaviq_pdswitch | xschem | pfet_01v8 1/0.5 pull-up of gbus, gate on en |
| khaviq_driver | xschem | eight inverters with long pull-downs, so each switch turns on over about a microsecond |
| khaviq_array | SPICE | 255 units in binary groups, 8 replica units with switches on, 8 dummies, one instance per unit |
| khaviq_core | SPICE | array, OTA, diodes, pull-up and drivers; `khaviq_core_open` brings out the OTA's in+ gate for the loop benches |
| khaviq_dac | SPICE | core, sequencer through d_cosim, and kit output buffers for the sequencer |
| khaviq_seq | SystemVerilog | synchroniser, HOLD = 40 and SETTLE = 17 cycles, code release, ready |

The loop holds the replica's drain voltage, loaded by Dr, equal to the reference diode's voltage, so the replica carries iref and each unit 125 nA. The OTA's output on gbus is the dominant pole. The OTA's mirror load is built like the units, a pfet_01v8 degenerated by res_xhigh_po, sized so that its diode sits near the voltage that gbus needs at every corner. The single-device runs that chose its size are not kept in the project. Both sides of the OTA then see the same drain voltage at balance, and the systematic offset, which Dr's gm/I of about 6 per volt would turn into full-scale error, cancels without a trim. Power-down pulls gbus to vdda, opens the OTA's tail and bias branch, and holds every switch off.

### Ports of khaviq_dac

| Port | Direction | Description |
|---|---|---|
| vdda, vssa | supply | analog supply, 1.62 to 1.98 V |
| vccd, vssd | supply | sequencer supply, the same range |
| iref | input | 1 µA reference sunk into the macro from the host's own supply; it may stay on in power-down and must be on before pd falls |
| iout | output | DAC current, sourced into the driver's mirror input |
| clk | input | 4 MHz clock |
| pd | input | power-down, active high, asynchronous |
| code0 … code7 | input | DAC code, sampled on the rising edge of clk |
| ready | output | high once iout is within 1 LSB of the code's current |

### Wake-up

When pd falls, en rises after two clock edges and closes the loop with the switches off. The sequencer passes the code to the switches after HOLD = 40 cycles and raises ready SETTLE = 17 cycles later. HOLD covers the slew of gbus from vdda and three loop time constants at ss_cold with 25% margin, and SETTLE covers the 3.27 µs that iout takes at ss_cold to recover from the release kick, with 25% margin. Code steps that turn many units on repeat a smaller kick, so iout needs up to 3.3 µs to settle after such a step.

## Benches

| Bench | Holds | Figures |
|---|---|---|
| fullscale | core, driver load | `error_pct`, `supply_change_pct`, headroom margins |
| linearity | core, driver load | `dnl_lsb`, `inl_lsb` from the eight bit currents, each measured alone |
| loop | core, loop broken at the OTA's in+ gate | `pm_deg`, `crossover_khz` at codes 0 and 255 |
| dac | whole macro with the sequencer | `wakeup_us`, `code_error_lsb`, `iq_ua`, `ipd_na`, release dip and overshoot, iout error at ready |
| unitmatch | two units | `unit_mismatch_pct` (σ(I)/I over 30 samples) |
| powerdown | core with en low | iref dependence of the power-down current, gbus in power-down, pull-up leakage |
| loop_crosscheck | as loop | the loop gain by double injection, run by hand |
| codestep | core | overshoot, settling and the lowest iout voltage for a step from code 0 to 255, run by hand |

The DNL, INL and wake-up figures are computed by `benches/khaviq_figures.py`, which `tests/test_figures.py` checks on signals with known answers. Every bench fails when a node leaves the rails by more than 0.1 V.

Single-thread ngspice times at tt, measured with `/usr/bin/time` on the decks that signoff wrote: fullscale 3.1 s, linearity 5.5 s, loop 3.9 s, powerdown 5.6 s, unitmatch 0.2 s, dac 281 s (4.7 min), under the 8 minutes that a whole-circuit transient may take.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics |
| spice/ | array, core and macro |
| rtl/ | sequencer and its d_cosim wrapper |
| benches/ | ngspice decks and their measurement scripts |
| tests/ | unit tests, cases/, fixtures/ and faults/ (planted faults as patches) |
| signoff/ | configuration, the copy of the locked limits, and the pending list |
| doc/ | design review table, notes on design failures, plots |

The locked limits in `signoff/khaviq.limits.toml` are a copy of the shared lock, refreshed with `rsync -rl --exclude pending ../shared/lock/ .` from the project's root. Never edit the copy.
