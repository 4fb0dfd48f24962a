# Two project rows missed at the crossings

`make crossings` (all crossings, with the resistor temperature factor) met every locked row but missed two project rows.

At ss, 85 °C, 1.62 V with high R, Msw has 80 mV of V_DS above saturation, against the 100 mV that the headroom row asks at the corners, and at ff, 85 °C, 1.62 V it has 101 mV. The hot corners lower Msw's V_SG more than they lower the driver's diode voltage on iout, and slow devices at low supply take the most of it. Msw is still in saturation there, so the full-scale error (+0.036%) and the linearity hold. A longer Msw at the same width, near W/L = 1/13, would add about 25 mV of V_SG. It changes the array's cell and the drivers' pads, so it waits for the next redraw, and the case is listed as `crossing_msw_headroom`.

At the ff crossings at 85 °C, the dac bench reads a lowest iout of −1.02 to −1.44 µA, past the −1 µA of the row iout_lowest. The crossings simulate the array from its schematic, because the extracted netlist has fixed resistor lengths. The schematic's switch lines carry no wiring, while the drivers' pads of bits 0 to 6 add the wiring that the drawn lines have, so those bits switch more slowly than bit 7 and a step trades its units less evenly. On the extracted array at ff_hot the same bench reads −0.25 µA. The case is listed as `crossing_iout_lowest` until the crossings can run on the extracted array with scaled resistors.
