# Loop crossover at code 0

The first OTA (nfet_01v8_lvt pair W/L = 4/4, 3 µA tail) crossed over at 93 kHz at code 0 and 212 kHz at code 255 at tt. With every switch off, the units' sources rise to vdda and their gates present about 0.4 of C_ox·W·L to gbus, against 0.3 while conducting, so gbus carried 31 pF at code 0.

The pair was widened to W/L = 8/2 (gm/I near 20 per volt), the tail raised to 4 µA and the unit's Ms reduced from 20 to 16 µm². Crossover is now 195 kHz at code 0 and 440 kHz at code 255 at tt, and 152 kHz at code 0 at ss_cold, which is still below the 250 kHz that the budget asks at the slowest corner. The wake-up limit is met at every corner with this crossover.

The pair was later enlarged to W/L = 24/4 for matching (see the note Full-scale spread). Crossover at code 0 is now 201 kHz at tt and 154 kHz at ss_cold, and the phase margin at code 255 is 58.1° at ff_hot, where the larger gate capacitance on rep costs the most.
