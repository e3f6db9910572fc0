# Crossings of the specification's ranges

The locked corners pair each process with its own supply end and passive corner. The ranges also
allow crossings of them, and the shortest transient bench of each block was run once at four of
them, outside CI, on the schematics of every block (punkel_gm without wire loads, as drawn), with
`sh benches/schematic_run.sh CROSSING BENCH`. The ripple bench's edges were compared with
`tclsh benches/edges.tcl FOLDER 1.7e-6 2.1e-6`. At a crossing the transient benches take the
crystal and filter presets of the locked corner named beside it, so the preset is off the
crossing's own regulated swing by the rppd corner. The runs of 2026-12-26 used the cells of the
commit that added this note (the loop bench at ss, −40 °C with bcs passives ran with its earlier
growth windows at 1 and 3 µs, the others at 5 and 9 µs).

| crossing | presets of | osc duty (%) | osc growth 32 / 8 MHz (/ms) | ripple 32 / 16 MHz (ps) | loop swing 32 / 8 MHz (%) |
|---|---|---|---|---|---|
| ss, 1.08 V, −40 °C, bcs | ss_cold | 49.5 to 49.8 | −5.35 / −2.89 | 51.9 / 68.8 | below 80 / below 80 |
| ff, 1.08 V, 105 °C, bcs | ff_hot | 49.3 to 49.8 | +4.27 / +2.02 | 29.7 / 41.3 | 101.0 / 101.6 |
| ff, 1.32 V, 105 °C, wcs | ff_hot | 49.5 to 49.9 | +6.75 / +3.13 | 12.5 / 32.4 | above 120 / above 120 |
| ss, 1.08 V, 105 °C, bcs | ss_hot | 48.9 to 49.9 | −5.47 / −3.00 | 60.3 / 68.6 | below 80 / below 80 |

Every block works at every crossing. Duty stays within 48.9 to 49.9 % on all four crystals and the
ripple row's 100 ps holds with at least 31 ps to spare. The loop converges at each: where the
bracket holds (ff at 1.08 V) the swing settles at 101 % of the ff_hot recording, and elsewhere
growth has one sign at both presets, toward a set point outside the bracket. With bcs passives at
the ss process the swing settles below 80 % of the ss corners' recordings (made with wcs
passives), and with wcs passives at ff above 120 % of ff_hot's, because the set point follows
rppd. The negative growth in osc at the bcs crossings is the same effect: the ss presets lie above
the crossing's regulated swing, and the pins then drift by 20 to 26 mV over osc's last 2 µs,
against 20 mV of the own row pin_settling at the locked corners. The slicer's tail keeps 76 mV at
ss, 105 °C with bcs passives (range H), its lowest, and 88 mV at ss, −40 °C with bcs passives.
At ff, 1.32 V, 105 °C with wcs passives the oscillating supply current is 307.9 µA in range H,
above the 300 µA that the specification states at tt only.

Earlier crossing runs of negr, stab and ibias are recorded in `doc/core_design.md`.
