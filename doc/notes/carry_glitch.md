# Major-carry glitch above 16 LSB·µs

At 127 to 128 every unit switches: bits 0 to 6 (127 units) turn off while bit 7 (128 units) turns on, each through the same RC edge. A unit's switch conducts half its current at swb = 0.475 V at ss_cold, 0.735 V at tt and 1.025 V at ff_hot (one unit at the loop's gbus, swb swept), which is 29%, 41% and 52% of the swing. A rising RC edge passes 29% of its swing at 0.34 τ and a falling one at 1.24 τ, so at ss_cold the units that turn off stop about 0.9 τ before those that turn on start, and iout dips. At ff_hot the point sits at mid-swing and the two edges cross together. Above the higher settled current, the charge of the Ms drains of the units that turn on passes into iout, as in the step from 0 to 255. The glitch row holds the sum of both areas at 16 LSB·µs each way.

## Attempts

Figures are dac bench runs at tt, ss_cold and ff_hot (127 to 128, then 128 to 127, LSB·µs). The rows with Msw at 0.42/5.46 µm ran on the array extracted before its redraw.

| Attempt | 127 to 128 | 128 to 127 |
|---|---|---|
| Landed design, 50 µm driver resistors, no charge cancelling (review runs) | 60 / 122 / 25 | 14 / 56 / 30 |
| gbus repair, Msw at 0.42/5.46 µm, 9 µm driver resistors | 18.4 / 26.5 / 20.6 | 16.5 / 18.9 / 17.6 |
| gbus repair with 12 µm | 20.9 / 34.6 / 20.6 | 16.6 / 21.8 / 18.0 |
| gbus repair with 15 µm | 23.9 / 43.2 / 20.8 | 17.1 / 26.0 / 18.3 |
| Msw at 0.42/7.5 µm on the redrawn array, 15 µm | 27.9 / 54.4 / 20.2 | 21.4 / 37.0 / 18.6 |
| Msw at 0.42/7.5 µm on the redrawn array, 11 µm (taken, note on the turn-on overshoot) | 21.9 / 39.3 / 20.0 | 18.7 / 27.3 / 18.6 |

The gbus repair cut the glitch by three to five times, because gbus no longer moves at the carry, but no driver resistor meets 16 LSB·µs, and a faster edge, which narrows the gap, raises the turn-on peak and the turn-off's negative iout past their rows at ff_hot. Two more trials ran on scratch decks that are not kept. Separate pull-up and pull-down resistors, sized to align the conduction points at ss_cold, made the edges overlap at ff_hot (about 37 to 65 LSB·µs). An ideal delay of 40 or 80 ns on every turn-off edge closed most of the gap at ss_cold, but left about 11 to 24 LSB·µs above the higher current from the Ms drains' charge.

## Status

The rows carry_glitch_up and carry_glitch_down stay on the pending list with the figures of the design taken. Meeting them needs a switch whose turn-off waits for the turn-on of the others at every corner (make before break, with a replica of the switch's conduction), or fewer units switching at the carry (a thermometer-coded top segment). Both change the architecture. The ramp mode judges its carries by this impulse, and its own stage repairs them if its filtered rows miss.
