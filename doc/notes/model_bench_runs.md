# Model bench: slow sweeps and a fault it could not measure

The replica sweep on the extracted array took 3 minutes at tt and over 20 minutes at ss_cold with ngspice's default SPARSE solver, at 5 mV steps over three V(rep) values. The block decks now run with KLU (`.option klu`) on one thread and 10 mV steps, and the model interpolates the replica and unit currents on their logarithm, which moved the full scale by 0.0001% against the 5 mV tables at tt. The replica sweep now takes about 80 s at tt and 70 s at ss_cold, and the whole model bench about 5 minutes a corner (`make model-params`).

The planted OTA fault first stopped the bench with "OTA balances at output levels [] only", because its offset lay outside the ±20 mV that the OTA run swept, and then with a bit current far from 125 nA, which the switching run checked against the nominal unit. A figure that can't be measured fails the row, but it does not show what the fault does. The OTA run now sweeps ±80 mV at 0.2 mV, and the switching run checks each bit against 2^k times bit 0. The fault now reads a model full-scale error of −26.3% at tt, with the model 0.17% from the faulty core.

The model's testbench drove vdda at 1.8 V whatever the corner, so at ss_cold the model pulled gbus up to 1.8 V in power-down from tables swept only to 1.62 V, and its wake-up started 0.18 V too high. The full scale, which the row model holds, does not depend on it. The model now stops with a model_error when its vdda differs by more than 10 mV from the supply of its parameter file, and every runner (the model bench, `model/records.py`, `tb/run_logic.py`) passes the file's own vdda.
