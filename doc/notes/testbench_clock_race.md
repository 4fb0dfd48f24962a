# Model testbench changed the code on the clock edge

The first model run through the dac sequence kept ready high after the code changed from 255 to 0. The testbench's clock started low, so its rising edges fell at 125 ns plus whole periods, and the code changed at 20.625 µs, on a rising edge. In the same time step the switch register saw the new code through its combinational input while the ready register saw the old quiet count, so sw changed and ready stayed high.

Every model testbench now starts its clock high, so rising edges fall on whole periods, and changes its inputs at half periods, as the transistor benches do. The RTL alone, driven away from the edge, was correct throughout.
