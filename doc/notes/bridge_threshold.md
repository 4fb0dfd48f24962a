# Clock edges counted twice by Icarus

With `in_low` below `in_high`, adc_bridge drives the unknown state while an input crosses between them. Icarus counts both 0 to X and X to 1 as rising edges, so en rose after one clock edge and HOLD = 40 behaved as 20.

Both thresholds are set to half the supply (`in_low = in_high = {vdd/2}`), so every input goes straight from 0 to 1.
