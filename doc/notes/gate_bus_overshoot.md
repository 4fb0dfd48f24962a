# Turn-on overshoot through the gate bus

A step that turns most of the array on after ready, such as 0 to 255, lifted iout to 1.9 times full scale at tt and 2.05 at ff_hot for about a microsecond, while the dac bench's step list held no such step and read 1.44. The units that turn on pull gbus down through their gate-drain capacitance as their drains fall from vdda, and the OTA's 3.3 µA tail had to restore about 10 pF of gbus, 1.5 pF of it extracted wiring to the substrate. The release is the same step from code 0 and overshot the same way.

## Fix

- gbus gets 10 pF to vdda: 22 pfet_01v8_lvt of 8/8 µm in the array, gate on gbus, channel and well on vdda. gbus sits 0.6 to 1.1 V below vdda, past the lvt threshold, so the channel is inverted at every corner.
- The OTA's tail and mirror are scaled by 1.8 (tail 57.6 µm, mirror pfets 172.8 µm, mirror resistors res_xhigh_po_5p73 of 76.7 µm), so that slew and crossover follow the larger capacitance. The active current rises from 5.1 to 7.8 µA at tt, inside the 8 µA that the plan allows.
- Each bit's driver has a second inverter that follows the bit's input and drives 2^k MIM capacitors of 5.4 fF (1.5 × 1.5 µm) into gbus. It rises as the bit's units turn on and lifts gbus by about the charge that their gate-drain capacitance takes from it, and falls as they turn off.
- The driver's series resistor is 11 µm (63 kΩ) in place of 50 µm. With the charge cancelled on gbus, the resistor trades the turn-on peak and the lowest iout of a turn-off against the major carry's glitch (note on the carry glitch).
- Msw is 0.42/7.5 µm (W/L 1/18) in place of 0.42/3.36 µm, for the headroom at the crossing ss, 85 °C, 1.62 V, where 0.42/5.46 µm left 93 mV. The drivers' pads are resized for the longer gate and the redrawn array's switch lines.

## Resistor trade

dac bench at tt, ss_cold and ff_hot (figures in that order). The first three rows ran with Msw at 0.42/5.46 µm on the array extracted before its redraw, with Msw's length changed in the extracted netlist. The last two ran with Msw at 0.42/7.5 µm on the redrawn array.

| Msw, driver resistor | Highest iout over full scale | Lowest iout | Slowest step | 127 to 128 | 128 to 127 |
|---|---|---|---|---|---|
| 5.46 µm, 9 µm | 1.43 / 1.25 / 1.62 | −0.99 / −0.70 / −1.40 µA | 1.92 µs | 18.4 / 26.5 / 20.6 LSB·µs | 16.5 / 18.9 / 17.6 LSB·µs |
| 5.46 µm, 12 µm | 1.30 / 1.19 / 1.47 | −0.75 / −0.53 / −1.06 µA | 2.17 µs | 20.9 / 34.6 / 20.6 LSB·µs | 16.6 / 21.8 / 18.0 LSB·µs |
| 5.46 µm, 15 µm | 1.23 / 1.17 / 1.37 | −0.60 / −0.42 / −0.85 µA | 2.40 µs | 23.9 / 43.2 / 20.8 LSB·µs | 17.1 / 26.0 / 18.3 LSB·µs |
| 7.5 µm, 15 µm | 1.17 / 1.16 / 1.24 | −0.43 / −0.33 / −0.62 µA | 2.66 µs | 27.9 / 54.4 / 20.2 LSB·µs | 21.4 / 37.0 / 18.6 LSB·µs |
| 7.5 µm, 11 µm | 1.21 / 1.15 / 1.33 | −0.61 / −0.46 / −0.85 µA | 2.33 µs | 21.9 / 39.3 / 20.0 LSB·µs | 18.7 / 27.3 / 18.6 LSB·µs |

The gbus dip at release fell from 117 to 130 mV to 6 to 19 mV. With Msw at 5.46 µm only 15 µm met both peak_ratio (1.6) and iout_lowest (−1 µA) at every corner. The longer Msw loads each switch line more, so 11 µm gives about the same edge and meets both rows with the smallest carry glitch, and it was taken. The turn-on peak that is left is not gbus: it is the charge of the Ms drains, at vdda while their switches are off, which the switches pass into iout as they turn on.
