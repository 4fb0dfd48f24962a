# Turn-off charge injection and code-step recovery

The first switch drivers pulled each switch gate up through a minimum-length pfet in about a nanosecond, while their long pull-downs took up to a microsecond. When units switched off, the channel charge of Msw (pfet_01v8 1/8 µm) left through the drain into iout. The dac bench read peaks of 226 µA at tt and 270 µA at ff_hot for the step from code 255 to 0, 3.4 to 8.6 times full scale, and iout reversed to between −2 and −6 µA at most steps. At 127 to 128, bits 0 to 6 switched off in about 10 ns while bit 7 took up to a microsecond to switch on, so iout fell to nearly zero and the code step took 3.9 µs to settle at ss_cold.

## Fix

Msw is now 0.42/3.36 µm. W/L stays 1/8, so V_SG and the cascode margin are almost unchanged, and the gate area, and with it the channel charge, is a sixth of what it was.

Each driver is a small inverter (pfet and nfet 0.42/0.5) that drives its switch gates through 150 µm of res_xhigh_po (about 1 MΩ). Bits 0 to 6 carry a pfet_01v8 pad on swb, source, drain and body at vdda, with the gate area of 128 − 2^k switches, so every bit sees the load of bit 7. Every edge then has the same RC shape in both directions, and the pad inverts below the same gate voltage as the switches it stands in for. A step that turns some units off and others on, such as 127 to 128, trades their currents at the same time.

The resistor sets a trade between corners. A slower edge lowers the kick that the units' sources return to gbus when they switch on, which binds at ff_hot, and a faster edge lets the last code step settle within its 4.5 µs hold at ss_cold, where the switches need their gate within about 0.1 V of ground to conduct fully. With 260 µm the release peak at ff_hot was 1.55 times full scale, but code_error_lsb at ss_cold rose to 2.08 LSB. With 200 µm it was 1.52 LSB. 150 µm is the longest resistor that meets the function row at ss_cold.

## Results

Figures from the dac bench, `signoff sim signoff/khaviq.toml dac --corner CORNER --samples 0`. The peak is the highest iout from the release on, over the settled full-scale current. Settling is the time after each change of the switches until iout stays within 1 LSB of the value it settles to.

| Corner | Highest iout over full scale | Lowest iout | Release to 255 | 255 to 0 | 0 to 1 | 1 to 127 | 127 to 128 | 128 to 170 | 170 to 85 | 85 to 255 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.62 (release) | −0.13 µA | 2.91 µs | 1.00 µs | 0 | 2.95 µs | 1.14 µs | 2.27 µs | 1.43 µs | 2.38 µs |
| ss_cold | 1.45 (release) | −0.08 µA | 3.45 µs | 0.83 µs | 0 | 3.45 µs | 2.75 µs | 2.85 µs | 1.22 µs | 2.97 µs |
| ff_hot | 1.77 (release) | −0.19 µA | 2.69 µs | 1.13 µs | 0 | 2.58 µs | 1.98 µs | 1.92 µs | 1.44 µs | 2.02 µs |

The step from 255 to 0 now peaks at 1.01 times full scale at every corner, and 127 to 128 at 1.30 (ff_hot). The worst settling is 3.45 µs, at ss_cold for the release and for 1 to 127. The release peak stays above 1.6 times full scale at tt (1.62) and ff_hot (1.77), because the kick that the units' sources return to gbus at release, and not the switches' own charge, sets it there. The same runs meet every row of the dac bench: wakeup_us 13.35, 13.90 and 13.13, code_error_lsb 0.33, 1.03 and 0.15, ready_error_lsb 0.055, 0.065 and 0.042, iq_ua 5.37, 5.17 and 5.60, ipd_na 0.60, 0.52 and 1.86 (tt, ss_cold, ff_hot).

Other trials were made on a core-only step bench that is not kept. They used nfet pads, which slow the edge where the switches are still off at ss_cold, a diode-connected pfet that speeds the first part of the fall, and a pull-down that takes over below a trip point. None moved the trade, and the last one raised the release peak at ss_cold to 3.2 times full scale.

## On the extracted array

The drawn array adds wiring to every switch line, from 63 fF on swb0 to 1188 fF on swb7 (`signoff extract signoff/khaviq_array.toml khaviq_array`). With the 150 µm resistors, bit 7's edge became about twice as slow as bit 0's, and the dac bench on the extracted array missed the function row: 2.45 LSB at tt and 14.3 LSB at ss_cold, where the step from 127 to 128 and the step from 1 to 127 were still moving at the end of their 4.5 µs holds.

At ss_cold a switch conducts only once its gate is below about 0.3 V (vdda 1.62 V less I·R, Ms's saturation voltage and Msw's V_SG of 1.21 V). A switch whose gate rises through a resistor stops conducting after a fifth of the time constant, and one whose gate falls starts only after about 1.7 time constants, so at 127 to 128 iout drops to a few LSB before bit 7 arrives, and the loop then recovers from both kicks at its ss_cold crossover. Only a shorter time constant closes that gap.

The pads of bits 0 to 6 now also carry the difference between their wiring and swb7's, as pfet gate area at 8.2 fF/µm², so that every bit has the same load on the drawn array. Each variant below was run with `signoff sim signoff/khaviq.toml dac --corner ss_cold,ff_hot --samples 0` on the extracted array. Split variants have separate resistors from the driver's pfet (up) and nfet (down) to the switch gates.

| Resistor | Pads | code_error_lsb at ss_cold | Step settling at ss_cold | Highest iout over full scale at ff_hot |
|---|---|---|---|---|
| 150 µm | switch gates only | 14.3 LSB | not settled (1 to 127, 127 to 128) | 1.51 |
| 150 µm | with wiring | 17.7 LSB | not settled | 1.52 |
| 100 µm | with wiring | 5.12 LSB | not settled | 1.70 |
| 75 µm | with wiring | 2.38 LSB | not settled (127 to 128) | 1.84 |
| 75 µm down, 150 µm up | with wiring | 1.54 LSB | 3.56 µs | 1.83 |
| 50 µm down, 150 µm up | with wiring | 0.80 LSB | 3.25 µs | 2.02 |
| 50 µm | with wiring | 0.82 LSB | 3.39 µs | 2.03 |

The kept drivers have 50 µm (about 0.3 MΩ) both ways and the wiring pads. They meet the function row at every corner on the extracted array, and the release peak stays at 1.9 to 2.0 times full scale, so the peak row is listed as pending. A lower peak at release needs a smaller kick from the units' sources or a faster loop at ss_cold, and neither is in the drivers.
