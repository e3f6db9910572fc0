* punkel_gm: cascoded Pierce transconductor with range-switched legs

.subckt punkel_gm VDD VSS XIN XOUT IBP VCN VCP EN RANGE

* control inverters
XENBP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum logic
XENBN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
XRGBP RANGEB RANGE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum logic
XRGBN RANGEB RANGE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic

* PMOS mirror diode side, IBP = 10 uA
XPD PD IBP VDD VDD sg13_lv_pmos w=11.43u l=1u ng=2 ad=2.172p as=3.886p pd=12.19u ps=24.22u $ 10/35 of a leg source
XPCD IBP VCP PD VDD sg13_lv_pmos w=11.43u l=0.5u ng=2 ad=2.172p as=3.886p pd=12.19u ps=24.22u $ 10/35 of a leg cascode
XIBPUP IBP EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ pull-up, gate line only

* leg 1, on whenever EN is high
XN1 SN1 XIN VSS VSS sg13_lv_nmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ weak inversion at 35 uA
XNC1 XOUT VCN SN1 VSS sg13_lv_nmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ same density as input
XPC1 XOUT VCP SP1 VDD sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ leg density, short for low Vdsat
XP1 SP1 IBP VDD VDD sg13_lv_pmos w=40u l=1u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ 35 uA, long for matching

* legs 2 to 4, on with RANGE
XN2 SN2 XIN VSS VSS sg13_lv_nmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ weak inversion at 35 uA
XNC2 XOUT CN2 SN2 VSS sg13_lv_nmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ same density as input
XPC2 XOUT VCP SP2 VDD sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ leg density, short for low Vdsat
XP2 SP2 PG2 VDD VDD sg13_lv_pmos w=40u l=1u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ 35 uA, long for matching
XN3 SN3 XIN VSS VSS sg13_lv_nmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ weak inversion at 35 uA
XNC3 XOUT CN3 SN3 VSS sg13_lv_nmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ same density as input
XPC3 XOUT VCP SP3 VDD sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ leg density, short for low Vdsat
XP3 SP3 PG3 VDD VDD sg13_lv_pmos w=40u l=1u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ 35 uA, long for matching
XN4 SN4 XIN VSS VSS sg13_lv_nmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ weak inversion at 35 uA
XNC4 XOUT CN4 SN4 VSS sg13_lv_nmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ same density as input
XPC4 XOUT VCP SP4 VDD sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ leg density, short for low Vdsat
XP4 SP4 PG4 VDD VDD sg13_lv_pmos w=40u l=1u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ 35 uA, long for matching

* leg switches
XTN2 CN2 RANGE VCN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ gate line only, no DC
XTP2 CN2 RANGEB VCN VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ gate line only, no DC
XDN2 CN2 RANGEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds cascode off
XTN3 CN3 RANGE VCN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ gate line only, no DC
XTP3 CN3 RANGEB VCN VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ gate line only, no DC
XDN3 CN3 RANGEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds cascode off
XTN4 CN4 RANGE VCN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ gate line only, no DC
XTP4 CN4 RANGEB VCN VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ gate line only, no DC
XDN4 CN4 RANGEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds cascode off
XSN2 PG2 RANGE IBP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ gate line only, no DC
XSP2 PG2 RANGEB IBP VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ gate line only, no DC
XUP2 PG2 RANGE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds source off
XSN3 PG3 RANGE IBP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ gate line only, no DC
XSP3 PG3 RANGEB IBP VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ gate line only, no DC
XUP3 PG3 RANGE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds source off
XSN4 PG4 RANGE IBP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ gate line only, no DC
XSP4 PG4 RANGEB IBP VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ gate line only, no DC
XUP4 PG4 RANGE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds source off

* pin pull-downs
XXIDN XIN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small, long for low leakage
XXODN XOUT ENB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small, long for low leakage

* gate line filters
XCIBP VDD IBP cap_cmim w=20u l=20u $ 0.6 pF to VDD
XCVCP VDD VCP cap_cmim w=20u l=20u $ 0.6 pF to VDD
XCVCN VCN VSS cap_cmim w=20u l=20u $ 0.6 pF to VSS

* wire load estimates, dropped once drawn
CwXIN XIN VSS 50f
CwXOUT XOUT VSS 80f
CwIBP IBP VSS 20f

.ends punkel_gm
