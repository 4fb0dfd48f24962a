# Negative kick on iout at release

At release the dac bench drove iout to −0.87 V at tt. The switch drivers pulled all 255 Msw gates down within a few nanoseconds, and the channel charge of the switches left through their drains faster than the units' current could replace it. The driver's diode has no current at code 0, so only the 0.5 pF on iout held the node.

The pull-down of each switch driver is now a long nfet (L = 2 µm for bits 0 to 4, 4, 8 and 16 µm for bits 5, 6 and 7), so each group turns on over about a microsecond. A step from code 0 to 255 now leaves iout at −20 mV at ff_hot and above 0.1 V at the other corners, and the overshoot fell from 3.4 to 1.5 times full scale at tt.
