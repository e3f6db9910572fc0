* a small Magic netlist in the form that ext2spice merge aggressive writes

.subckt punkel_gm SN1 PG1 VDD VSS XIN
+ XOUT IBP VCN VCP EN RANGE
X0 XOUT VCN SN1 VSS sg13_lv_nmos ad=1.4p pd=7.9u as=1.4p ps=7.9u w=7.5u l=0.5u M=8
X1 SN1 XIN VSS VSS sg13_lv_nmos ad=1.0p pd=6.7u as=0.6p ps=3.4u w=3u l=0.25u M=2
X2 IBP PG1 VSS rhigh l=30.9u w=0.5u
X3 VDD IBP cap_cmim l=20u w=20u w=20u
C0 XOUT VSS 5.0f
C1 a_floating# VDD 0.9f
C2 a_floating# VSS 3.3f
C3 XIN SN1 0.2f
.ends
