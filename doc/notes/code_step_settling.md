# Slowest code step against the 3.5 µs row

With the ready mode, the dac bench holds each code 7 µs and takes the settled current from the last microsecond, 2 µs after ready rises. Against that value the slowest step, 127 to 128 at ss_cold on the extracted array, settles to 1 LSB in 3.85 µs, where the 4.5 µs hold of the previous stage read 3.39 µs against a value still moving. The step has two parts. Bits 0 to 6 turn off about 0.3 µs after the edge and bit 7 turns on only after about 1 µs, because its switch gate must fall most of the way to vssa through the driver's resistor, so iout drops by about 120 LSB in between. The loop then recovers with a time constant of 0.72 µs, the inverse of its crossover at mid-scale.

Three variants were run on copies of the project, each with `signoff sim signoff/khaviq.toml BENCH --corner C --samples 0`. None is adopted.

| Attempt | Change | 127 to 128 at ss_cold | What it costs |
|---|---|---|---|
| 1 | OTA tail 25% higher (xm5 W 32 to 40) | 3.54 µs | phase margin 57.5° at ff_hot (61.6°), headroom 117 mV at ss_cold (129 mV), iq 5.64 µA at ss_cold (4.91 µA) |
| 2 | OTA tail 37.5% higher (xm5 W 44) | dac not run | phase margin 55.8° at ff_hot and headroom 103 mV at ss_cold, both at their limits before the crossings |
| 3 | Driver resistors 40 µm in place of 50 µm | 3.45 µs | release peak 2.13 times full scale at ff_hot (2.03) and 1.77 at ss_cold (1.68), step peak 1.50 at ff_hot (1.44), lowest iout −0.31 µA (−0.25 µA) |

A faster loop needs more OTA tail current, which takes the phase margin and the OTA's output headroom toward their limits, and a faster switch edge raises the release peak that the row peak_ratio holds and that thirteen slower variants could not bring down (note on switch charge injection). The two project rows step_settle and peak_ratio pull the switch edge in opposite directions, and the locked rows pm and headroom bound the loop. STEP = 20 cycles covers the 3.85 µs with 30% margin, and the ready_settled row holds iout within 1 LSB while ready is high at every corner, so the macro keeps its promise to you either way. The row stays open with its best figure from the adopted design, 3.85 µs.
