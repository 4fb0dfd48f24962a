# Model code steps settled too fast, then too slow

The first model moved gbus by a code change's net gate charge at one instant. At 127 to 128 the charge of bit 7 turning on cancels that of bits 0 to 6 turning off, so the model settled at once, while the transistors take 3.85 µs at ss_cold because bits 0 to 6 turn off about 0.3 µs before bit 7 turns on.

Each bit now follows its own turn-on and turn-off current and gate charge over time, taken from the switching block run (drivers and extracted array, gbus held). With the loop as a two-pole system fitted to the crossover and phase margin, the model then settled 127 to 128 in 2.73 µs at ss_cold, and its tail decayed with 0.43 µs against the transistors' 0.72 µs. The closed loop of a two-pole fit with 70 to 85 degrees of margin is faster than its crossover, while the real loop settles like one dominant pole at the crossover. Placing the slowest pole at ω_n = ω_c / ζ overshot the other way for ζ above 1 (1.16 µs).

The model then put its slowest closed-loop pole at the crossover (ω_n = ω_c / ζ below ζ = 1, and ω_c / (ζ − √(ζ² − 1)) above), with 1/fc interpolated between codes 0 and 255, because the gbus capacitance sets the dominant pole and moves linearly with the units that conduct. At ss_cold 127 to 128 settled in 4.24 µs (transistors 3.85 µs) and 63 to 192 in 3.63 µs (3.58 µs). Runs: `vvp` of `model/khaviq_model_tb.sv` with `+mode=dac` on the parameter files of `signoff sim signoff/khaviq.toml model --corner C`, read by `benches/khaviq_figures.py`, against `signoff sim signoff/khaviq.toml dac --corner C`.

On the stiff gate bus this placement settled too slowly, and the model now settles as the two-pole loop that has the measured crossover and phase margin (note on the model's code steps on the stiff gate bus).
