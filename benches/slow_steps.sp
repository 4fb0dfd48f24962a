Khaviq macro, the model's slowest code steps on transistors
.param nsteps=23
.include khaviq_steps.spice

* Code sequence: 255 at wake-up, then each pair of the list, then the major carry both ways
* The pairs are the ten slowest of the model's search at ss_cold (Khaviq model records, Code steps).
* Each pair is entered from the settled code before it, as in the search.
.param c1=0 c2=182 c3=0 c4=183 c5=0 c6=184 c7=0 c8=185 c9=0 c10=186
+ c11=0 c12=187 c13=0 c14=188 c15=0 c16=189 c17=0 c18=190 c19=0 c20=191
+ c21=127 c22=128 c23=127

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
+ {tfirst + 22*tstep} {bit(c22, k)*vccd} {tfirst + 22*tstep + 2n} {bit(c23, k)*vccd})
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
