# Wiring load of the drawn array

The first dac run on the extracted array at tt missed the function row: codes 128 and 255 were still settling at the end of their intervals, and code_error_lsb was 1.60 LSB against 0.13 LSB on the schematic. The new units of each step turned on about a microsecond later than on the schematic, and iout then overshot by up to 75 LSB. The rail check also read 90 mV, close to its 100 mV limit.

Three loads of the first layout caused it. The gbus and iout tracks were neighbours and coupled by 410 fF, the gbus strip of each cell stood 0.5 µm from its swb strip, and metal3 straps 15 µm wide covered every track, which loaded gbus, iout and the switch lines against vdda. Each switch driver's slow pull-down then had more to discharge, and each switching step kicked gbus harder.

The tracks are now ordered gbus, vssa, rep, an empty slot, iout and the switch lines, the gbus strip stands 1.1 µm off the swb strip, and the straps are 6 µm wide. gbus now carries 2.38 pF of wiring (118 fF of it to iout), iout 1.34 pF and swb7 1.51 pF. The dac bench at tt gives code_error_lsb = 1.22 LSB and a rail excursion of 24 mV. The strap resistance rose from 3.87 to 5.86 Ω, within its 10 Ω budget.
