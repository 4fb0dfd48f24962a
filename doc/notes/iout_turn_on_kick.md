# Negative kick on iout at release

At release the dac bench drove iout to −0.87 V at tt. The switch drivers pulled all 255 Msw gates down within a few nanoseconds, and the channel charge of the switches left through their drains faster than the units' current could replace it. The driver's diode has no current at code 0, so only the 0.5 pF on iout held the node.

The pull-down of each switch driver is now a long nfet (L = 2 µm for bits 0 to 4, 4, 8 and 16 µm for bits 5, 6 and 7), so each group turns on over about a microsecond. The codestep bench (`signoff sim signoff/khaviq.toml codestep --samples 0`), a step of the core from code 0 to 255, now gives a lowest iout of 123 mV at tt, 251 mV at ss_cold and −17 mV at ff_hot, and a peak of 1.53 times full scale at tt. The same step with the first drivers, all at minimum length, peaked at 3.4 times full scale and took iout to −0.73 V at tt.

These long pull-downs have since been replaced by drivers whose edges are set by a series resistor, slow in both directions and matched across the bits. The note on turn-off charge injection and code-step recovery gives their figures.
