# d_cosim runs once per load

The first dac bench ran `op` and then `run`. Icarus printed "This VVP simulation has already run and can not be reused", and the sequencer's outputs stayed at zero for the whole transient, so nothing was released. A missing or damaged vvp file gives only a warning about mismatched input counts, and ngspice can then hang inside the Icarus shim.

The dac bench therefore runs exactly one analysis, and its rail check reads the analog nodes over the whole transient in place of a separate operating point. signoff runs every deck with a time-out, so a hang fails the check.
