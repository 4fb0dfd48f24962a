# Khaviq model records

Written by `make model-records` (model/records.py) from the model with its parameters from the block runs of `signoff sim signoff/khaviq.toml model --corner CORNER`, array extracted. iref is 0.99206 uA, the current the core gets past the bench source's 100 Mohm. DNL and INL are from the model's settled current of each of the 256 codes (its static solution), endpoint line, in its LSB. The wake-up is the time from the fall of pd to the last exit of iout from 1 LSB of the code's settled current, over a wake-up at each of the 256 codes. The ready error is the largest distance of iout from the code's settled current from the rise of ready on, over the wake-ups and over the sweep, which samples iout at the rise of ready after each code.

| Corner | Full scale | Largest DNL | Largest INL | Slowest wake-up | Latest ready | Largest ready error (LSB) | Wake-ups more than 1 LSB off at ready | Steps more than 1 LSB off at ready |
|---|---|---|---|---|---|---|---|---|
| tt | 31.612 uA | +1.6e-05 at 1 | +0.0007 at 140 | 12.14 us at 181 | 15.38 us | 0.733 | none | none |
| ss_cold | 31.584 uA | +2e-05 at 1 | +0.00096 at 140 | 12.64 us at 184 | 15.38 us | 0.848 | none | none |
| ff_hot | 31.625 uA | -2.3e-05 at 255 | +0.00073 at 120 | 12.53 us at 254 | 15.38 us | 0.371 | none | none |

Sweep errors reported by the model runs:

- none

<!-- step search: written by make model-search -->

## Code steps

Every ordered pair of codes is stepped on the model, each from the settled state of its first code. A wake-up or step counts as settled once the switches have finished turning, the loop is within 0.05 LSB of its solution, at the code's own gain from gbus to iout, and the current still charging the output node is below 0.05 LSB. The model then puts the loop and the output node exactly at their solution, so that no step depends on the one before it. Once the switches stop, both distances can only shrink, so iout can't leave its 1 LSB band after that point. Cutting a step there leaves a few hundredths of an LSB us of its glitch impulse uncounted. Sixty random steps at ss_cold cut at 0.001 LSB in place of 0.05 LSB gave the same settling and peak, and impulses within 0.031 LSB us.

Settling is the time from the switch edge until iout is within 1 LSB of the new code's settled iout for good, to 10 ns. The peak is the highest iout over the model's settled full scale, and a step from 255 reads 1 at least. The glitch impulse is the area of iout above the higher and below the lower of the two settled currents, as the transistor benches take it. The dip is the distance of the lowest iout below the lower of the two settled currents, and 0 where iout never falls below it.

| Corner | Slowest settling | Highest peak | Largest glitch impulse | Deepest dip |
|---|---|---|---|---|
| tt | 1.77 us, 0 to 179 | 1.519, 0 to 255 | 45.81 LSB us, 0 to 255 | 97.72 LSB, 128 to 127 |
| ss_cold | 2.27 us, 0 to 182 | 1.394, 0 to 255 | 47.08 LSB us, 0 to 255 | 114.6 LSB, 128 to 127 |

### tt

Slowest settling to 1 LSB at tt:

| From | To | Settling (us) | Peak / full scale | Glitch (LSB us) | Dip (LSB) |
|---|---|---|---|---|---|
| 0 | 179 | 1.77 | 1.0226 | 23.86 | 2.05 |
| 0 | 180 | 1.77 | 1.0283 | 24.09 | 2.068 |
| 0 | 181 | 1.77 | 1.0337 | 24.31 | 2.07 |
| 0 | 182 | 1.77 | 1.0393 | 24.53 | 2.076 |
| 0 | 183 | 1.77 | 1.0447 | 24.74 | 2.078 |
| 0 | 184 | 1.77 | 1.0510 | 24.98 | 2.16 |
| 0 | 185 | 1.77 | 1.0565 | 25.2 | 2.162 |
| 0 | 186 | 1.77 | 1.0620 | 25.42 | 2.168 |
| 0 | 187 | 1.77 | 1.0675 | 25.64 | 2.169 |
| 0 | 188 | 1.77 | 1.0733 | 25.89 | 2.187 |

Highest iout over settled full scale at tt:

| From | To | Settling (us) | Peak / full scale | Glitch (LSB us) | Dip (LSB) |
|---|---|---|---|---|---|
| 0 | 255 | 1.65 | 1.5193 | 45.81 | 2.627 |
| 1 | 255 | 1.65 | 1.5175 | 45.71 | 3.453 |
| 2 | 255 | 1.65 | 1.5157 | 45.6 | 4.247 |
| 3 | 255 | 1.65 | 1.5140 | 45.49 | 5.022 |
| 0 | 254 | 1.65 | 1.5125 | 45.48 | 2.627 |
| 4 | 255 | 1.65 | 1.5119 | 45.37 | 5.765 |
| 1 | 254 | 1.65 | 1.5119 | 45.46 | 3.483 |
| 5 | 255 | 1.65 | 1.5102 | 45.27 | 6.497 |
| 2 | 254 | 1.65 | 1.5090 | 45.26 | 4.243 |
| 6 | 255 | 1.65 | 1.5084 | 45.16 | 7.206 |

Largest glitch impulse at tt:

| From | To | Settling (us) | Peak / full scale | Glitch (LSB us) | Dip (LSB) |
|---|---|---|---|---|---|
| 0 | 255 | 1.65 | 1.5193 | 45.81 | 2.627 |
| 1 | 255 | 1.65 | 1.5175 | 45.71 | 3.453 |
| 2 | 255 | 1.65 | 1.5157 | 45.6 | 4.247 |
| 3 | 255 | 1.65 | 1.5140 | 45.49 | 5.022 |
| 0 | 254 | 1.65 | 1.5125 | 45.48 | 2.627 |
| 1 | 254 | 1.65 | 1.5119 | 45.46 | 3.483 |
| 4 | 255 | 1.65 | 1.5119 | 45.37 | 5.765 |
| 5 | 255 | 1.65 | 1.5102 | 45.27 | 6.497 |
| 2 | 254 | 1.65 | 1.5090 | 45.26 | 4.243 |
| 3 | 254 | 1.65 | 1.5084 | 45.24 | 5.057 |

Deepest dip below the lower settled current at tt:

| From | To | Settling (us) | Peak / full scale | Glitch (LSB us) | Dip (LSB) |
|---|---|---|---|---|---|
| 128 | 127 | 1.47 | 0.6480 | 23.71 | 97.72 |
| 129 | 127 | 1.46 | 0.6472 | 22.37 | 97.01 |
| 128 | 126 | 1.46 | 0.6433 | 22.35 | 96.87 |
| 130 | 127 | 1.46 | 0.6464 | 21.29 | 96.25 |
| 129 | 126 | 1.46 | 0.6437 | 21.34 | 96.19 |
| 128 | 125 | 1.45 | 0.6386 | 21.25 | 95.98 |
| 131 | 127 | 1.45 | 0.6457 | 20.39 | 95.53 |
| 130 | 126 | 1.45 | 0.6417 | 20.37 | 95.42 |
| 129 | 125 | 1.45 | 0.6378 | 20.35 | 95.28 |
| 128 | 124 | 1.45 | 0.6340 | 20.34 | 95.15 |

### ss_cold

Slowest settling to 1 LSB at ss_cold:

| From | To | Settling (us) | Peak / full scale | Glitch (LSB us) | Dip (LSB) |
|---|---|---|---|---|---|
| 0 | 182 | 2.27 | 0.9343 | 24.5 | 1.44 |
| 0 | 183 | 2.27 | 0.9397 | 24.73 | 1.439 |
| 0 | 184 | 2.27 | 0.9455 | 25 | 1.515 |
| 0 | 185 | 2.27 | 0.9509 | 25.24 | 1.515 |
| 0 | 186 | 2.27 | 0.9564 | 25.48 | 1.518 |
| 0 | 187 | 2.27 | 0.9619 | 25.72 | 1.517 |
| 0 | 188 | 2.27 | 0.9675 | 25.98 | 1.534 |
| 0 | 189 | 2.27 | 0.9730 | 26.22 | 1.533 |
| 0 | 190 | 2.27 | 0.9785 | 26.47 | 1.541 |
| 0 | 191 | 2.27 | 0.9840 | 26.71 | 1.553 |

Highest iout over settled full scale at ss_cold:

| From | To | Settling (us) | Peak / full scale | Glitch (LSB us) | Dip (LSB) |
|---|---|---|---|---|---|
| 0 | 255 | 2.11 | 1.3940 | 47.08 | 1.858 |
| 1 | 255 | 2.11 | 1.3926 | 47.02 | 2.71 |
| 2 | 255 | 2.11 | 1.3912 | 46.96 | 3.52 |
| 3 | 255 | 2.11 | 1.3898 | 46.91 | 4.3 |
| 4 | 255 | 2.11 | 1.3883 | 46.84 | 5.036 |
| 0 | 254 | 2.12 | 1.3872 | 46.73 | 1.86 |
| 5 | 255 | 2.11 | 1.3869 | 46.78 | 5.772 |
| 1 | 254 | 2.12 | 1.3866 | 46.78 | 2.757 |
| 6 | 255 | 2.11 | 1.3855 | 46.71 | 6.517 |
| 2 | 254 | 2.12 | 1.3844 | 46.61 | 3.517 |

Largest glitch impulse at ss_cold:

| From | To | Settling (us) | Peak / full scale | Glitch (LSB us) | Dip (LSB) |
|---|---|---|---|---|---|
| 0 | 255 | 2.11 | 1.3940 | 47.08 | 1.858 |
| 1 | 255 | 2.11 | 1.3926 | 47.02 | 2.71 |
| 2 | 255 | 2.11 | 1.3912 | 46.96 | 3.52 |
| 3 | 255 | 2.11 | 1.3898 | 46.91 | 4.3 |
| 4 | 255 | 2.11 | 1.3883 | 46.84 | 5.036 |
| 5 | 255 | 2.11 | 1.3869 | 46.78 | 5.772 |
| 1 | 254 | 2.12 | 1.3866 | 46.78 | 2.757 |
| 0 | 254 | 2.12 | 1.3872 | 46.73 | 1.86 |
| 6 | 255 | 2.11 | 1.3855 | 46.71 | 6.517 |
| 3 | 254 | 2.12 | 1.3838 | 46.67 | 4.356 |

Deepest dip below the lower settled current at ss_cold:

| From | To | Settling (us) | Peak / full scale | Glitch (LSB us) | Dip (LSB) |
|---|---|---|---|---|---|
| 128 | 127 | 1.89 | 0.5760 | 35.31 | 114.6 |
| 129 | 127 | 1.89 | 0.5756 | 33.75 | 114 |
| 128 | 126 | 1.88 | 0.5716 | 33.69 | 113.7 |
| 129 | 126 | 1.88 | 0.5715 | 32.56 | 113.4 |
| 130 | 127 | 1.88 | 0.5751 | 32.48 | 113.3 |
| 128 | 125 | 1.87 | 0.5670 | 32.37 | 112.7 |
| 131 | 127 | 1.87 | 0.5746 | 31.43 | 112.7 |
| 130 | 126 | 1.87 | 0.5706 | 31.37 | 112.4 |
| 129 | 125 | 1.87 | 0.5666 | 31.32 | 112.1 |
| 130 | 125 | 1.87 | 0.5669 | 30.65 | 112.1 |

### Run

`python3 model/step_search.py -j 3`, with iref = 0.99206 uA and each file's own vdda:

| Corner | Parameter file |
|---|---|
| tt | `model/params/khaviq_tt.txt` |
| ss_cold | `model/params/khaviq_ss_cold.txt` |

The search took 24.4 minutes on 3 processes (65.5 minutes of simulation in 16 runs of Icarus).

<!-- end of step search -->
