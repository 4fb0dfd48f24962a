# Device probes on the extracted array

The first fullscale run on the extracted array stopped with "no such device or model name" for the Ms and Msw of a bit 7 unit. Magic numbers the devices of the flat extracted netlist anew, and the 344 units other than bit 0 are interchangeable for LVS, so neither their devices nor their inner nets keep a schematic name.

The fullscale bench now reads the saturation margins of Ms and Msw from a schematic copy of the unit whose gate and output follow gbus and iout through unity buffers, so it carries the array's bias and loads nothing. At tt its source and drain agree with bit 0's extracted nodes within 0.03 mV. The dac bench's rail check first probed bit 0's source node by its extracted name, `xbit0_s`, which broke the same deck wherever the array is simulated from its schematic (the crossings and `--schematic` runs). It now probes the source node of the OTA mirror's res_xhigh_po (`xota.sm1`), a node of the same kind whose name is the same in every view.
