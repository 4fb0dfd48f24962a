# Worst glitch over every code step above 16 LSB·µs

The row glitch_worst holds the largest glitch impulse over every step of the dac bench at 16 LSB·µs, the budget of the major carry. It misses at every corner, and it stays on the pending list with the carry rows. The steps that set it are the major carry at ss_cold and 64 to 191 at tt and ff_hot. 64 to 191 turns on bit 7 and bits 0 to 5 while bit 6 turns off, so the charge of 191 units' source nodes passes into iout above the higher current, and the 64 units of bit 6 stop before the others start, which takes iout 34 to 45 LSB below code 64's current. The dips of the carry are deeper still, from 60 to 111 LSB below code 127's current, because bit 7's 128 units stop before bits 0 to 6 start, or the other way round (note on the carry glitch).

## Figures

Runs: `signoff sim signoff/khaviq.toml dac --corner C --samples 0 --out build/glitch/dac_C`, with the codes 255 at wake-up, then 0, 255, 4, 255, 127, 128, 127, 64 and 191.

| Corner | Largest impulse | Step | Deepest dip | Step |
|---|---|---|---|---|
| tt | 22.49 LSB·µs | 64 to 191 | 79.69 LSB | 127 to 128 |
| ss_cold | 39.29 LSB·µs | 127 to 128 | 110.65 LSB | 127 to 128 |
| ff_hot | 26.89 LSB·µs | 64 to 191 | 80.24 LSB | 128 to 127 |

Each step's impulse and dip in the same runs:

| Step | Impulse tt / ss_cold / ff_hot (LSB·µs) | Dip tt / ss_cold / ff_hot (LSB) |
|---|---|---|
| 255 to 0 | 0.09 / 0.07 / 0.11 | 0.01 / 0.00 / 0.01 |
| 0 to 255 | 18.85 / 22.06 / 21.44 | 4.93 / 3.73 / 6.91 |
| 255 to 4 | 0.12 / 0.10 / 0.15 | 0.04 / 0.02 / 0.06 |
| 4 to 255 | 21.27 / 24.51 / 24.41 | 8.17 / 6.96 / 10.01 |
| 255 to 127 | 2.03 / 1.84 / 2.77 | 2.51 / 1.90 / 4.20 |
| 127 to 128 | 21.92 / 39.29 / 19.99 | 79.69 / 110.65 / 60.46 |
| 128 to 127 | 18.75 / 27.29 / 18.55 | 73.30 / 94.99 / 80.24 |
| 127 to 64 | 0.84 / 0.79 / 1.11 | 0.86 / 0.60 / 1.52 |
| 64 to 191 | 22.49 / 24.28 / 26.89 | 40.98 / 34.20 / 45.28 |

The glitch_steps bench (`signoff sim signoff/khaviq.toml glitch_steps --corner C --samples 0 --out build/glitch/C`) ran the model's five largest impulses and five deepest dips at tt and ss_cold, the carry both ways, 18 to 205 and 37 to 246, each from its settled first code. Its largest impulse is 39.29 LSB·µs and its deepest dip 110.65 LSB, both on 127 to 128 at ss_cold. Outside the carry its largest impulse is 24.51 LSB·µs (4 to 255, ss_cold) and its deepest dip 28.75 LSB (37 to 246, ff_hot).

## Status

The row needs the same repair as the carry rows, a switch whose turn-off waits for the turn-on of the others, or fewer units switching at once (a thermometer-coded top segment). The model's impulse ranks thousands of turn-on steps above 64 to 191 (rank 4228 at tt and 3008 at ss_cold), because it overstates the turn-on charge (note on the model's glitch impulse against the transistors), so steps that turn bit 7 on while a middle bit turns off (63 to 192, 32 to 223 and their kin) have not been searched on transistors and can be larger than 64 to 191.
