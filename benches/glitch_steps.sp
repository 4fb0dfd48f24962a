Khaviq macro, the model's worst glitch and dip steps on transistors
.param nsteps=26
.include khaviq_steps.spice

* Code sequence: 255 at wake-up, then each pair of the list entered from its settled first code
* 0, 1, 2, 3 and 4 to 255 and 0 to 254 are the model's largest impulses at tt and ss_cold, because
* they turn on the most units at once and the units' source charge passes into iout
* (Khaviq model records, Code steps).
* 128, 129 and 130 to 127 and 128 and 129 to 126 are the model's deepest dips at both corners, because
* at the carry every unit of bit 7 stops before the lower bits start. 127 to 128 joins them on the way.
* 18 to 205 and 37 to 246 turn a few units off while many turn on, the largest impulses and dips that
* the design review found outside the carry.
.param c1=0 c2=255 c3=1 c4=255 c5=2 c6=255 c7=3 c8=255 c9=4 c10=255 c11=0 c12=254
+ c13=128 c14=127 c15=129 c16=127 c17=128 c18=126 c19=129 c20=126 c21=130 c22=127
+ c23=18 c24=205 c25=37 c26=246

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
+ {tfirst + 8*tstep} {bit(c8, k)*vccd} {tfirst + 8*tstep + 2n} {bit(c9, k)*vccd}
+ {tfirst + 9*tstep} {bit(c9, k)*vccd} {tfirst + 9*tstep + 2n} {bit(c10, k)*vccd}
+ {tfirst + 10*tstep} {bit(c10, k)*vccd} {tfirst + 10*tstep + 2n} {bit(c11, k)*vccd}
+ {tfirst + 11*tstep} {bit(c11, k)*vccd} {tfirst + 11*tstep + 2n} {bit(c12, k)*vccd}
+ {tfirst + 12*tstep} {bit(c12, k)*vccd} {tfirst + 12*tstep + 2n} {bit(c13, k)*vccd}
+ {tfirst + 13*tstep} {bit(c13, k)*vccd} {tfirst + 13*tstep + 2n} {bit(c14, k)*vccd}
+ {tfirst + 14*tstep} {bit(c14, k)*vccd} {tfirst + 14*tstep + 2n} {bit(c15, k)*vccd}
+ {tfirst + 15*tstep} {bit(c15, k)*vccd} {tfirst + 15*tstep + 2n} {bit(c16, k)*vccd}
+ {tfirst + 16*tstep} {bit(c16, k)*vccd} {tfirst + 16*tstep + 2n} {bit(c17, k)*vccd}
+ {tfirst + 17*tstep} {bit(c17, k)*vccd} {tfirst + 17*tstep + 2n} {bit(c18, k)*vccd}
+ {tfirst + 18*tstep} {bit(c18, k)*vccd} {tfirst + 18*tstep + 2n} {bit(c19, k)*vccd}
+ {tfirst + 19*tstep} {bit(c19, k)*vccd} {tfirst + 19*tstep + 2n} {bit(c20, k)*vccd}
+ {tfirst + 20*tstep} {bit(c20, k)*vccd} {tfirst + 20*tstep + 2n} {bit(c21, k)*vccd}
+ {tfirst + 21*tstep} {bit(c21, k)*vccd} {tfirst + 21*tstep + 2n} {bit(c22, k)*vccd}
+ {tfirst + 22*tstep} {bit(c22, k)*vccd} {tfirst + 22*tstep + 2n} {bit(c23, k)*vccd}
+ {tfirst + 23*tstep} {bit(c23, k)*vccd} {tfirst + 23*tstep + 2n} {bit(c24, k)*vccd}
+ {tfirst + 24*tstep} {bit(c24, k)*vccd} {tfirst + 24*tstep + 2n} {bit(c25, k)*vccd}
+ {tfirst + 25*tstep} {bit(c25, k)*vccd} {tfirst + 25*tstep + 2n} {bit(c26, k)*vccd})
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
