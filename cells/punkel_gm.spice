* punkel_gm: cascoded Pierce transconductor with range-switched legs

.subckt punkel_gm VDD VSS XIN XOUT IBP VCN VCP EN RANGE

* control inverters
XENBP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum logic
XENBN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
XRGBP RANGEB RANGE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum logic
XRGBN RANGEB RANGE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic

* PMOS mirror diode side, IBP = 10 uA
XPD PD IBP VDD VDD sg13_lv_pmos w=11.43u l=1u ng=2 ad=2.172p as=3.886p pd=12.19u ps=24.22u $ two units, a fifth of a leg source
XPCD IBP VCP PD VDD sg13_lv_pmos w=2.972u l=0.13u ng=1 ad=1.010p as=1.010p pd=6.624u ps=6.624u $ a fifth of a leg cascode
XIBPUP IBP EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ pull-up, gate line only

* leg gate filters
* The diode node's capacitance to VSS (mirror drain, wires) keeps it from following VDD at
* 20 MHz, and every percent a leg's gate lags costs 4 uS of VDD-to-XOUT gain. Each leg's gate
* therefore hangs on its own line, held to VDD by 9 pF of PMOS gate and fed through 0.1 Mohm.
* The range switches sit ahead of the filters, so their channel capacitance to RANGE and
* RANGEB is not on the gates. Each filter is placed at its leg, so the long runs are IBP and
* GL2 to GL4, ahead of the filters, and the PG lines stay a few um long.
XRPG1 IBP PG1 VSS rhigh w=0.5e-6 l=30.9e-6 b=0 $ 0.1 Mohm, 0.17 MHz corner with XCPG1
XCPG1 VDD PG1 VDD VDD sg13_lv_pmos w=80u l=10u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.64u $ 9 pF inverted, 8 times a MIM's density
XPGUP PG1 EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ pull-up, gate line only
XRPG2 GL2 PG2 VSS rhigh w=0.5e-6 l=30.9e-6 b=0 $ as XRPG1
XCPG2 VDD PG2 VDD VDD sg13_lv_pmos w=80u l=10u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.64u $ as XCPG1
XRPG3 GL3 PG3 VSS rhigh w=0.5e-6 l=30.9e-6 b=0 $ as XRPG1
XCPG3 VDD PG3 VDD VDD sg13_lv_pmos w=80u l=10u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.64u $ as XCPG1
XRPG4 GL4 PG4 VSS rhigh w=0.5e-6 l=30.9e-6 b=0 $ as XRPG1
XCPG4 VDD PG4 VDD VDD sg13_lv_pmos w=80u l=10u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.64u $ as XCPG1

* leg 1, on whenever EN is high
XN1 SN1 XIN VSS VSS sg13_lv_nmos w=6u l=0.25u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u $ moderate inversion, Vgs near 0.44 V at ss_hot
XNC1 XOUT VCN SN1 VSS sg13_lv_nmos w=60u l=0.5u ng=8 ad=11.4p as=13.65p pd=63.04u ps=78.64u $ wide for a low vdss
XPC1 XOUT VCP SP1 VDD sg13_lv_pmos w=14.86u l=0.13u ng=2 ad=2.823p as=5.052p pd=15.62u ps=31.08u $ minimum L for low drain capacitance to VDD
XP1 SP1 PG1 VDD VDD sg13_lv_pmos w=57.14u l=1u ng=10 ad=10.857p as=12.571p pd=60.94u ps=72.97u $ ten diode units, 50 uA

* legs 2 to 4, on with RANGE
XN2 SN2 XIN VSS VSS sg13_lv_nmos w=6u l=0.25u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u $ moderate inversion, Vgs near 0.44 V at ss_hot
XNC2 XOUT CN2 SN2 VSS sg13_lv_nmos w=60u l=0.5u ng=8 ad=11.4p as=13.65p pd=63.04u ps=78.64u $ wide for a low vdss
XPC2 XOUT VCP SP2 VDD sg13_lv_pmos w=14.86u l=0.13u ng=2 ad=2.823p as=5.052p pd=15.62u ps=31.08u $ minimum L for low drain capacitance to VDD
XP2 SP2 PG2 VDD VDD sg13_lv_pmos w=57.14u l=1u ng=10 ad=10.857p as=12.571p pd=60.94u ps=72.97u $ ten diode units, 50 uA
XN3 SN3 XIN VSS VSS sg13_lv_nmos w=6u l=0.25u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u $ moderate inversion, Vgs near 0.44 V at ss_hot
XNC3 XOUT CN3 SN3 VSS sg13_lv_nmos w=60u l=0.5u ng=8 ad=11.4p as=13.65p pd=63.04u ps=78.64u $ wide for a low vdss
XPC3 XOUT VCP SP3 VDD sg13_lv_pmos w=14.86u l=0.13u ng=2 ad=2.823p as=5.052p pd=15.62u ps=31.08u $ minimum L for low drain capacitance to VDD
XP3 SP3 PG3 VDD VDD sg13_lv_pmos w=57.14u l=1u ng=10 ad=10.857p as=12.571p pd=60.94u ps=72.97u $ ten diode units, 50 uA
XN4 SN4 XIN VSS VSS sg13_lv_nmos w=6u l=0.25u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u $ moderate inversion, Vgs near 0.44 V at ss_hot
XNC4 XOUT CN4 SN4 VSS sg13_lv_nmos w=60u l=0.5u ng=8 ad=11.4p as=13.65p pd=63.04u ps=78.64u $ wide for a low vdss
XPC4 XOUT VCP SP4 VDD sg13_lv_pmos w=14.86u l=0.13u ng=2 ad=2.823p as=5.052p pd=15.62u ps=31.08u $ minimum L for low drain capacitance to VDD
XP4 SP4 PG4 VDD VDD sg13_lv_pmos w=57.14u l=1u ng=10 ad=10.857p as=12.571p pd=60.94u ps=72.97u $ ten diode units, 50 uA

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
XSN2 GL2 RANGE IBP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ gate line only, no DC
XSP2 GL2 RANGEB IBP VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ gate line only, no DC
XUP2 PG2 RANGE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds source off
XSN3 GL3 RANGE IBP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ gate line only, no DC
XSP3 GL3 RANGEB IBP VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ gate line only, no DC
XUP3 PG3 RANGE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds source off
XSN4 GL4 RANGE IBP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ gate line only, no DC
XSP4 GL4 RANGEB IBP VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ gate line only, no DC
XUP4 PG4 RANGE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds source off

* pin pull-downs
XXIDN XIN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small, long for low leakage
XXODN XOUT ENB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small, long for low leakage

* gate line filters
XCIBP VDD IBP cap_cmim w=20u l=20u $ 0.6 pF to VDD
XCVCP VDD VCP VDD VDD sg13_lv_pmos w=40u l=10u ng=4 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ 4.6 pF to VDD, inverted down to VCP = VDD - 0.5 V
XCVCN VCN VSS cap_cmim w=20u l=20u $ 0.6 pF to VSS

.ends punkel_gm
