# First draws of the array

The first layout failed DRC on 345 units at the well tie of Ms: its two contacts stood 0.15 µm apart (mcon spacing is 0.19 µm) and the metal1 over them overlapped by only 0.055 µm. The contacts are now 0.22 µm apart under 0.8 µm of metal1.

A trial draw with Msw at W/L = 0.5/4 failed LVS with every switch drain open. The shorter switch raised its drain route above the top of the out strip, which had been sized for the track band only. The out strip now reaches the route whatever the switch length, and the script stops when the switch is too short to leave room for the gate route above it. The trial draw at 0.5/4 then passed DRC and LVS.
