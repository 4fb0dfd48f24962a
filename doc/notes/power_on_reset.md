# Power-on reset within 10 nA

The power-on reset must hold the sequencer in reset until both supplies are valid, draw no more than 10 nA in power-down at ff_hot, and work with the supplies ramping in either order or together, in 10 µs to 1 ms. Four designs failed before the one in `xschem/khaviq_por.sch`. The runs were single-block ngspice decks on the kit's continuous models with the corner's fet parameters and typical resistors, outside the project, unless a figure names a project bench.

## Biased threshold detectors

A pfet_01v8 diode over an nfet_01v8 diode, 0.42/4 µm each at 10 nA, sets a threshold of Vsg + Vgs: 1.396 V at tt, 1.551 V at ss −20 °C, 1.205 V at ff 85 °C, 1.519 V at sf −20 °C and 1.237 V at fs 85 °C. Across a supply the stack draws 134 nA at 1.98 V at ff 85 °C with 0.42/20 µm devices, so it needs a current limit of about 1 nA. Off-state leakage can't set one (a 0.42/4 µm device at V_GS = 0 reads 2 to 5 pA at every corner, which is ngspice's gmin), the native nfet_03v3_nvt spans 0.16 to 415 nA over the corners, and a weak-inversion self-biased reference settled at 4 pA with no defined current. No biased detector was found within the budget.

## Cross-supply detectors

Each supply can be judged from the other with no static current. An nfet pair with its gate on the sensed supply (the input device over a diode) pulls a node down against an hvt pfet from the other supply whose gate is also on the sensed supply. Once both supplies are in range the pfet's V_SG is at most 0.36 V and it is off, so only leakage flows. The first cut measured 0.5 nA in power-down at tt and released near 1.0 V on either supply when the other was already up.

It failed when both supplies ramp together. Each pull-up then has V_SG = 0, nothing asserts "bad", and the whole-macro bench (`signoff sim signoff/khaviq.toml por --corner tt --at order=2`) read en high with the supplies at 0.94 V, before any release.

## Fix: latched detectors with a ramp capacitor

Each detector node is now a latch. A 200 fF MIM capacitor from the detector node to its own supply pulls it to "bad" while that supply ramps, and a weak hvt pull-up (five 0.42/4 µm in series), switched on by the inverted output, holds it there until the sensing pair wins. The pair's diode is 4/0.5 µm so that it wins between 1.1 and 1.5 V. Once "good", the pull-up is off, so the detector again draws only leakage. A supply that falls with the other one up trips the cross-supply pull-up, and one that falls to zero with the other charges the latch again on the next ramp. The first trial with 0.42/20 µm pull-ups released at up to 1.98 V at ss −20 °C, because the pull-up then wins too long. The 0.84/1 µm pair with a 4/0.5 µm diode gave the figures below.

Two kit hazards came up. pfet_01v8_hvt 0.42/0.5, 0.42/8, 0.42/10 and 0.42/20 µm and nfet_01v8 0.42/20 µm stop in the BSIM4 parameter check at ss (negative Pclm), so the block uses hvt pfets of L = 1 or 4 µm and nfet tails of 0.5/20 µm.

## Fast recovery after a dip

With vccd dipping to 0.5 V at ss_cold, the reset's NAND (q) can't be pulled up until vccd passes the pull-up pfets' threshold, about 0.8 V cold. On a 1 µs recovery the sequencer's held state reached `ready` for a moment at vccd near 1 V (`signoff sim signoff/khaviq.toml por --corner ss_cold`, order 2: ready_error_lsb 255, three rises of ready). A 50 fF capacitor from vccd to q now raises por with vccd on a fast recovery.

## Results

From `signoff sim signoff/khaviq.toml porblock --corner C --samples 0`:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vccd release, rising (V) | 1.315 | 1.387 | 1.227 |
| vccd trip, falling (V) | 0.822 | below 0.8, seen on the return | 1.020 |
| vdda release, rising (V) | 1.314 | 1.458 | 1.141 |
| vdda trip, falling (V) | 0.832 | 0.907 | 0.768 |
| Power-down current (nA) | 0.52 | 0.52 | 0.71 |
| Current with en high and the flag up (µA) | 0.168 | 0.137 | 0.247 |
| Flag window, rep about ref (mV) | ±52.3 | ±55.8 | ±51.3 |
| iref at which the flag rises (µA) | 0.663 | 0.613 | 0.693 |

Over 30 mismatch samples at tt (the `porblock` run of `signoff run signoff/khaviq.toml`) the window's smaller half-width has mean ± 3σ from 30.8 to 66.6 mV, so σ is about 6.0 mV and the nominal 52 mV is above 20 mV plus 4σ (44 mV).

One weak point was found outside the benches. With both supplies ramping together over 1 ms at ff 85 °C, the latch gives way early and the reset releases with vdda near 0.69 V. The sequencer's count then waits for the regulation flag, which needs the loop, but the logic runs at a supply below its reliable level for that time. The project's slow-ramp bench ramps one supply after the other and does not show it.

At the eighteen crossings (`BENCHES=porblock bash crossings/run.sh`, resistor factor applied), the releases stay between 1.08 V (vccd at sf, 85 °C, 1.62 V) and 1.51 V (vccd at fs, −20 °C, 1.98 V), the power-down current at or below 0.87 nA, the window between ±45 and ±62 mV, the flag's current at or below 0.28 µA and the iref trip between 0.62 and 0.69 µA.
