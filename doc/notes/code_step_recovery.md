# Code steps not settled within 3 µs

With 3 µs per code, the dac bench read code_error_lsb = 3.7 LSB at tt and 22 LSB at ss_cold. Each step that turns units on repeats the release kick on a smaller scale. The off units' sources sit at vdda, so gbus dips and the loop needs 2.5 µs (tt) to 3.3 µs (ss_cold) to pull iout back within 1 LSB.

The bench now holds each code for 4.5 µs, so the last microsecond, over which the settled current is averaged, starts after the recovery. The settling time after a code step is a property of the design that the datasheet must state.

With the resistor-driven switch drivers, every step settles within 1 LSB in 3.45 µs or less at ss_cold and 2.69 µs or less at ff_hot. The worst steps are the release at code 255 and 1 to 127 at ss_cold. The note on turn-off charge injection and code-step recovery lists every step.
