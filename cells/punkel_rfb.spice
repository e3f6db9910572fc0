* punkel feedback resistor, 1 Mohm rhigh between the crystal pins
.subckt punkel_rfb XIN XOUT VSS
* twelve 25.6 um segments of 0.5 um rhigh in series: 1.00 Mohm at tt,
* 0.62 Mohm at ff_hot (bcs and -2300 ppm/K), the lowest corner
XR1 XIN n1 VSS rhigh w=0.5u l=25.6u b=0  $ 83 kohm each, narrow for density
XR2 n1 n2 VSS rhigh w=0.5u l=25.6u b=0
XR3 n2 n3 VSS rhigh w=0.5u l=25.6u b=0
XR4 n3 n4 VSS rhigh w=0.5u l=25.6u b=0
XR5 n4 n5 VSS rhigh w=0.5u l=25.6u b=0
XR6 n5 n6 VSS rhigh w=0.5u l=25.6u b=0
XR7 n6 n7 VSS rhigh w=0.5u l=25.6u b=0
XR8 n7 n8 VSS rhigh w=0.5u l=25.6u b=0
XR9 n8 n9 VSS rhigh w=0.5u l=25.6u b=0
XR10 n9 n10 VSS rhigh w=0.5u l=25.6u b=0
XR11 n10 n11 VSS rhigh w=0.5u l=25.6u b=0
XR12 n11 XOUT VSS rhigh w=0.5u l=25.6u b=0
.ends punkel_rfb
