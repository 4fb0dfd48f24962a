# Level-shifter leakage of 679 nA at ss_cold

The first vccdoff run at ss_cold (`signoff sim signoff/khaviq.toml vccdoff --corner ss_cold --samples 0`) read 679 nA of power-down current from the level shifters alone, against 0.6 nA at ff_hot. Their latch and output pfets were pfet_01v8_hvt 0.42/0.5. An operating point of the shifter alone with the ss_cold header stops in ngspice's BSIM4 parameter check on that device (bin 46: Dsub and Pclm negative), and 0.42/0.6 stops in bin 45 the same way. The transient run goes on without the check, so it reports a current from an invalid model instead of failing.

Every pfet_01v8_hvt in the shifters is now 0.42/1, the size of the vccd detector's pfet, which passes the check at ss. The shifters then draw 0.07 nA at ss_cold and 0.61 nA at ff_hot in the same bench.
