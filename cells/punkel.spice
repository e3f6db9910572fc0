* punkel Pierce crystal oscillator, top cell
.subckt punkel VDD VSS XIN XOUT IREF EN RANGE CLK
Xbias VDD VSS IREF EN IBS VCN VCP VBN XOUT punkel_bias
Xagc VDD VSS XOUT EN VBN IBS IBP punkel_agc
Xgm VDD VSS XIN XOUT IBP VCN VCP EN RANGE punkel_gm
Xrfb XIN XOUT VSS punkel_rfb
Xslicer VDD VSS XIN XOUT VBN EN RANGE CLK punkel_slicer

* load capacitors, four 2 pF plates a pin
XC1a XIN VSS cap_cmim w=36.45u l=36.45u  $ 1.99 pF: 8 pF in four squares
XC1b XIN VSS cap_cmim w=36.45u l=36.45u
XC1c XIN VSS cap_cmim w=36.45u l=36.45u
XC1d XIN VSS cap_cmim w=36.45u l=36.45u
XC2a XOUT VSS cap_cmim w=36.45u l=36.45u
XC2b XOUT VSS cap_cmim w=36.45u l=36.45u
XC2c XOUT VSS cap_cmim w=36.45u l=36.45u
XC2d XOUT VSS cap_cmim w=36.45u l=36.45u

* estimated wire loads
Cwxin XIN VSS 60f
Cwxout XOUT VSS 60f
Cwibp IBP VSS 15f
Cwvcn VCN VSS 20f
Cwvcp VCP VSS 20f
Cwvbn VBN VSS 15f
.ends punkel
