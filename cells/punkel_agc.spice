* punkel_agc: amplitude regulation, steers the bias sink IBS between IBP and VDD

.subckt punkel_agc VDD VSS XOUT EN VBN IBS IBP

* enable inverter
XENBP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum logic
XENBN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic

* VBN copy, 1.7 uA
* The copy device is a 3 x 3 grid of 1/2 um units rather than one 1/2 um device: the same W/L and
* unit keep Vref's tracking over the corners, and nine times the area cuts its mismatch threefold.
XRVB VBN VBF VSS rhigh w=0.5e-6 l=169e-6 b=0 $ 0.5 Mohm
XCVB VSS VBF VSS VSS sg13_lv_nmos w=10u l=5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ 0.4 pF, 0.8 MHz corner
XVBDN VBF ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds the copy off
XMSB1a MS1 VBF VSS VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half the VBN diode's W/L
XMSB1b MS1 VBF VSS VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSB1c MS1 VBF VSS VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSB2a MS2 VBF MS1 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSB2b MS2 VBF MS1 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSB2c MS2 VBF MS1 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSB3a MSX VBF MS2 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSB3b MSX VBF MS2 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSB3c MSX VBF MS2 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMST PG VBF MSX VSS sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ self-cascode, 16x the copy's W/L, holds MSX against VDD

* PMOS mirror for the gain tail and the reference chain
XPD1a PD1 PG VDD VDD sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2 x 2 units, one unit's W/L, for matching
XPD1b PD1 PG VDD VDD sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPD2a PG PG PD1 VDD sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPD2b PG PG PD1 VDD sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRPG PG PGF VSS rhigh w=0.5e-6 l=169e-6 b=0 $ 0.5 Mohm
XCPG VDD PGF VDD VDD sg13_lv_pmos w=10u l=5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ 0.4 pF to VDD
XPGUP PGF EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds the mirror off
XPT1 TAIL PGF VDD VDD sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ unit
XPT2 TAIL PGF VDD VDD sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ unit, tail 3.4 uA
XPR1a PR1 PGF VDD VDD sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2 x 2 units as XPD, chain 1.7 uA
XPR1b PR1 PGF VDD VDD sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPR2a VRH PGF PR1 VDD sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPR2b VRH PGF PR1 VDD sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* reference chain: VB for both detector gates, VRH = VB + Vref, VD for the bleeds
* Vref is a copy of the reference current through rppd, so the set point follows rppd alone.
XRREF VRH VB VSS rppd w=0.5e-6 l=204e-6 b=0 $ 105 kohm, Vref near 0.18 V
XRLIFT VB VD VSS rppd w=0.5e-6 l=172.4e-6 b=0 $ 88 kohm, lifts the detectors for the gain pair's headroom
XNB VD VD VSS VSS sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ bleed mirror diode
XCVRH VSS VRH VSS VSS sg13_lv_nmos w=10u l=5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ 0.4 pF to VSS
XCVB2 VSS VB VSS VSS sg13_lv_nmos w=10u l=5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ 0.4 pF to VSS

* swing detector, XOUT side
* XOUT, not XIN, is sensed: at a fixed crystal current XIN's swing grows as the legs' current
* falls, which would close a fast positive loop around the steering pair.
* Each follower is two 2/0.5 um units in parallel. Its Vgs is then about 20 mV lower on both
* sides, which the shorter XRLIFT gives back, so FILT and HREF keep their recorded levels.
XCC XOUT GS cap_cmim w=11.5e-6 l=11.5e-6 $ 0.2 pF
XRGS VB GS VSS rhigh w=0.5e-6 l=507e-6 b=0 $ 1.5 Mohm, high-pass near 0.5 MHz
XFS1a VDD GS FILT VSS sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ weak inversion at the peaks
XFS1b VDD GS FILT VSS sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBS1a BS1 VD VSS VSS sg13_lv_nmos w=0.4u l=10u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ 2 x 2 units, bleed near 40 nA
XBS1b BS1 VD VSS VSS sg13_lv_nmos w=0.4u l=10u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XBS2a FILT VD BS1 VSS sg13_lv_nmos w=0.4u l=10u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XBS2b FILT VD BS1 VSS sg13_lv_nmos w=0.4u l=10u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XCH FILT VSS cap_cmim w=36.5e-6 l=36.5e-6 $ 2 pF hold, release near 2 us
XFDN FILT ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ reset to no swing

* swing detector, reference side
XFR1a VDD VRH HREF VSS sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as XFS
XFR1b VDD VRH HREF VSS sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBR1a BR1 VD VSS VSS sg13_lv_nmos w=0.4u l=10u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ as XBS
XBR1b BR1 VD VSS VSS sg13_lv_nmos w=0.4u l=10u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XBR2a HREF VD BR1 VSS sg13_lv_nmos w=0.4u l=10u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XBR2b HREF VD BR1 VSS sg13_lv_nmos w=0.4u l=10u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XCR HREF VSS cap_cmim w=18e-6 l=18e-6 $ 0.5 pF

* gain stage
XA1 KG FILT TAIL VDD sg13_lv_pmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u $ large for offset
XA2 DG HREF TAIL VDD sg13_lv_pmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u $ as XA1
XRK KG VK VSS rppd w=1e-6 l=700e-6 b=0 $ 180 kohm, 0.3 V at balance, wide for matching
XRD DG VK VSS rppd w=1e-6 l=700e-6 b=0 $ as XRK
XNK VK VK VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ lifts the loads by a Vgs, so IBS tracks the steering pair
XCKG VSS KG VSS VSS sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ gate filter to VSS
XCDG VSS DG VSS VSS sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ gate filter to VSS

* steering pair on the bias sink
XSK IBP KG IBS VSS sg13_lv_nmos w=40u l=0.5u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u $ keep side, wide for a low Vgs so the sink keeps its headroom
XSD VDD DG IBS VSS sg13_lv_nmos w=40u l=0.5u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u $ dump side, as XSK

.ends punkel_agc
