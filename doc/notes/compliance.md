# Output compliance

The driver's diode sets V(iout), so the macro must hold its current while that voltage rises above the 4/1 driver's full-scale voltage V_fs. The compliance voltage is the highest V(iout) at which iout stays within 0.5 LSB of its value at V_fs, with 1 LSB = iout(V_fs)/255 at code 255 of the same corner. Codes 255 and 128 are measured, both against the V_fs of code 255. Code 255 carries the highest current, so it sets V_fs and the largest drop across every Msw. Code 128 is bit 7 alone, whose units see that voltage while the other bits are off.

`benches/compliance.sp` finds V_fs from an operating point with the fixture's 4/1 diode, then disconnects the diode and forces V(iout) through 100 Ω. The output resistance comes from two DC points 20 mV either side of V_fs. The curve comes from a slow transient ramp of V(iout) from 0 V to vdda at code 255 and then at code 128, 20 ms each. The bench also feeds the corner's full-scale current to nfet_01v8 diodes of W/L = 4/1 to 0.5/1 and prints each one's room below the lower compliance voltage of the two codes.

```
signoff sim signoff/khaviq.toml compliance --corner tt --samples 0
BENCHES=compliance JOBS=3 bash crossings/run.sh
```

## Results

| Corner | V_fs | Compliance, 255 | Compliance, 128 | compliance_margin_mv | R_out at V_fs, 255 | R_out at V_fs, 128 |
|---|---|---|---|---|---|---|
| tt | 0.835 V | 1.257 V | 1.360 V | 421.6 | 374 MΩ | 688 MΩ |
| ss_cold | 0.861 V | 1.216 V | 1.277 V | 354.9 | 265 MΩ | 483 MΩ |
| ff_hot | 0.806 V | 1.233 V | 1.361 V | 426.5 | 374 MΩ | 686 MΩ |
| ff_hot_lowv | 0.806 V | 1.116 V | 1.202 V | 309.6 | 111 MΩ | 220 MΩ |
| ss_hot | 0.845 V | 1.148 V | 1.228 V | 303.6 | 94 MΩ | 187 MΩ |
| tt_lowv | 0.835 V | 1.185 V | 1.259 V | 350.4 | 220 MΩ | 421 MΩ |
| fs_hot_lowv | 0.855 V | 1.095 V | 1.186 V | **240.3** | 26 MΩ | 53 MΩ |
| fs_hot_highv | 0.855 V | 1.206 V | 1.328 V | 350.9 | 207 MΩ | 378 MΩ |
| fs_cold_lowv | 0.872 V | 1.199 V | 1.269 V | 326.3 | 184 MΩ | 358 MΩ |
| fs_cold_highv | 0.873 V | 1.331 V | 1.465 V | 458.9 | 496 MΩ | 3.4 MΩ (see below) |
| sf_hot_lowv | 0.796 V | 1.157 V | 1.233 V | 361.7 | 210 MΩ | 403 MΩ |
| sf_hot_highv | 0.796 V | 1.280 V | 1.396 V | 484.4 | 547 MΩ | 959 MΩ |
| sf_cold_lowv | 0.814 V | 1.236 V | 1.282 V | 421.9 | 284 MΩ | 588 MΩ |
| sf_cold_highv | 0.814 V | 1.406 V | 1.526 V | 591.9 | 939 MΩ | 10 MΩ (see below) |

The other crossings (ff_hot_rhigh, ff_hot_rlow, tt_rhigh, tt_rlow, ff_cold_lowv, ss_cold_rhigh, ss_cold_rlow) keep 353 to 441 mV. Every corner and crossing keeps the 100 mV of the row, with 240 mV at fs_hot_lowv at least. The compliance holds even where Msw has only 32 mV above saturation (note on the mixed-process crossings), because Ms in weak inversion keeps its current while Msw leaves saturation and its source rises. Msw's margin shows as the low output resistance there instead (26 MΩ at code 255).

## Driver density

Room of each driver diode at full scale below the lower compliance voltage, in mV.

| Corner | 4/1 | 3/1 | 2/1 | 1.5/1 | 1/1 | 0.5/1 |
|---|---|---|---|---|---|---|
| tt | 422 | 381 | 308 | 243 | 126 | −131 |
| ss_cold | 355 | 319 | 249 | 186 | 70 | −175 |
| ff_hot | 427 | 380 | 302 | 233 | 113 | −164 |
| fs_hot_lowv | 240 | 191 | 107 | 32 | −103 | −412 |
| ss_hot | 304 | 254 | 167 | 89 | −54 | −378 |

A driver of W/L = 2/1 keeps 100 mV at every corner and crossing (107 mV at fs_hot_lowv). At the three sign-off corners alone, 1.5/1 keeps it (186 mV at ss_cold).

## Failures met

A DC sweep of V(iout) first stood in for the ramp. At sf_hot_highv it restarted from scratch at about 30 of its points, and from 0.16 to 0.44 V at code 128 it settled on the loop's false state, with iout near 1 µA, gbus at 1.33 V and a node of the OTA mirror's resistor at −496 V, which the rail check caught. A transient ramp never restarts, so the bench ramps instead, slowly enough that the current into the output's capacitance stays far below the band.

The ramp's current at V_fs is within 0.26 LSB of the operating point's at every corner (fs_ramp_lsb), and each compliance voltage is taken against the ramp's own current at V_fs. At tt the ramp's compliance agrees with a DC sweep's to within 1.3 mV. At ss_cold and ff_hot, DC sweeps made with other control sequences gave compliance voltages from 1.19 to 1.30 V at code 255 where the ramp gives 1.216 V, and identical netlists gave operating points 10 nA apart. The figure therefore carries an uncertainty of a few tens of mV, far inside the margin. At fs_cold_highv and sf_cold_highv the two DC points at code 128 gave 3.4 and 10 MΩ, which is not credible beside 378 to 959 MΩ at the neighbouring crossings, so one of the points took another solution within the 2-LSB check. Those two output resistances should not be quoted.
