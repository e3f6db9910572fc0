* crystal: Butterworth-Van Dyke arm with a preset source
* Vpre holds Cm through the operating point and steps to zero in 10 ps, so the arm starts
* ringing at that amplitude while the bias still comes from a true operating point. The preset
* is given as the differential pin amplitude vx across a load of cl as the arm sees it.
.subckt crystal XA XB lm=4.1224m cm=6f rm=40 c0=3p vx=0 cl=7.75p
Lm XA m1 {lm}
Rm m1 m2 {rm}
Cm m2 m3 {cm}
Vpre m3 XB pwl(0 {vx*cl/cm} 10p 0)
C0 XA XB {c0}
.ends crystal
