# Full-scale spread

With the first sizes the full-scale error had σ = 1.85% over the 30-sample mismatch run at tt, so mean ± 3σ reached −6.1% and +4.9% against the ±3% limit. The error is the OTA's input-referred offset times Dr's gm/I (7.4 per volt at tt, so 1 mV moves full scale by 0.74%), plus the replica's eight units against the array's 255, which adds σ(unit)·√(1/8 + 1/255) = 0.36% at σ(unit) = 1.01%. The kit draws only threshold mismatch for these devices (σ_VT = 5.456 mV·µm for nfet_01v8_lvt, 3.356 mV·µm for nfet_01v8, 5.856 mV·µm for pfet_01v8) and 4.64%·µm for the body of res_xhigh_po, each over √(W·L). The table gives each offset term, as σ of the difference of the two sides, for the first sizes and the new ones.

| Source | First size | Offset | New size | Offset |
|---|---|---|---|---|
| OTA pair, nfet_01v8_lvt | 8/2 | 1.93 mV | 24/4 | 0.79 mV |
| Dr and Dref, nfet_01v8 | 2/16 | 0.91 mV | 2.5/20 | 0.71 mV |
| OTA mirror, pfet_01v8 and res_xhigh_po | 64/0.5, 0.35 × 6.7 µm | 1.31 mV | 96/0.75, 2.85 × 68.66 µm | 0.34 mV |
| Sum | | 2.5 mV, σ(fs) 1.88% | | 1.11 mV, σ(fs) 0.90% |

The mirror's term is its current mismatch, (gm/I)·σ_VT/(1 + gm·R) for the pfet and σ_R·gm·R/(1 + gm·R) for the resistor (gm·R = 1.45), divided by the pair's gm/I. The 0.35 µm resistor was the largest part of it. The 2.85 µm resistor keeps the same value (49 kΩ), so the mirror's I·R and the cancellation of the systematic offset are unchanged. Dr keeps W/L = 8/255 of the driver's 4/1 at L = 20 µm, the longest length the nfet_01v8 model bins cover.

## Results

All runs are `signoff sim signoff/khaviq.toml BENCH --corner CORNER` on the schematic, with `--samples 30` for the mismatch run at tt and `--samples 0` elsewhere.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Full-scale error, nominal (fullscale) | −0.06% | −0.11% | +0.01% |
| Full-scale error over 30 samples, mean and σ (fullscale) | −0.34%, 0.74% | | |
| Mean − 3σ and mean + 3σ (row fs_3sigma) | −2.56%, +1.89% | | |
| Headroom, smallest margin (fullscale) | 198 mV (tail) | 129 mV (OTA output) | 200 mV (tail) |
| Supply change (fullscale) | 0.024% | 0.064% | 0.076% |
| Phase margin, code 0 and 255 (loop) | 81.4°, 62.9° | 85.3°, 67.1° | 76.3°, 58.1° |
| Crossover, code 0 and 255 (loop) | 201, 438 kHz | 154, 390 kHz | 258, 485 kHz |
| DNL and INL, nominal sample (linearity) | 0.003, 0.002 LSB | 0.030, 0.020 LSB | 0.026, 0.014 LSB |
| Wake-up, ready error, iq (dac) | 13.0 µs, 0.001 LSB, 5.14 µA | 12.7 µs, 0.001 LSB, 4.92 µA | not run |

The 30 fixed seeds give σ = 0.74%, below the 0.90% that the table above predicts. Forty further seeds (the deck of the run's first sample with `.option seed` set to 1001 to 1040), run by hand in ngspice at tt, give σ = 0.82% about a mean of +0.02%. Note that a σ from 30 samples is itself uncertain by about 13%. The tail and its bias branch keep their sizes. An operating point of the fullscale deck at tt, run by hand, gives a tail current of 3.29 µA against 3.36 µA with the first sizes, and iq at tt is 5.14 µA against the 6 µA budget.

## Attempts

Every attempt below has the new Dr and the 2.85 µm mirror resistor unless it says otherwise. Each figure comes from the same commands as the results, on that attempt's schematic. An entry with a MIM capacitor on gbus has different mismatch draws, because the capacitor takes one.

| # | Pair | Mirror pfet | Other | σ(fs), mean | Lowest phase margin | Crossover at ss_cold, code 0 | Outcome |
|---|---|---|---|---|---|---|---|
| 1 | 32/4 | 64/0.5 | resistor 1.41 × 33.28 µm | 0.79%, −0.50% | 54.96° (ff_hot) | 159 kHz | phase margin below 55° |
| 2 | 24/4 | 128/1 | | 0.73%, −0.27% | 56.3° (ff_hot) | 154 kHz | pm held by 1.3° |
| 3 | 20/4 | 96/0.75 | | 0.77%, −0.34% | 60.7° (ff_hot) | 151 kHz | crossover missed |
| 4 | 40/2 | 96/0.75 | | 0.76%, −0.35% | 59.4° (ff_hot) | 173 kHz | crossover missed |
| 5 | 56/1.5 | 96/0.75 | | 0.73%, −0.33% | 58.8° (ff_hot) | 181 kHz | crossover missed |
| 6 | 56/1.5 | 96/0.75 | 3 pF MIM on gbus | 0.88%, −0.09% | 64.95° (ff_hot) | 158 kHz | crossover missed |
| 7 | 64/2 | 96/0.75 | 4 pF MIM on gbus | 0.83%, −0.10% | 61.8° (ff_hot) | 151 kHz | headroom 89 mV at ss_cold |
| 8 | 28/4.5 | 96/0.75 | 4 pF MIM on gbus | 0.83%, −0.10% | 62.6° (ff_hot) | 131 kHz | crossover lower |
| 9 | 24/4 | 96/0.75 | | 0.74%, −0.34% | 58.1° (ff_hot) | 154 kHz | kept |

Attempt 8 with 2 and 3 pF gave 59.0° at 142 kHz and 60.9° at 136 kHz. A wider pair (W/L 20 and above) raises gm/I toward its weak-inversion limit, but lowers V_GS, so the OTA's output floor rises toward gbus at ss_cold: at W/L 32 the margin was 89 mV, at W/L 10 it was 113 mV and at W/L 6 it is 129 mV.

## What limits the loop

The matching and the loop compete for the capacitance on rep. For a given offset, the pair and Dr need a gate area, and their gate capacitance (440 fF and 280 fF at tt) sits on rep, whose pole is Dr's gm (7.4 µS) over that capacitance. The cheapest split between the two is close to the one built. At ff_hot, code 255, each 100 fF on rep costs about 2.3° of phase margin. A hand run of the loop deck at ff_hot with the pair's copied capacitance removed and Dr shrunk to 0.5/4 still gives only 73° there, because the mirror and the replica's own nodes take the rest.

The crossover at ss_cold, code 0, is set by the pair's gm over the array's gate capacitance on gbus (about 31 pF with every switch off). The tail and its bias branch are already at the 4 µA budget, and the pair's gm/I is held near 22 by the headroom of the OTA's output at ss_cold. The crossover at ff_hot, code 255, is 3.1 times that at ss_cold, code 0. The array presents less capacitance while conducting (a factor of 2.2 between the codes at tt), and the fast, hot corner adds a factor of 1.7 at code 0. A crossover of 250 kHz at ss_cold therefore means about 780 kHz at ff_hot. By a rough estimate, 55° there needs a rep pole near 3 MHz, which allows about 0.36 pF on rep, the capacitance of the first sizes with their 1.85% spread. A MIM capacitor on gbus buys phase margin only by lowering every crossover, and it slows the slew of gbus at wake-up by C·ΔV/I_tail (an estimated 1 µs for 4 pF) while ready rises at a fixed count, so the kept design has none. No dac run was made with a capacitor on gbus.

The 250 kHz budget needs less gate capacitance per unit on gbus, more tail current than the budget allows, or more current in Dr. None of these is in the OTA or the diodes.

## After the gate-bus repair

Scaling the OTA's tail and mirror by 1.8 for the stiffer gbus (note on the turn-on overshoot) left the pair at 24/4 µm with 1.8 times its current, and the spread over the 30 samples at tt rose from σ 0.80% to 0.94%, mean − 3σ −2.91% against the −3% limit (`signoff run signoff/khaviq.toml`, row fs_3sigma). A pair scaled with its current to 43.2/4 µm brought σ to 0.86%, but its gate capacitance on rep cut the phase margin at ff_hot from 64.4° to 55.7°, against the 55° limit (fullscale with 30 samples and loop at tt, ss_cold and ff_hot, on a copy of the netlists), so the pair stays at 24/4 µm.

## Other seeds

A review ran 100 mismatch samples at tt with seeds that the project does not use and found σ = 0.92% and a mean ± 3σ of −2.71 to +2.84%, against the ±3% of the row fs_3sigma and the project's −2.91 to +2.72% over its own 30 samples. No change was found in this stage that restores margin without costing the phase margin at ff_hot or the headroom, so the pair stays at 24/4 µm.
