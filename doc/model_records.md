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

Settling is the time from the switch edge until iout is within 1 LSB of the new code's settled iout for good, to 10 ns. The peak is the highest iout over the model's settled full scale, and a step from 255 reads 1 at least. The glitch impulse is the area of iout above the higher and below the lower of the two settled currents.

| Corner | Slowest settling | Highest peak | Largest glitch impulse |
|---|---|---|---|
| tt | 1.77 us, 0 to 179 | 1.519, 0 to 255 | 45.81 LSB us, 0 to 255 |
| ss_cold | 2.27 us, 0 to 182 | 1.394, 0 to 255 | 47.08 LSB us, 0 to 255 |

### tt

Slowest settling to 1 LSB at tt:

| From | To | Settling (us) | Peak / full scale | Glitch (LSB us) |
|---|---|---|---|---|
| 0 | 179 | 1.77 | 1.0226 | 23.86 |
| 0 | 180 | 1.77 | 1.0283 | 24.09 |
| 0 | 181 | 1.77 | 1.0337 | 24.31 |
| 0 | 182 | 1.77 | 1.0393 | 24.53 |
| 0 | 183 | 1.77 | 1.0447 | 24.74 |
| 0 | 184 | 1.77 | 1.0510 | 24.98 |
| 0 | 185 | 1.77 | 1.0565 | 25.2 |
| 0 | 186 | 1.77 | 1.0620 | 25.42 |
| 0 | 187 | 1.77 | 1.0675 | 25.64 |
| 0 | 188 | 1.77 | 1.0733 | 25.89 |

Highest iout over settled full scale at tt:

| From | To | Settling (us) | Peak / full scale | Glitch (LSB us) |
|---|---|---|---|---|
| 0 | 255 | 1.65 | 1.5193 | 45.81 |
| 1 | 255 | 1.65 | 1.5175 | 45.71 |
| 2 | 255 | 1.65 | 1.5157 | 45.6 |
| 3 | 255 | 1.65 | 1.5140 | 45.49 |
| 0 | 254 | 1.65 | 1.5125 | 45.48 |
| 4 | 255 | 1.65 | 1.5119 | 45.37 |
| 1 | 254 | 1.65 | 1.5119 | 45.46 |
| 5 | 255 | 1.65 | 1.5102 | 45.27 |
| 2 | 254 | 1.65 | 1.5090 | 45.26 |
| 6 | 255 | 1.65 | 1.5084 | 45.16 |

Largest glitch impulse at tt:

| From | To | Settling (us) | Peak / full scale | Glitch (LSB us) |
|---|---|---|---|---|
| 0 | 255 | 1.65 | 1.5193 | 45.81 |
| 1 | 255 | 1.65 | 1.5175 | 45.71 |
| 2 | 255 | 1.65 | 1.5157 | 45.6 |
| 3 | 255 | 1.65 | 1.5140 | 45.49 |
| 0 | 254 | 1.65 | 1.5125 | 45.48 |
| 1 | 254 | 1.65 | 1.5119 | 45.46 |
| 4 | 255 | 1.65 | 1.5119 | 45.37 |
| 5 | 255 | 1.65 | 1.5102 | 45.27 |
| 2 | 254 | 1.65 | 1.5090 | 45.26 |
| 3 | 254 | 1.65 | 1.5084 | 45.24 |

### ss_cold

Slowest settling to 1 LSB at ss_cold:

| From | To | Settling (us) | Peak / full scale | Glitch (LSB us) |
|---|---|---|---|---|
| 0 | 182 | 2.27 | 0.9343 | 24.5 |
| 0 | 183 | 2.27 | 0.9397 | 24.73 |
| 0 | 184 | 2.27 | 0.9455 | 25 |
| 0 | 185 | 2.27 | 0.9509 | 25.24 |
| 0 | 186 | 2.27 | 0.9564 | 25.48 |
| 0 | 187 | 2.27 | 0.9619 | 25.72 |
| 0 | 188 | 2.27 | 0.9675 | 25.98 |
| 0 | 189 | 2.27 | 0.9730 | 26.22 |
| 0 | 190 | 2.27 | 0.9785 | 26.47 |
| 0 | 191 | 2.27 | 0.9840 | 26.71 |

Highest iout over settled full scale at ss_cold:

| From | To | Settling (us) | Peak / full scale | Glitch (LSB us) |
|---|---|---|---|---|
| 0 | 255 | 2.11 | 1.3940 | 47.08 |
| 1 | 255 | 2.11 | 1.3926 | 47.02 |
| 2 | 255 | 2.11 | 1.3912 | 46.96 |
| 3 | 255 | 2.11 | 1.3898 | 46.91 |
| 4 | 255 | 2.11 | 1.3883 | 46.84 |
| 0 | 254 | 2.12 | 1.3872 | 46.73 |
| 5 | 255 | 2.11 | 1.3869 | 46.78 |
| 1 | 254 | 2.12 | 1.3866 | 46.78 |
| 6 | 255 | 2.11 | 1.3855 | 46.71 |
| 2 | 254 | 2.12 | 1.3844 | 46.61 |

Largest glitch impulse at ss_cold:

| From | To | Settling (us) | Peak / full scale | Glitch (LSB us) |
|---|---|---|---|---|
| 0 | 255 | 2.11 | 1.3940 | 47.08 |
| 1 | 255 | 2.11 | 1.3926 | 47.02 |
| 2 | 255 | 2.11 | 1.3912 | 46.96 |
| 3 | 255 | 2.11 | 1.3898 | 46.91 |
| 4 | 255 | 2.11 | 1.3883 | 46.84 |
| 5 | 255 | 2.11 | 1.3869 | 46.78 |
| 1 | 254 | 2.12 | 1.3866 | 46.78 |
| 0 | 254 | 2.12 | 1.3872 | 46.73 |
| 6 | 255 | 2.11 | 1.3855 | 46.71 |
| 3 | 254 | 2.12 | 1.3838 | 46.67 |

### Run

`python3 model/step_search.py -j 6`, with iref = 0.99206 uA and each file's own vdda:

| Corner | Parameter file |
|---|---|
| tt | `model/params/khaviq_tt.txt` |
| ss_cold | `model/params/khaviq_ss_cold.txt` |

The search took 10.2 minutes on 6 processes (54.1 minutes of simulation in 16 runs of Icarus).

<!-- end of step search -->
