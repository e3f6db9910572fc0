* punkel split for the benches: the top cell's wiring, with the slicer on its own supply
* VDDSLICER and the feedback resistor ending on FB instead of XIN. Keep it equal to
* cells/punkel.spice otherwise.
.subckt punkel_split VDD VDDSLICER VSS XIN FB XOUT IREF EN RANGE CLK
Xbias VDD VSS IREF EN IBS VCN VCP VBN XOUT punkel_bias
Xagc VDD VSS XOUT EN VBN IBS IBP punkel_agc
Xgm VDD VSS XIN XOUT IBP VCN VCP EN RANGE punkel_gm
Xrfb FB XOUT VSS punkel_rfb
Xslicer VDDSLICER VSS XIN XOUT VBN EN RANGE CLK punkel_slicer
XC1a XIN VSS cap_cmim w=36.45u l=36.45u
XC1b XIN VSS cap_cmim w=36.45u l=36.45u
XC1c XIN VSS cap_cmim w=36.45u l=36.45u
XC1d XIN VSS cap_cmim w=36.45u l=36.45u
XC2a XOUT VSS cap_cmim w=36.45u l=36.45u
XC2b XOUT VSS cap_cmim w=36.45u l=36.45u
XC2c XOUT VSS cap_cmim w=36.45u l=36.45u
XC2d XOUT VSS cap_cmim w=36.45u l=36.45u
Cwxin XIN VSS 60f
Cwxout XOUT VSS 60f
Cwibp IBP VSS 15f
Cwvcn VCN VSS 20f
Cwvcp VCP VSS 20f
Cwvbn VBN VSS 15f
.ends punkel_split
