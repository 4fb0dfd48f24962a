# Khaviq model records

Written by `make model-records` (model/records.py) from the model with its parameters from the block runs of `signoff sim signoff/khaviq.toml model --corner CORNER`, array extracted. iref is 0.99206 uA, the current the core gets past the bench source's 100 Mohm. DNL and INL are from the model's settled current of each of the 256 codes (its static solution), endpoint line, in its LSB. The wake-up is the time from the fall of pd to the last exit of iout from 1 LSB of the code's settled current, over a wake-up at each of the 256 codes. The ready error is the largest distance of iout from the code's settled current from the rise of ready on, over the wake-ups and over the sweep, which samples iout at the rise of ready after each code.

| Corner | Full scale | Largest DNL | Largest INL | Slowest wake-up | Latest ready | Largest ready error (LSB) | Wake-ups more than 1 LSB off at ready | Steps more than 1 LSB off at ready |
|---|---|---|---|---|---|---|---|---|
| tt | 31.613 uA | +1.8e-05 at 1 | +0.00077 at 136 | 14.07 us at 80 | 15.38 us | 0.239 | none | none |
| ss_cold | 31.594 uA | +1.6e-05 at 1 | +0.0006 at 133 | 15.53 us at 139 | 15.38 us | 1.192 | 137, 138, 139, 140, 141, 142, 143, 144 | none |
| ff_hot | 31.625 uA | -4.6e-05 at 255 | +0.0012 at 124 | 12.95 us at 244 | 15.38 us | 0.040 | none | none |

Sweep errors reported by the model runs:

- none
