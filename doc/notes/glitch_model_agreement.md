# Model glitch impulse against the transistors

The model's step search ranks every pair of codes by glitch impulse and by dip, and its worst pairs are then run on transistors. On the turn-on steps the model's impulse is about twice the transistors', so its impulse ranking is led by steps from near code 0 to near 255, which on transistors are smaller than the major carry. The dip agrees better, and the carry both ways leads both rankings.

The model's impulse is computed as `glitch_impulse` in `benches/khaviq_figures.py` computes it, against the two settled currents of the step. The testbench sums its 10 ns samples, and `glitch_impulse` on the same samples, read as a piecewise-linear wave, gives the same figure within 0.03 LSB·µs on every step checked (0 to 255, 127 to 128, 128 to 127 and 18 to 205 at tt and ss_cold). The model stops a step once it has settled, which leaves a few hundredths of an LSB·µs out, while the transistor bench integrates to the end of the 7 µs code. The dip is the distance of the lowest iout below the lower of the two settled currents, in the LSB of the settled full scale, on both sides.

## Figures

Impulse in LSB·µs and dip in LSB, each step entered from the settled state of its first code. The transistor figures come from `signoff sim signoff/khaviq.toml glitch_steps --corner C --samples 0 --out build/glitch/C`, the model's from `make model-search SEARCH_JOBS=3` on `model/params/khaviq_tt.txt` and `model/params/khaviq_ss_cold.txt`.

| Step | Corner | Model impulse | Transistor impulse | Model over transistors | Model dip | Transistor dip |
|---|---|---|---|---|---|---|
| 0 to 255 | tt | 45.81 | 18.85 | +143% | 2.63 | 4.93 |
| 0 to 255 | ss_cold | 47.08 | 22.06 | +113% | 1.86 | 3.73 |
| 4 to 255 | tt | 45.37 | 21.27 | +113% | 5.76 | 8.17 |
| 4 to 255 | ss_cold | 46.84 | 24.51 | +91% | 5.04 | 6.96 |
| 127 to 128 | tt | 23.13 | 21.92 | +6% | 69.67 | 79.69 |
| 127 to 128 | ss_cold | 38.10 | 39.29 | −3% | 110.36 | 110.65 |
| 128 to 127 | tt | 23.71 | 18.75 | +26% | 97.72 | 73.30 |
| 128 to 127 | ss_cold | 35.31 | 27.29 | +29% | 114.62 | 94.99 |
| 18 to 205 | tt | 31.06 | 18.23 | +70% | 15.71 | 18.14 |
| 18 to 205 | ss_cold | 32.60 | 19.34 | +69% | 16.32 | 16.81 |
| 37 to 246 | tt | 37.91 | 21.34 | +78% | 22.35 | 26.81 |
| 37 to 246 | ss_cold | 39.77 | 24.39 | +63% | 19.15 | 23.60 |
| 64 to 191 | tt | 29.43 | 22.49 | +31% | 44.42 | 40.98 |
| 64 to 191 | ss_cold | 34.83 | 24.28 | +43% | 55.32 | 34.20 |
| 255 to 0 | tt | 1.24 | 0.09 | | 0 | 0.01 |
| 255 to 0 | ss_cold | 0.43 | 0.07 | | 0 | 0.00 |

The 64 to 191 rows come from the dac bench (`signoff sim signoff/khaviq.toml dac --corner C --samples 0 --out build/glitch/dac_C`). Every other step of the glitch_steps bench follows the same pattern: the turn-on steps from 1, 2 and 3 to 255 and 0 to 254 read 91 to 142% high, the carry's upward steps (126 to 129, 126 to 130) within 5%, and its downward steps (129 and 130 to 127, 128 and 129 to 126) 26 to 32% high, with dips 19 to 25 LSB deep too far.

## Cause

The model's gbus dips further than the transistors' once the units' drain charge follows the cancelling charge on a turn-on (36 mV against 10 mV on 0 to 255 at tt on the earlier circuit, note on the model's code steps on the stiff gate bus), so its turn-on overshoot and the impulse above the higher current are about twice the transistors'. The same excess shows as the model's peak of 1.52 times full scale at tt against 1.21 on this run. On the carry the overshoot is a small part of the impulse and the dip dominates, so the model agrees within 6% going up. Going down, the model's dip is about 20 LSB deeper and its impulse 26 to 32% larger, which points to a longer gap in its switching tables between bit 7 stopping and bits 0 to 6 starting. That gap was not traced further. The model ranks 128 to 127 as the deepest dip, while on transistors 127 to 128 is deeper at tt and ss_cold and 128 to 127 only at ff_hot.

## Status

The model's impulse ranking was not trusted alone. Its five worst impulse pairs and five deepest dips ran on transistors at tt, ss_cold and ff_hot, with the carry both ways and the review's 18 to 205 and 37 to 246, and the transistors' worst steps were taken into the dac bench (note on the worst glitch over every step). Bringing the model's turn-on within 20% needs its gbus kick fitted to the transistors' on a turn-on, in `model/khaviq_dac_model.sv`, which this work did not change.
