* crystal: Butterworth-Van Dyke arm with a preset source
* Ipre circulates the preset motional current through Lm alone in the operating point, so the
* pins keep their true bias. It ramps to zero in a 256th of the period, and the arm then starts
* at its peak current with Cm empty. The pins start at their mean and swing evenly about it.
* Charging Cm instead starts the pins at their mean but the arm at its peak voltage, which puts
* a full amplitude of offset on each pin, and that offset leaks away through the feedback
* resistor over tens of us. The preset is given as the differential pin amplitude vx across a
* load of cl as the arm sees it, and mref carries the motional voltage amplitude it gives.
.subckt crystal XA XB lm=4.1224m cm=6f rm=40 c0=3p vx=0 cl=7.75p
.param tramp={6.2832*sqrt(lm*cm)/256}
.param ipeak={vx*cl/sqrt(lm*cm)}
Lm XA m1 {lm}
Ipre m1 XA pwl(0 {ipeak} {tramp} 0)
Rm m1 m2 {rm}
Cm m2 m3 {cm}
Vm m3 XB 0
C0 XA XB {c0}
Vref mref 0 {vx*cl/cm}
Rref mref 0 1g
.ends crystal
