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
