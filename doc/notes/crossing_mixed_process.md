# Headroom at the sf and fs crossings

In this kit's models fs has the slow nfet and the fast pfet, and sf the fast nfet and the slow pfet. The mixed corners move the driver's diode voltage on iout and the pfet thresholds of the unit in opposite directions. Msw has its gate at vssa when on, so its source sits about one V_SG above vssa and its margin is roughly its own |V_T| plus part of its overdrive, less V(iout). At fs the fast pfet lowers that V_SG while the slow nfet raises the diode on iout, and heat lowers the threshold further. At sf the slow pfet needs a larger V_SG for Ms as well as for Msw, and at low supply and −20 °C with high resistance Ms is left with the least V_SD.

The eight crossings are sf and fs at vdda 1.62 and 1.98 V and at −20 and 85 °C, with vccd at the other end of its range. The cold crossings take high R and C with the resistor factor 1.12, and the hot ones low R and C with 0.87, as in `crossings/khaviq_crossings.toml`. Every run simulates the extracted array with its resistor lengths scaled.

```
BENCHES="fullscale loop powerdown vccdoff" CORNERS=sf_cold_lowv,sf_cold_highv,sf_hot_lowv,sf_hot_highv,fs_cold_lowv,fs_cold_highv,fs_hot_lowv,fs_hot_highv JOBS=2 bash crossings/run.sh
BENCHES=dac CORNERS=fs_cold_highv,sf_cold_lowv JOBS=1 bash crossings/run.sh
```

## Headroom and full scale

Margins are V_DS above the larger of V_DS,sat and 4kT/q, in mV, from the fullscale bench.

| Crossing | vdda | Temperature | Headroom | Ms | Msw | Pair | OTA output | Tail | error_pct | supply_change_pct |
|---|---|---|---|---|---|---|---|---|---|---|
| sf_cold_lowv | 1.62 V | −20 °C | **91.9** | **91.9** | 284.8 | 124.5 | 104.2 | 171.3 | −0.151 | 0.049 |
| sf_cold_highv | 1.98 V | −20 °C | 172.5 | 395.2 | 338.5 | 479.8 | 464.6 | 172.5 | −0.102 | 0.049 |
| sf_hot_lowv | 1.62 V | 85 °C | 172.1 | 190.6 | 181.7 | 314.0 | 316.0 | 172.1 | +0.008 | 0.015 |
| sf_hot_highv | 1.98 V | 85 °C | 172.9 | 490.4 | 238.7 | 670.7 | 676.3 | 172.9 | +0.023 | 0.015 |
| fs_cold_lowv | 1.62 V | −20 °C | 135.2 | 179.6 | 135.2 | 205.4 | 187.2 | 174.0 | −0.107 | 0.116 |
| fs_cold_highv | 1.98 V | −20 °C | 175.0 | 484.7 | 187.5 | 560.5 | 547.2 | 175.0 | +0.009 | 0.116 |
| fs_hot_lowv | 1.62 V | 85 °C | **32.1** | 277.7 | **32.1** | 398.2 | 399.0 | 174.6 | +0.0004 | 0.112 |
| fs_hot_highv | 1.98 V | 85 °C | **87.8** | 580.2 | **87.8** | 754.9 | 758.7 | 175.4 | +0.112 | 0.112 |

Three crossings miss the 100 mV of the headroom row: Msw at fs, 85 °C at both supplies (32.1 and 87.8 mV) and Ms at sf, −20 °C, 1.62 V (91.9 mV, with the OTA output at 104.2 mV next). Every device is still in saturation there, so the full-scale error stays within 0.16% and the supply change within 0.12%. Ms's margin at sf_cold_lowv is lower than the 105.5 mV of the earlier single-corner estimate, because these runs apply the resistor factor 1.12 to the extracted array.

## Loop

| Crossing | pm_deg, code 0 | pm_deg, code 255 | Crossover, code 0 | Crossover, code 255 |
|---|---|---|---|---|
| sf_cold_lowv | 83.6 | 74.6 | 144.8 kHz | 240.8 kHz |
| sf_cold_highv | 83.2 | 73.9 | 149.3 kHz | 250.0 kHz |
| sf_hot_lowv | 69.9 | 62.1 | 273.4 kHz | 367.9 kHz |
| sf_hot_highv | 69.7 | 61.7 | 278.1 kHz | 375.2 kHz |
| fs_cold_lowv | 83.1 | 74.0 | 149.0 kHz | 247.4 kHz |
| fs_cold_highv | 83.0 | 73.6 | 152.3 kHz | 253.3 kHz |
| fs_hot_lowv | 70.0 | 62.6 | 270.7 kHz | 358.9 kHz |
| fs_hot_highv | 69.9 | 62.2 | 274.7 kHz | 367.2 kHz |

The phase margin holds the 55° limit everywhere, with 61.7° at least, but the hot crossings sit below the 65° that the plan budgets. The crossover at code 0 stays below 250 kHz at every cold crossing, as at ss_cold (listed as `crossover_budget`).

## Power-down

The core's power-down current stays at or below 1.01 nA (sf_hot_highv), its change with iref at or below 0.028 nA, and gbus within 0.0015 mV of vdda. With vccd absent the macro draws at most 18.9 nA (sf_hot_highv), the level shifters at most 0.54 nA, and iout stays below 0.083 LSB. en clears within 2.1 ns of a latch started in the wrong state.

## Whole macro

The dac bench ran at the two crossings that the review names, fs at 1.98 V, −20 °C and sf at 1.62 V, −20 °C.

| Figure | fs_cold_highv | sf_cold_lowv |
|---|---|---|
| wakeup_us | 12.61 | 12.88 |
| peak_ratio | 1.293 | 1.177 |
| step_peak_ratio | 1.293 | 1.177 |
| iout_lowest_ua | −0.609 | −0.348 |
| glitch_carry_up_lsb_us | 23.0 | 51.0 |
| glitch_carry_down_lsb_us | 20.4 | 35.5 |
| step_settle_us (64 to 191) | 2.28 | 2.74 |
| ready_error_lsb | 0.026 | 0.101 |
| code_error_lsb | 0.044 | 0.044 |
| iq_ua | 7.74 | 7.51 |

Every figure meets its row but the carry glitch, which is open at every corner (note on the carry glitch). At sf_cold_lowv it reaches 51.0 LSB·µs against 39.3 at ss_cold, because the slow pfet switches and the high resistance widen the gap between the units that stop and those that start.

## Status

The headroom misses stay as they are. The mend is a biased on-level for the switch gate in place of vssa, which changes the drivers, so it waits for the design step that reviews it. Resizing Msw alone can't mend both fs at 85 °C and sf at −20 °C.
