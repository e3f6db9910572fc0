# Core design notes: punkel_gm and punkel_bias

## Transconductor

`punkel_gm` is four identical legs in parallel on XOUT. Each leg is an NMOS input device (gate XIN) under an NMOS cascode (gate VCN), loaded by a PMOS cascode (gate VCP) on a PMOS current source. The source devices mirror a diode side that takes IBP (up to 10 µA, from the bias block's sink through `punkel_agc`) through its own PMOS cascode, with the source gate tied to the cascode's drain. This is a low-voltage cascode mirror, so the diode side and every leg see the same source-device drain voltage and the 50 µA per leg at full current is set by the 5:1 width ratio alone (two unit fingers on the diode side, ten a leg). The feedback resistor holds XIN = XOUT at DC, so XOUT rests at the input device's Vgs. While the crystal swings, the regulation loop lowers IBP and with it every leg's current (`doc/agc_design.md`).

The input devices are short (6/0.25 µm) so that they run in moderate inversion with a high Vgs. At 35 µA the first cut's 40/0.5 µm devices rested XOUT at 0.287 V at ss_hot, which could not hold two stacked NMOS devices saturated. A short device has a higher threshold (the halo implants) and gives 0.47 V at ss_hot at a gm/Id near 11, and the legs run 50 µA to keep the −R rows' margin. The NMOS cascodes are wide (60/0.5 µm) for a low vdss.

Leg 1 always runs while EN is high. Legs 2 to 4 take their cascode gate from VCN and their source gate from IBP through transmission gates on RANGE. When a leg is off, a small NMOS holds its cascode gate at VSS and a small PMOS holds its source gate at VDD, so it carries no current in either direction. With EN low, IBP is pulled to VDD, the bias block drives VCN to VSS and VCP to VDD, and two small long NMOS pull XIN and XOUT to VSS.

Each leg's source gate PGk hangs on its own filter: 0.1 MΩ of rhigh from IBP (leg 1) or from the range switch's output GLk (legs 2 to 4), and about 9 pF of PMOS gate capacitance (an inverted `sg13_lv_pmos` 80/10 µm) to VDD, a corner near 0.17 MHz. The diode node IBP itself has capacitance to VSS (the mirror drain and its wires) and cannot follow VDD at 20 MHz; every percent by which a leg's gate lags VDD costs about 4 µS of VDD-to-XOUT transconductance. The filters hold each PGk to VDD at the ripple's frequencies, and the switches sit ahead of them, so their channel capacitance to RANGE and RANGEB stays off the gates. The PMOS cascodes are at minimum length (10.4/0.13 µm), which cuts their drain capacitance to VDD on XOUT to a quarter of the first cut's 40/0.5 µm. VCP has 4.6 pF of PMOS gate to VDD and VCN 0.6 pF of cap_cmim to VSS; IBP keeps 0.6 pF of cap_cmim to VDD. Why these were added is in `doc/failures.md`, under "VDD reached the crystal port at 20 MHz".

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| XIN | in | crystal pin, gate of the four input devices |
| XOUT | out | crystal pin, drain of the four legs |
| IBP | in | PMOS gate line, 10 µA sunk by the bias block |
| VCN, VCP | in | NMOS and PMOS cascode gates |
| EN | in | high runs the core |
| RANGE | in | low runs leg 1 (L), high runs legs 1 to 4 (H) |

## Bias block

`punkel_bias` takes IREF through a transmission gate into a cascoded reference. The reference is a self-cascode (a long bottom device in triode under a top device of 16 times its W/L, both gates on REF) with a diode-connected cascode above it (REFT). Its outputs copy the self-cascode from the gate line GN and the cascode from GC, so every output drain below its cascode sits at the same voltage as in the reference. GN and GC are both filtered by 0.3 MΩ of rhigh and 2 pF of cap_cmim to VSS, which keeps the reference's ripple injection off the mirror. With EN low the transmission gate opens and the pin has no path to VSS, so the bench's source just saturates at VDD.

The NMOS mirror (2.5 µA a unit) feeds IBP (four units), the DP sink (one unit, the reference of the bias block's own PMOS sources), the VCP sink and the MN sink. The DP sink is cascoded from GC, not from VCN, so the block starts from IREF alone.

| port | direction | function |
|---|---|---|
| IREF | in | 10 µA pushed in from VDD. Open when EN is low |
| EN | in | high runs the block |
| IBP | out | 10 µA sink for the transconductor's diode side. No current when EN is low |
| VCN | out | NMOS cascode gate. VSS when EN is low |
| VCP | out | PMOS cascode gate. VDD when EN is low |
| VBN | out | slicer bias, gate of a diode-connected `sg13_lv_nmos w=2u l=2u` at 5 µA. VSS when EN is low |
| XOUT | out | ripple canceller, sinks about 2.3 µA and the VDD-coupled current of the PMOS cascodes. No current when EN is low |

### How VCN and VCP are made

XOUT rests at Vgs of the input device, and that voltage has to hold both the input device and its cascode in saturation. The model's Vdsat of both is a few UT, so it rises with temperature, while Vgs falls. We therefore split the available voltage in a fixed ratio instead of adding a Vdsat-like margin: the input device's drain is placed at half its own Vgs.

For VCN, a replica input device XNR (0.33/0.25 µm) runs at about the leg's current density and gives DN = Vgs of the input. An rhigh divider (0.1 and 0.126 MΩ) puts MN near half of DN. A cascode replica XNCR, at the leg cascode's density, is diode-connected with its source on MN, so its gate VCN is exactly the voltage that puts a leg cascode's source on MN. The current XP2 pushes through XNCR is taken back out of MN by the XKNT sink, so the divider only carries the mismatch between the two. Because the ratio is a resistor ratio and both Vgs come from replicas of the leg devices, VCN follows process and temperature without any fitted constant.

VCP is the mirror image from VDD. XPR is a replica of the PMOS source device at the leg's density, and its gate line DP is also the gate of the bias block's own PMOS sources. The divider XRPA and XRPB puts MP at half its Vsg below VDD. XPCR, a PMOS cascode replica with its source on MP, gives VCP, and XP4 supplies the replica's current into MP so that the divider stays unloaded.

The table shows the tracking at rest, range H, from negr's operating point on the schematic (SN1 is the source of leg 1's NMOS cascode).

| corner | XOUT (V) | DN (V) | MN (V) | SN1 (V) | VCN (V) | VCP (V) |
|---|---|---|---|---|---|---|
| tt | 0.458 | 0.438 | 0.223 | 0.231 | 0.534 | 0.419 |
| ss_cold | 0.537 | 0.557 | 0.291 | 0.301 | 0.703 | 0.157 |
| ss_hot | 0.475 | 0.463 | 0.236 | 0.245 | 0.544 | 0.274 |
| ff_cold | 0.437 | 0.401 | 0.203 | 0.210 | 0.508 | 0.577 |
| ff_hot | 0.380 | 0.301 | 0.151 | 0.157 | 0.349 | 0.712 |

## Sizes

Junction areas and perimeters of every MOS follow the kit's formulas (z1 = 0.34 µm, z2 = 0.38 µm).

| block | device | W / L (µm), fingers | role |
|---|---|---|---|
| gm | XN1 to XN4 | 6 / 0.25, 2 | input, 50 µA each at full current |
| gm | XNC1 to XNC4 | 60 / 0.5, 8 | NMOS cascode |
| gm | XPC1 to XPC4 | 14.86 / 0.13, 2 | PMOS cascode, minimum L for low drain capacitance |
| gm | XP1 to XP4 | 57.14 / 1, 10 | PMOS source, ten unit fingers |
| gm | XPD, XPCD | 11.43 / 1, 2 and 2.972 / 0.13, 1 | diode side at 10 µA |
| gm | XRPG1 to XRPG4 | rhigh 0.5 / 30.9 | leg gate filters, 0.1 MΩ |
| gm | XCPG1 to XCPG4 | PMOS 80 / 10, 8 | leg gate filters, about 9 pF to VDD |
| gm | XCVCP | PMOS 40 / 10, 4 | VCP to VDD, 4.6 pF |
| gm | switches, pull-ups, pull-downs | 0.5 / 0.13 (N), 1 / 0.13 (P) | gate lines only |
| gm | XXIDN, XXODN | 0.3 / 0.5 | pin pull-downs |
| bias | XRB, XRT, XRC | 16 / 2, 64 / 0.5, 64 / 1 | reference, four units |
| bias | XIB, XIT, XIC | as the reference | IBP, 10 µA |
| bias | unit sink | 4 / 2 under 16 / 0.5, cascode 16 / 1 | 2.5 µA |
| bias | XKPB, XKPT | 3.3 / 2 under 52 / 2 | VCP sink, long top |
| bias | XPR | 2.4 / 1 | PMOS source replica |
| bias | XP1 to XP4, XPC1 to XPC3 | 2.857 / 1 and 2.857 / 0.5 a unit | leg densities at 2.5 µA |
| bias | XPCR | 0.743 / 0.13 | leg cascode density, makes VCP |
| bias | XNR, XNCR | 0.33 / 0.25, 2.857 / 0.5 | input and cascode replicas |
| bias | XNB | 2 / 2 | slicer bias at 5 µA |

## First-cut results

All figures in this section are from the first cut's schematics (40/0.5 µm input devices at 35 µA), before the leg gate filters and the short PMOS cascodes went in (XPC 40/0.5 µm, XPCR 2.857/0.5 µm), run on a hand testbench. The current cells' figures are those of the sign-off run in the README. The testbench loads the core as the top cell does: the bias block, 1 MΩ rhigh feedback (`w=0.5u l=367.5u` stand-in), 8 pF cap_cmim plus 1 pF on each pin, C0 = 3 pF, and IREF from two stacked `sg13_lv_pmos` (16 µm wide) with gates tracking VDD. The negative resistance is −Re(V(XIN, XOUT)/I) for a 1 A AC source between the pins, at 32 MHz in H and 8 MHz in L. The transconductance is the short-circuit value at the same frequencies (XOUT held by 1 F, XIN driven through 1 F). The VDD change is the supply source's current at .op at 1.08 and 1.32 V, with the corner's process and temperature. Currents are at the corner's own VDD.

| corner | −R H (Ω) | −R L (Ω) | gm H (mS) | gm L (mS) | I core H / L (µA) | I bias (µA) | VDD change H / L (%) |
|---|---|---|---|---|---|---|---|
| tt | 270 | 1075 | 2.82 | 0.71 | 150.3 / 45.1 | 14.9 | 0.27 / 0.29 |
| ss_cold | 295 | 1195 | 3.45 | 0.88 | 148.6 / 44.6 | 15.5 | 0.37 / 0.39 |
| ss_hot | 196 | 784 | 2.19 | 0.55 | 149.7 / 44.9 | 15.0 | 0.34 / 0.36 |
| ff_cold | 347 | 1376 | 3.52 | 0.88 | 150.7 / 45.1 | 14.7 | 0.23 / 0.24 |
| ff_hot | 185 | 745 | 1.80 | 0.45 | 151.5 / 45.4 | 14.3 | 0.28 / 0.28 |

The rows ask for 120 Ω (H) and 450 Ω (L) at every corner. The VDD change is of the whole supply current (core, bias block and the IREF source), and the limit is 1 %. The core's own share is 0.21 to 0.36 %.

Crossings, run once:

| case | −R H (Ω) | −R L (Ω) | gm H (mS) | gm L (mS) |
|---|---|---|---|---|
| ff, 1.08 V, 105 °C, bcs | 184 | 742 | 1.79 | 0.45 |
| ss, 1.08 V, −40 °C, bcs | 334 | 1372 | 3.40 | 0.88 |
| ff, 1.32 V, 105 °C, wcs | 175 | 691 | 2.03 | 0.50 |
| ss, 1.08 V, 105 °C, bcs | 217 | 869 | 2.02 | 0.51 |

With EN low at tt, XIN and XOUT sit at VSS (below 3 µV), IREF rises to VDD and no higher, and the supply current is 4.6 nA (285 nA at ff_hot).

## Headroom at the slow corners

The slow corners at 1.08 V set the headroom: ss_cold for the PMOS side and ss_hot for the NMOS side. At rest (full current, no swing) every core device must keep 30 mV over the model's vdss. The table is negr's operating point in range H on the schematic (`signoff sim signoff/punkel.toml negr --schematic --at devices=1`), leg 1 and the diode side; legs 2 to 4 match leg 1.

| device | vds ss_cold (V) | vdss ss_cold (V) | margin ss_cold (mV) | vds ss_hot (V) | vdss ss_hot (V) | margin ss_hot (mV) |
|---|---|---|---|---|---|---|
| XN1 input | 0.301 | 0.134 | 167 | 0.245 | 0.189 | 56 |
| XNC1 NMOS cascode | 0.236 | 0.096 | 140 | 0.229 | 0.147 | 82 |
| XPC1 PMOS cascode | 0.268 | 0.131 | 137 | 0.355 | 0.181 | 175 |
| XP1 PMOS source | 0.274 | 0.139 | 136 | 0.250 | 0.197 | 53 |
| XPD diode-side source | 0.275 | 0.139 | 136 | 0.244 | 0.197 | 47 |
| XPCD diode-side cascode | 0.277 | 0.132 | 146 | 0.258 | 0.182 | 75 |

While the crystal swings only the legs' PMOS source and cascode must stay saturated, because a PMOS device in triode ties XOUT to VDD while an NMOS device in triode at XOUT's trough ties it to VSS, the quiet rail. `benches/headroom.sp` runs the 16 MHz crystal (the one the loop takes furthest from full current) at its recorded regulated swing with the loop's filter node preset, and takes the smallest vds − vdss over the last four cycles of a 4 µs run (`sh benches/schematic_run.sh CORNER headroom`, schematic). The first column is the run's operating point, which has the regulated current, not the full current of the table above.

| device | ss_cold at t = 0 (mV) | ss_cold over the cycle (mV) | ss_hot at t = 0 (mV) | ss_hot over the cycle (mV) |
|---|---|---|---|---|
| XN1 input | 269 | −199 | 148 | −296 |
| XNC1 NMOS cascode | −33 | −243 | −82 | −235 |
| XPC1 PMOS cascode | 198 | 100 | 237 | −9 |
| XP1 PMOS source | 283 | 261 | 191 | 177 |
| XPD diode-side source | 270 | 256 | 164 | 166 |
| XPCD diode-side cascode | −28 | −9 | −91 | −98 |

A later check on the present cells (the osc bench's ss_cold and ss_hot decks of the CI run of commit 961e12e, punkel_gm extracted, with SP1 and SN1 saved, 32 and 16 MHz crystals over the three cycles where duty is read) found XOUT's peak higher than below: 0.605 and 0.571 V at ss_cold, 0.670 and 0.636 V at ss_hot. The source device then keeps at least 0.279 V (ss_cold) and 0.246 V (ss_hot) of Vsd, the cascode at least 0.191 V and 0.154 V, and the input device falls to 8 to 64 mV of Vds at XOUT's trough. Against the at-rest vdss of the table above (0.181 V for the cascode at ss_hot) the cascode is in triode at XOUT's peak at ss_hot; its vdss at the regulated current was not probed. The osc decks of the CI run of commit 868ffb4 (pins and FILT preset where the bench ends, range H read at 1 to 4 µs), run again with SP1 and SN1 saved, put XOUT's peak higher still: 0.668 V (32 MHz) and 0.614 V (16 MHz) at ss_cold, 0.688 and 0.646 V at ss_hot, since the pins now sit at their oscillating averages when duty is read. The cascode then keeps at least 0.138 and 0.153 V of Vsd at ss_cold and 0.149 and 0.144 V at ss_hot, the source device at least 0.274 and 0.242 V. The cascode's vdss at the regulated current, probed on the schematic with `benches/headroom.sp` (16 MHz, largest vdss over the last four cycles), is 0.104 V at ss_cold and 0.154 V at ss_hot, where the bench gives the cascode +100 and −8 mV over the cycle. So at ss_cold the cascode keeps 35 to 50 mV over its vdss at XOUT's peak, and at ss_hot it sits 5 to 10 mV inside triode at the peak, as the Limits below say; these pairs compare vdss from the schematic run with Vsd from the extracted one. The paragraph below is from the first cut of the loop.

XOUT runs from −0.012 to 0.527 V at ss_cold and from −0.017 to 0.612 V at ss_hot. At ss_cold the PMOS pair keeps 100 mV over the whole cycle, as the plan asks. At ss_hot the regulated swing is the highest of all corners (rppd's wcs corner raises the set point by about 10 %) and the leg's PMOS cascode touches triode by 9 mV at XOUT's peak, where it also has the highest vdss. At the regulated current the NMOS cascode and the diode-side cascode XPCD sit in triode even at t = 0, because VCN and VCP keep their full-current values while the legs' Vgs shrink. The diode-side cascode in triode moves the mirror's ratio, which the loop takes up, and its drain is not on XOUT.

## Supply rejection at the crystal port

The 20 MHz component that VDD puts on the crystal port (XIN minus XOUT) pulls a crystal near 20 MHz, and the own row ripple_pulling holds that pulling to 100 ps. We traced the path with an `.ac` at 20 MHz on the pull bench's circuit, with punkel_gm as a schematic, the motional arm open and VDD carrying the AC source. Each leg's PMOS cascode had its drain, source and well split by 0 V sources, and XIN and XOUT were held by 1 F to read the current that each branch pushes into them. The port voltage is then the sum of each branch current times its transimpedance to the port, and the sum matched the plain `.ac` at each corner in the table. The loop's hold node FILT was held at the value it takes with the 16 MHz crystal running, which puts the legs at 4 to 10 µA each, near their current in the running oscillator.

Currents into XOUT per volt of VDD at 20 MHz, regulated current:

| corner | PMOS channel (µA) | cascode gate overlap (µA) | cascode drain junctions (µA) | NMOS side (µA) | port (µV) |
|---|---|---|---|---|---|
| tt | 0.89 | 3.25 | 1.28 | 0.13 | 177 |
| ss_cold | 0.97 | 3.35 | 1.42 | 0.20 | 183 |
| ss_hot | 1.00 | 3.20 | 1.48 | 0.14 | 174 |
| ff_cold | 0.92 | 3.27 | 1.12 | 0.16 | 182 |

The port column is the 20 MHz amplitude for the bench's 100 mV square. The overlap and junction currents are almost purely capacitive and make about 85 % of the port's ripple. VCP has to follow VDD, since its lag moves each cascode's source and so the source device's drain, so each cascode's gate-drain overlap (about 6.6 fF a leg) couples VDD straight onto XOUT. The drain junctions to the VDD well add 9 to 12 fF. At full current (the `.ac` at rest that the bench prints) the channel current rises to 4.7 to 5.8 µA, mostly in phase with VDD, because the minimum-length cascodes have an intrinsic gain of only 12 to 18, so their source node follows VDD to just 91 to 94 %.

This explains why more capacitance on the gate lines did little. An extra 7.5 pF of cap_cmim from IBP and from VCP to VDD cut VCP's lag at ff_cold from 16 to 7.5 mV but moved the port only from 207 to 199 µV at rest. From the device figures, a longer cascode of the same vdss trades channel current for more overlap and junction and comes out worse, and a separate well for each cascode would tie its junction to a node that follows VDD to 94 %. Neither was tried on the circuit.

### The canceller

Because the coupling is a fixed capacitance of about 40 fF from VDD onto XOUT, we take the same current back out with a copy. In `punkel_bias`, one PMOS unit (DP and VCP, about 2 µA) feeds an NMOS diode CXA (2/0.5 µm), and a 41 fF cap_cmim (5.2 µm square) runs from VDD to CXA. An identical NMOS on XOUT mirrors the diode's current, so it sinks its DC share and the capacitor's current, which is the same size as the cascodes' coupling and opposite in sign. The diode's pole lies between 105 and 175 MHz over the corners, so the copy lags by under 11° at 20 MHz. The diode's small phase lag also turns part of the copy into an in-phase sink, which takes up most of the remaining channel current. The sink works in both ranges, because the cascodes of the legs that are off still sit on VCP and XOUT. With EN low, DP and VCP go to VDD and the canceller carries no current.

The `.ac` with punkel_gm extracted and FILT held gives 20 to 37 µV on the port with the canceller against 157 to 165 µV without, at all five corners (range L at rest, tt and ss_cold: 31 and 27 µV against 167 and 169 µV). The capacitor was sized in transient at ss_cold (extracted): 4.6, 5.2 and 5.8 µm squares left 17.6, 16.1 and 47.3 µV of 20 MHz on the port once the drift terms described below are fitted out.

### Results

`signoff sim signoff/punkel.toml pull` at each corner with the canceller, punkel_gm extracted and every other block a schematic. The columns without the canceller come from the same decks with its five devices taken out by hand, except ss_cold, which is the bench run on the cells before the change.

| corner | edge_20ppm_ps without | edge_20ppm_ps with | v20_uv with | port_rest_db with | 20 MHz component without and with, drift fitted out (µV) |
|---|---|---|---|---|---|
| tt | 100.2 | 8.0 | 11.1 | −63.5 | 138 and 12 |
| ss_cold | 152.7 | 77.2 | 109.6 | −59.7 | 132 and 16 |
| ss_hot | 76.1 | 54.1 | 88.6 | −59.5 | 148 and 19 |
| ff_cold | 155.0 | 47.7 | 56.1 | −63.2 | 148 and 8 |
| ff_hot | 134.6 | 63.4 | 83.7 | −73.6 | 129 and 24 |

On the schematic of punkel_gm the ff_cold figure went from 165.9 to 62.0 ps (the bench's deck with the canceller added by hand). With the canceller, negr at ss_hot gives 179.7 Ω in H and 700.5 Ω in L, stab at ss_hot 70.2° and ibias at ss_cold 0.68 %. The canceller's 2.3 µA off XOUT comes out of the input devices' share. The same negr deck without the canceller gives 181.2 and 724.6 Ω, so it costs 0.8 % of −R in H and 3.3 % in L. osc at tt gives duty from 49.6 to 49.9 %, idd_h 224.2 µA and idd_l 90.6 µA.

At the ss and ff corners the bench's figure is no longer set by the port's 20 MHz component. There the ripple also steps VDD's mean by 50 mV, and in the 2.5 to 3.5 µs window the rippled-minus-clean port still carries a drift of its mean (about 6 mV/µs at ss_cold) and a 16 MHz difference that grows through the window (1.1 to 3.5 mV). Neither is steady over the window, so both leak into `phasor.tcl`'s 20 MHz sum. A least-squares fit over the same window (a scratch script at the time) with a quadratic drift, a 16 MHz tone of quadratic amplitude and the 20 MHz tone gives the last column. The same fit recovers 16.0 µV from a synthetic 16 µV tone under that drift and 16 MHz term, where the plain sum reads 105.8 µV. At ss_cold the fitted component alone would give about 11 ps, and the rest of the 77.2 ps is leakage. The leakage can hide ripple as well: without the canceller at ss_hot the bench read 76.1 ps while the fitted component (148 µV) stands for about 90 ps.

`benches/phasor.tcl` now makes that fit itself (`phasor::fitted`): a mean drifting as a quadratic, a 16 MHz tone whose in-phase and quadrature amplitudes drift as quadratics, steady tones at 4 and 36 MHz (the mixing products, which the drift terms would otherwise bend by 3 % in a test), and the 20 MHz tone, over the same 2.5 to 3.5 µs window. The figure edge_20ppm_ps is taken from the fitted tone; the plain sum stays printed as v20_sum_uv and edge_20ppm_sum_ps, and the `.ac` figure at rest as edge_20ppm_rest_ps. Its tests in `tests/phasor.test` read 20.00 µV back from a 20 µV tone under the drift and 16 MHz difference seen at ss_cold (the plain sum reads over 40 µV there), twice that at another phase, the same with the runs swapped, the plain sum where nothing else is present, and fail on a tone at the carrier, a short window and different time grids. Applied to the pull waveforms of the whole `signoff run` on the tree of 961e12e (punkel_gm extracted), it reads:

| corner | v20_sum_uv | edge_20ppm_sum_ps (the old figure) | v20_uv fitted | edge_20ppm_ps |
|---|---|---|---|---|
| tt | 24.1 | 17.3 | 24.3 | 17.5 |
| ss_cold | 156.6 | 110.3 | 26.0 | 18.3 |
| ss_hot | 55.0 | 33.6 | 37.8 | 23.1 |
| ff_cold | 64.0 | 54.4 | 38.3 | 32.6 |
| ff_hot | 89.8 | 68.1 | 22.9 | 17.3 |

The `.ci/run` of commit 868ffb4 (presets found again) reads edge_20ppm_ps from 16.3 ps (tt) to 33.6 ps (ff_cold), where the plain sum reads up to 137.2 ps (ss_cold) and the `.ac` at rest up to 59.9 ps.

## Limits

- At ff_hot XOUT rests at 0.380 V, and the input device sits 40 mV below its vdss (the diode-side source 1 mV below). Only the slow corners are held to the saturation rule.
- At ss_hot, at the regulated swing, the legs' PMOS cascode touches triode by 9 mV at XOUT's peak (table above), and by about 5 to 10 mV at the osc bench's 32 and 16 MHz peaks with its pins preset (CI run of 868ffb4).
- In the first cut the output conductance cost more than the 3 % aimed for at the hot corners. An estimate of g/(ωC2)² from Re Y at XOUT (XIN at AC ground, Rfb included) gives 8 Ω in H (4 %) and 22 Ω in L (3 %) at ss_hot, and 29 Ω in H (16 %) and 93 Ω in L (12 %) at ff_hot. The −R figures above already include this loss.
- The MN and VCP sinks have no cascode. The IBP sink's cascode (now under the loop's steering pair, node IBS) is near the edge of saturation at ss_cold at full current, which raises the ibias figure there (`doc/agc_design.md`). At the crossing ss, −40 °C with bcs passives, ibias reads 0.93 % against the 1 % limit.
- The ripple canceller is matched to the cascodes' overlap and junction capacitance of the schematic and the extracted core. A change to the PMOS cascodes or their wiring needs XCX sized again from the pull bench at ss_cold. It was checked at the five corners, not under mismatch.
- The cascode gate lines VCN and VCP each leave the divider at a node with 0.05 to 0.15 MΩ of source resistance. A mismatch of the P and N currents feeding MN or MP moves the split directly, so mismatch runs should check it.
