Khaviq macro wake-up and code steps
.param nsteps=7
.include khaviq_steps.spice

* Code bits: 255 at wake-up, then 0 255 127 128 127 64 191
* 255 to 0 turns the most units off and 0 to 255 turns the most on.
* 127 to 128 and 128 to 127 are the major carry, where every unit switches.
* 64 to 191 turns bit 7 on across several lower bits, the slowest step found on transistors
* (design review, Slowest code steps), slower than the model's slowest pairs from code 0.
* 255 to 127 and 127 to 64 only lead into these.
.subckt codebit out b0=1 b1=0 b2=1 b3=1 b4=0 b5=1 b6=0 b7=1
vbit src 0 pwl(0 {b0*vccd} {tfirst} {b0*vccd} {tfirst + 2n} {b1*vccd}
+ {tfirst + tstep} {b1*vccd} {tfirst + tstep + 2n} {b2*vccd}
+ {tfirst + 2*tstep} {b2*vccd} {tfirst + 2*tstep + 2n} {b3*vccd}
+ {tfirst + 3*tstep} {b3*vccd} {tfirst + 3*tstep + 2n} {b4*vccd}
+ {tfirst + 4*tstep} {b4*vccd} {tfirst + 4*tstep + 2n} {b5*vccd}
+ {tfirst + 5*tstep} {b5*vccd} {tfirst + 5*tstep + 2n} {b6*vccd}
+ {tfirst + 6*tstep} {b6*vccd} {tfirst + 6*tstep + 2n} {b7*vccd})
rbit src out 1k
.ends codebit
xcode0 code0 codebit
xcode1 code1 codebit
xcode2 code2 codebit
xcode3 code3 codebit
xcode4 code4 codebit
xcode5 code5 codebit
xcode6 code6 codebit b6=1 b7=0
xcode7 code7 codebit b3=0 b4=1 b5=0 b6=0 b7=1
.end
