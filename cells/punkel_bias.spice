* punkel_bias: IREF mirror, cascode gate replicas and slicer bias

.subckt punkel_bias VDD VSS IREF EN IBP VCN VCP VBN XOUT

* enable inverter
XENBP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum logic
XENBN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic

* reference input, 10 uA
* The pin feeds the self-cascode diode directly, so it sits one Vgs up and leaves the source
* on VDD most of the rail. The cascode gate GC comes from its own diode branch below.
XSW IREF EN REF VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ low drop at 10 uA
XREFDN REF ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ inside the switch, so the pin stays open
XRB RX REF VSS VSS sg13_lv_nmos w=16u l=2u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ four unit bottoms, run in triode
XRT REF REF RX VSS sg13_lv_nmos w=64u l=0.5u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u $ four unit tops, 16x bottom W/L

* cascode gate diode, half a unit through a PMOS mirror
* Half a unit at the units' density puts GC where a whole one would. Its drains follow VDD, so
* a whole unit would add to the ibias change, and a quarter charges GC too slowly at start-up.
XGB GX0 GN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ half a unit bottom
XGT GP GN GX0 VSS sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ half a unit top; no cascode, so GC needs nothing to start
XGPD GP GP VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ long for output resistance
XGPM GD GP VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ copy of XGPD
XGPUP GP EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds the mirror off
XCGP VDD GP cap_cmim w=20e-6 l=20e-6 $ 0.6 pF to VDD
XGDC GD GD GS VSS sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ half a unit cascode, diode
XGDT GS GS GQ VSS sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ half a unit top, as XRT
XGDB GQ GS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ half a unit bottom, as XRB

* mirror gate filters
XRF REF GN VSS rhigh w=0.5e-6 l=92.6e-6 b=0 $ 0.3 Mohm with 2 pF, 0.3 MHz corner
XCGN GN VSS cap_cmim w=36.5e-6 l=36.5e-6 $ 2 pF
XGNDN GN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds mirror off
XRFC GD GC VSS rhigh w=0.5e-6 l=92.6e-6 b=0 $ as XRF
XCGC GC VSS cap_cmim w=20e-6 l=20e-6 $ 0.6 pF, charged by half a unit at start-up
XGCDN GC ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds mirror off

* NMOS mirror outputs, 2.5 uA a unit
XIB IX GN VSS VSS sg13_lv_nmos w=16u l=2u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ four units for 10 uA
XIT IY GN IX VSS sg13_lv_nmos w=64u l=0.5u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u $ four units for 10 uA
XIC IBP GC IY VSS sg13_lv_nmos w=64u l=1u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u $ as XRC, so the drains below match
XKDB KX0 GN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ unit bottom
XKDT KY0 GN KX0 VSS sg13_lv_nmos w=16u l=0.5u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u $ unit top
XKDC DP GC KY0 VSS sg13_lv_nmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u $ unit cascode, as XRC

* VCP and MN sinks
* These have no room for a cascode. MN does not move with VDD, and the VCP sink
* gets a long top device so that its share of the VDD change stays small.
XKPB KX1 GN VSS VSS sg13_lv_nmos w=3.3u l=2u ng=1 ad=1.122p as=1.122p pd=7.28u ps=7.28u $ narrower, matches XP4 with the long top
XKPT VCP GN KX1 VSS sg13_lv_nmos w=52u l=2u ng=8 ad=9.88p as=11.83p pd=55.04u ps=68.64u $ long for output resistance
XKNB KX2 GN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ unit bottom
XKNT MN GN KX2 VSS sg13_lv_nmos w=16u l=0.5u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u $ unit top, takes back the XP2 current

* PMOS source replica, gate line DP
XPR DP DP VDD VDD sg13_lv_pmos w=2.4u l=1u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ leg source density after the divider share
XRPA VDD MP VSS rhigh w=0.5e-6 l=92.6e-6 b=0 $ equal halves put MP at half the Vsg
XRPB MP DP VSS rhigh w=0.5e-6 l=92.6e-6 b=0 $ as XRPA, under 1 uA
XDPUP DP EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds sources off
XCDP VDD DP cap_cmim w=20e-6 l=20e-6 $ 0.6 pF to VDD

* VCP replica
XP4 MP DP VDD VDD sg13_lv_pmos w=2.857u l=1u ng=1 ad=0.9714p as=0.9714p pd=6.394u ps=6.394u $ leg density, supplies XPCR so the divider stays unloaded
XPCR VCP VCP MP VDD sg13_lv_pmos w=0.743u l=0.13u ng=1 ad=0.2526p as=0.2526p pd=2.166u ps=2.166u $ leg cascode density, source at MP
XVCPUP VCP EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds cascodes off
XCVCP VDD VCP cap_cmim w=20e-6 l=20e-6 $ 0.6 pF to VDD

* cascoded PMOS sources
XP1 S1 DP VDD VDD sg13_lv_pmos w=5.714u l=1u ng=2 ad=1.086p as=1.943p pd=6.474u ps=12.79u $ two units, feeds XNR and its divider
XPC1 DN VCP S1 VDD sg13_lv_pmos w=5.714u l=0.5u ng=2 ad=1.086p as=1.943p pd=6.474u ps=12.79u $ two units, leg cascode density
XP2 S2 DP VDD VDD sg13_lv_pmos w=2.857u l=1u ng=1 ad=0.9714p as=0.9714p pd=6.394u ps=6.394u $ leg source density
XPC2 VCN VCP S2 VDD sg13_lv_pmos w=2.857u l=0.5u ng=1 ad=0.9714p as=0.9714p pd=6.394u ps=6.394u $ leg cascode density
XP3 S3 DP VDD VDD sg13_lv_pmos w=5.714u l=1u ng=2 ad=1.086p as=1.943p pd=6.474u ps=12.79u $ two units for 5 uA
XPC3 VBI VCP S3 VDD sg13_lv_pmos w=5.714u l=0.5u ng=2 ad=1.086p as=1.943p pd=6.474u ps=12.79u $ two units for 5 uA

* VCN replica
XNR DN DN VSS VSS sg13_lv_nmos w=0.33u l=0.25u ng=1 ad=0.1122p as=0.1122p pd=1.34u ps=1.34u $ input device density after the divider share
XRNA DN MN VSS rhigh w=0.5e-6 l=30.9e-6 b=0 $ 0.1 Mohm, keeps MN stiff against XP2 and XKNT mismatch
XRNB MN VSS VSS rhigh w=0.5e-6 l=39e-6 b=0 $ a quarter above XRNA, centres both NMOS margins at ss_hot
XNCR VCN VCN MN VSS sg13_lv_nmos w=2.857u l=0.5u ng=1 ad=0.9714p as=0.9714p pd=6.394u ps=6.394u $ leg cascode density
XVCNDN VCN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds cascodes off
XCVCN VCN VSS cap_cmim w=20e-6 l=20e-6 $ 0.6 pF to VSS

* slicer bias, 5 uA
XNB VBI VBI VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as the slicer's bias device
XRVB VBI VBN VSS rhigh w=0.5e-6 l=61.7e-6 b=0 $ 0.2 Mohm with 0.6 pF
XVBNDN VBN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds slicer bias off
XCVBN VBN VSS cap_cmim w=20e-6 l=20e-6 $ 0.6 pF to VSS

* XOUT ripple canceller
* The legs' PMOS cascodes couple VDD onto XOUT through their gate overlap (VCP follows VDD) and
* their drain junctions, about 40 fF in all. XCX puts the same capacitance from VDD onto a
* quiet NMOS diode, and its copy on XOUT takes that current back out.
XPX SX DP VDD VDD sg13_lv_pmos w=2.857u l=1u ng=1 ad=0.9714p as=0.9714p pd=6.394u ps=6.394u $ one unit, about 2 uA
XPCX CXA VCP SX VDD sg13_lv_pmos w=2.857u l=0.5u ng=1 ad=0.9714p as=0.9714p pd=6.394u ps=6.394u $ leg cascode density
XNXD CXA CXA VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ small, so its pole stays above 100 MHz
XNXO XOUT CXA VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1:1 copy, about 2.3 uA off XOUT
XCX VDD CXA cap_cmim w=5.2e-6 l=5.2e-6 $ 41 fF, matches the cascodes' coupling

.ends punkel_bias
