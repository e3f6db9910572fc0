* punkel_slicer: AC-coupled clock slicer with hysteresis

.subckt punkel_slicer VDD VSS XIN XOUT VBN EN RANGE CLK

* enable and range inverters
XNEN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; static, minimum size
XPEN ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; static, minimum size
XNRG RANGEB RANGE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; static, minimum size
XPRG RANGEB RANGE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; static, minimum size

* tail gate switches and filters
XSWL VBN EN TGL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; switch, carries no DC
XOFL TGL ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; holds tail off
XSWH TGL RANGE TGH VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; switch, carries no DC
XOFH TGH RANGEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; holds H tail off
XCTL VSS TGL VSS VSS sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; gate filter, about 0.2 pF
XCTH VSS TGH VSS VSS sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; gate filter, about 0.2 pF

* input coupling and common mode
* The pair compares XIN with a fifth of XOUT. XIN follows the crystal's motional current, while
* XOUT's phase moves with the core's current whenever the supply steps, so XOUT gets little weight.
* The fifth cancels the share of XOUT that C0 carries onto XIN with the 3 pF bench crystals.
XCCI GIN XIN cap_cmim w=14u l=14u ; 0.3 pF, divides pair load off XIN
XCCO GOUT XOUT cap_cmim w=6.3u l=6.3u ; 0.06 pF, a fifth of XCCI
XCCG GOUT VSS cap_cmim w=12.65u l=12.65u ; 0.24 pF, makes up GOUT's 0.3 pF
XRBI CM GIN VSS rhigh w=0.5u l=110u ; 330 kohm, high-pass near 1.5 MHz, sheds the pins' slow DC moves
XRBO CM GOUT VSS rhigh w=0.5u l=110u ; matches XRBI

* common-mode replica
XNRP PREP TGL VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 1.25 uA at VBN density
XPR1 PREP PREP VDD VDD sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; low Vdsat at 1.25 uA
XPR2 CM PREP VDD VDD sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches XPR1
XCPR VDD PREP VDD VDD sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; gate filter to VDD
XMRP CM CM SREP VSS sg13_lv_nmos w=0.5u l=0.35u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; pair device, density near H
XRRP SREP VSS VSS rhigh w=0.5u l=68u ; 200 kohm, about 0.25 V tail Vds
XCCM VSS CM VSS VSS sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; CM filter, about 0.2 pF
XOFC CM ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; parks inputs low

* input pair and tail
XM1 DA GIN TAIL VSS sg13_lv_nmos w=1.5u l=0.25u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; small, low Cgd and drain C
XM2 DB GOUT TAIL VSS sg13_lv_nmos w=1.5u l=0.25u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; matches XM1
XTL TAIL TGL VSS VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 2.5 uA, VBN density
XTH TAIL TGH VSS VSS sg13_lv_nmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; 12.5 uA more in H

* hysteresis load
XPDA DA DA VDD VDD sg13_lv_pmos w=0.6u l=0.2u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; short L for speed
XPDB DB DB VDD VDD sg13_lv_pmos w=0.6u l=0.2u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; short L for speed
XPXA DA DB VDD VDD sg13_lv_pmos w=1.2u l=0.2u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; twice the diode, latch gain
XPXB DB DA VDD VDD sg13_lv_pmos w=1.2u l=0.2u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; twice the diode, latch gain
XPUA DA EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum, off while enabled
XPUB DB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum, off while enabled

* current-mode second stage
XP6 MIR DA VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u ; about 6x the diode current, so DEC slews fast through the buffer's VDD-referenced threshold
XP7 DEC DB VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u ; matches XP6
XN8 MIR MIR VSS VSS sg13_lv_nmos w=1.2u l=0.2u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; short L for speed
XN9 DEC MIR VSS VSS sg13_lv_nmos w=1.2u l=0.2u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; matches XN8
XOFD DEC ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum, off while enabled

* output buffer, two stages
XNB BUF DEC VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; small, keeps DEC near 7 fF
XPB BUF DEC VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; small, keeps DEC near 7 fF
XNO CLK BUF VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; drives buf_2 and 20 fF
XPO CLK BUF VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u ; twice XNO

* wire estimates
CwDA DA VSS 1f ; latch node
CwDB DB VSS 1f ; latch node
CwDEC DEC VSS 1.5f ; stage 2 output
CwGIN GIN VSS 2f ; coupling cap to pair
CwGOUT GOUT VSS 2f ; coupling cap to pair

.ends punkel_slicer
