Khaviq macro wake-up and code steps
.param nsteps=9
.include khaviq_steps.spice

* Code sequence: 255 at wake-up, then 0 255 4 255 127 128 127 64 191
* 255 to 0 turns the most units off and 0 to 255 turns the most on.
* 4 to 255 adds a dip to the turn-on kick, the largest impulse on transistors at every corner among
* the model's five largest (glitch_steps bench).
* 127 to 128 and 128 to 127 are the major carry, where every unit switches, the largest impulse at
* ss_cold and the deepest dip at every corner.
* 64 to 191 turns bit 7 on across several lower bits, the slowest step found on transistors
* (design review, Slowest code steps), and the largest impulse at tt and ff_hot.
* 255 to 4, 255 to 127 and 127 to 64 only lead into these.
.param c1=0 c2=255 c3=4 c4=255 c5=127 c6=128 c7=127 c8=64 c9=191

* Bit k of code c
.func bit(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k + 1))}

.subckt codebit out k=0
vbit src 0 pwl(0 {vccd}
+ {tfirst + 0*tstep} {vccd} {tfirst + 0*tstep + 2n} {bit(c1, k)*vccd}
+ {tfirst + 1*tstep} {bit(c1, k)*vccd} {tfirst + 1*tstep + 2n} {bit(c2, k)*vccd}
+ {tfirst + 2*tstep} {bit(c2, k)*vccd} {tfirst + 2*tstep + 2n} {bit(c3, k)*vccd}
+ {tfirst + 3*tstep} {bit(c3, k)*vccd} {tfirst + 3*tstep + 2n} {bit(c4, k)*vccd}
+ {tfirst + 4*tstep} {bit(c4, k)*vccd} {tfirst + 4*tstep + 2n} {bit(c5, k)*vccd}
+ {tfirst + 5*tstep} {bit(c5, k)*vccd} {tfirst + 5*tstep + 2n} {bit(c6, k)*vccd}
+ {tfirst + 6*tstep} {bit(c6, k)*vccd} {tfirst + 6*tstep + 2n} {bit(c7, k)*vccd}
+ {tfirst + 7*tstep} {bit(c7, k)*vccd} {tfirst + 7*tstep + 2n} {bit(c8, k)*vccd}
+ {tfirst + 8*tstep} {bit(c8, k)*vccd} {tfirst + 8*tstep + 2n} {bit(c9, k)*vccd})
rbit src out 1k
.ends codebit
xcode0 code0 codebit k=0
xcode1 code1 codebit k=1
xcode2 code2 codebit k=2
xcode3 code3 codebit k=3
xcode4 code4 codebit k=4
xcode5 code5 codebit k=5
xcode6 code6 codebit k=6
xcode7 code7 codebit k=7
.end
