# Wiring load of the drawn array

The first dac run on the extracted array at tt missed the function row: codes 128 and 255 were still settling at the end of their intervals, and code_error_lsb was 1.60 LSB against 0.13 LSB on the schematic. The new units of each step turned on about a microsecond later than on the schematic, and iout then overshot by up to 75 LSB. The rail check also read 90 mV, close to its 100 mV limit, and at ff_hot iout fell to −0.11 V when all switches turned on, which failed the rail check there.

The loads of the first layout caused it. gbus ran in the same band of metal2 tracks as iout and the switch lines, and every cell's gbus, swb and out strips crossed the whole band, so gbus coupled to iout by 410 fF and iout to the switch lines by 484 fF. Metal3 straps 15 µm wide covered every track and loaded gbus, iout and the switch lines against vdda. Each switch driver's slow pull-down then had more to discharge, and each switching step kicked gbus and iout harder.

gbus now has a track of its own over each cell's gate route, the band holds rep, iout, vssa and the switch lines with empty slots beside iout, each strip spans only the tracks it can take, and the straps are 6 µm wide. gbus carries 1.57 pF of wiring, 32 fF of it to iout and 114 fF to the switch lines, and iout couples to the switch lines by 155 fF. The dac bench at tt gives code_error_lsb = 1.05 LSB and a rail excursion of 13 mV, and at ff_hot a rail excursion of 35 mV. The strap resistance rose from 3.87 to 5.89 Ω, within its 10 Ω budget.

At ff_hot the extracted array still settles more slowly than the schematic one. The dac bench there gives code_error_lsb = 5.09 LSB and ready_error_lsb = 1.15 LSB, against 2.68 and 0.015 LSB for the same bench with the schematic array in the same tree, so the function row already fails at ff_hot without the layout and the ready_settled row fails because of it. The switch lines still carry up to 1.40 pF of wiring (swb7), which each driver's slow pull-down must discharge before its units turn on. Narrower tracks at the same pitch, or a switch driver that turns on faster at ff_hot, are the next steps. The active current at ff_hot (17.3 µA) is the same on both views, so it does not come from the array.

Both misses at ff_hot were mended later. The active current of 17.3 µA came from the switch drivers' inputs sitting between the rails with vccd at 1.62 V and vdda at 1.98 V, which the level shifters removed. The slow switch lines were mended in the drivers, whose pads now add the difference between each switch line's wiring and swb7's (note on switch charge injection). The dac bench on the extracted array then gives code_error_lsb = 0.17 LSB, ready_error_lsb = 0.007 LSB and iq = 5.46 µA at ff_hot (`signoff run signoff/khaviq.toml`).
