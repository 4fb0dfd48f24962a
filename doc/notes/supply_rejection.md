# Supply rejection above the loop's crossover

The psrr bench puts 1 V of AC on vdda with the loop closed at codes 255 and 128 and reads iout per volt. On the landed array iout moved by 23 µA/V at 4 MHz, and gbus differed from vdda by 6 to 7% of the ripple, so the plan took gbus as the cause below 4 MHz and asked for 8 µA/V from 100 kHz to 4 MHz.

## First repair: gbus alone

With 10 pF from gbus to vdda (note on the turn-on overshoot) on the array extracted before its redraw, gbus followed vdda within 0.9% at 100 kHz and within 2.4 to 4.8% from 1 to 4 MHz, but iout still moved by 16.0 µA/V at 1 MHz and 19.4 µA/V at 4 MHz at tt. Doubling the capacitor to 20 pF gave 13.9 and 18.8. The unitsupply bench holds gbus on vdda's ripple exactly, so that no gbus repair can do better, and read 38.8 µA/V at 4 MHz for 255 units: the unit itself carried vdda into iout. The drain of Ms sits in the vdda n-well, and with the iout wiring that ran beside the vdda straps (381 fF extracted) this took iout's direct term to 0.70 to 0.92 pF.

## Second repair: the redraw

The redrawn array keeps iout and the switch lines off the vdda straps (straps on metal4 over a vssa shield, iout to vdda down to 95 fF extracted), and Msw is now 0.42/7.5 µm. On it, with 15 µm driver resistors, the direct term is 0.19 to 0.24 pF at 4 MHz, and iout moves by 4.8 µA/V at 4 MHz at tt. What is left peaks between 1 and 2 MHz, above the loop's crossover (160 to 340 kHz), where the loop no longer corrects gbus and its phase has turned: gbus departs from vdda by 3 to 3.5% there, and the gain from gbus to iout at code 255 turns that into 10 to 15 µA/V.

| Attempt | Band peak, 100 kHz to 4 MHz | At 4 MHz | Run |
|---|---|---|---|
| Redrawn array, 10 pF from gbus to vdda, 15 µm driver resistors | 11.2 / 10.0 / 12.7 µA/V | 4.8 / 4.6 / 6.2 µA/V | psrr at tt, ss_cold, ff_hot |
| 15 pF, 15 µm | 10.1 (tt), 11.6 (ff_hot) µA/V | 4.6, 5.8 µA/V | psrr at tt and ff_hot, 11 more capacitor gates in copies of the netlists |
| 20 pF, 15 µm | 9.5 (tt), 10.8 (ff_hot) µA/V | 4.4, 5.5 µA/V | the same with 22 more gates |
| 10 pF, 11 µm driver resistors (taken) | 13.2 / 12.1 / 14.8 µA/V | 5.7 / 4.5 / 7.7 µA/V | signoff run, psrr |

More capacitance helps slowly, because the crossover falls with it (code 0 at tt from 201 to 176 and 156 kHz), which the plan already misses at ss_cold. Below the crossover the loop corrects gbus, and the replica, whose units carry the same direct term as the array's, makes the loop cancel that term too. The driver's resistor holds each switch line to vssa, and a shorter one holds it harder against the ripple that the n-well carries, so 11 µm, taken for the carry glitch (note on the carry glitch), reads about 15% more than 15 µm. Meeting 8 µA/V up to 4 MHz needs the loop's correction to reach about 2 MHz, a crossover about six times today's, which takes OTA current and gbus capacitance beyond the 10 µA active limit. The row psrr stays on the pending list. The datasheet gives the curve and asks for vdda filtering above 500 kHz.
