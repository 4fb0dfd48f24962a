# False power-down state of the macro at ff_hot

With the level shifters in place, the dac bench at ff_hot (`signoff sim signoff/khaviq.toml dac --corner ff_hot --samples 0`) started from an operating point with en low but gbus at 0.614 V, the OTA running, 5 µA drawn from the supplies and the node between the OTA's mirror output and its degeneration resistor at about −4000 V. No real circuit has that state. The transient kept it until pd fell, and full scale then settled at 186 µA with gbus near 0.3 V, so the figure script stopped on the wake-up check. The same deck at ff_hot from ngspice without the kit's compatibility mode (`set ngbehavior=hsa`) converged to the right state, gbus at vdda. It is the same kind of solution as the one in the note on the false operating point of the closed loop.

khaviq_dac now sets `.nodeset v(xcore.xloop.gbus)={vdd}`, the power-down value of gbus, which every bench that holds the macro starts from with pd high. The rerun at ff_hot starts with gbus at 1.98 V and meets every row of the bench.
