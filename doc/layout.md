# punkel_gm layout

The transconductor `punkel_gm` is drawn by `layout/punkel_gm.tcl`, a Magic script that places the
kit's generated devices and types out every wire, tie and label. `make layout` runs it headless and
writes `build/layout/punkel_gm.gds`. Magic leaves nSD and EXTBlock off the rhigh, so the script
finishes by running `layout/fix_rhigh.py`, which adds both layers over each resistor body and its
heads (0.18 µm beyond the poly, as the kit's own rhigh cell draws them). The cell is 98 × 151 µm
(14,773 µm²).

![punkel_gm as drawn](punkel_gm_layout.png)

The picture is rendered from the GDS by `layout/render.py`.

## Floorplan

The four legs stand side by side at a 16 µm pitch, each a column from VSS at the bottom to VDD at
the top. From the bottom up a column holds:

| row | contents |
|---|---|
| foot | substrate tie row, the leg's range switches (NMOS, then PMOS in a strip of NWell with its own tie row), the control tracks on Metal3 |
| input | tie row, then XNk with its drain SNk in the middle and its sources on the tie row |
| cascode | XNCk, eight fingers, gate at the bottom, drains joined on a Metal1 bar that carries XOUT |
| PMOS cascode | XPCk in the upper NWell, gate on the common VCP line, drain dropped straight onto the XOUT bar |
| mirror | the shared row of PMOS unit fingers, under an NWell tie row |
| filter | the pull-up of PGk, the gate capacitor XCPGk (eight 10 × 10 µm fingers stacked) and the rhigh XRPGk beside it |

Leg 1 carries the EN and RANGE inverters at its foot. The pin pull-downs sit left of leg 1, one in
the input row and one in the cascode row, so XIN and XOUT need no run to the foot. The diode-side
cascode XPCD and the IBP pull-up sit between legs 2 and 3, under the diode units of the mirror. The
VCP capacitor XCVCP and the two MIM capacitors (XCVCN low, XCIBP above it) stand in a block right
of leg 4. The rhigh of each filter sits in a notch of the NWell, so its body is on the substrate
as in the schematic.

Long vertical runs are on Metal4: the cascode gate line of each leg (VCN for leg 1, CN2 to CN4 from
the switches), the filter feeds (IBP for leg 1, GL2 to GL4), EN and RANGE up to the pull-ups, ENB
to the pin pull-downs, and the VDD trunk down the left side. Horizontal tracks are on Metal3 and
device straps on Metal2.

## Ports and probes

Ports are labelled at the cell's edge in the subcircuit's order.

| port | edge | layer |
|---|---|---|
| VDD | top tie rail | Metal1 |
| VSS | bottom tie rail | Metal1 |
| XIN, XOUT | left | Metal2 |
| IBP, VCN, EN, RANGE | right, foot tracks | Metal3 |
| VCP | right | Metal1 |

The inner nets SN1 to SN4, SP1 to SP4, PD and PG1 to PG4 are labelled too, so a testbench can probe
them on the extracted netlist (for example `v(xdut.xgm.pg1)`).

## Mirror matching

The mirror's diode side XPD and the four leg sources XP1 to XP4 are one row of 44 unit fingers
(5.71 × 1 µm) on one diffusion: a dummy, ten fingers of leg 1, ten of leg 2, the two diode units,
ten of leg 3, ten of leg 4 and a dummy. The diode units are in the middle, so legs 1 and 4 and
legs 2 and 3 sit symmetric about them. Sources (odd columns) drop onto the NWell tie row below;
drains are strapped per leg on Metal2. The dummies have gate, source and drain on VDD. The legs
are contiguous groups rather than finely interleaved, because every leg has its own gate line
PGk, and interleaving would put four gate lines across the row. Each leg's ten fingers are
therefore matched to the diode units by symmetry about the centre, not by common centroid.

## Ties

Substrate tie rows run the full width at the bottom and between the foot and the input row, and
the VSS rail on the left joins them. The farthest N+ outside a well is 14.1 µm from a tie (LU.b
allows 20 µm). The foot NWell has its own tie row, the upper NWell a row under the mirror and one
along the top, and every PMOS capacitor column has a vertical tie strip beside it.

## Extracted wiring against the budgets

From `signoff extract signoff/punkel_core.toml punkel_gm` (Magic, capacitance only) on the layout
described here.

| net pair | budget | extracted |
|---|---|---|
| XIN to XOUT | 30 fF | below 0.01 fF |
| XIN to VSS | 50 fF | 6.6 fF |
| XOUT to VSS | 80 fF | 5.1 fF |
| VDD to XOUT | 5 fF | 1.6 fF |
| PG1 to PG4, each to VSS | 5 fF | 1.0 fF |

XIN runs on Metal1 along the input row and XOUT on Metal2 along the cascode row, 10 µm apart. The
largest coupling on XOUT is to the source nodes SN1 to SN4 (3.5 fF each), from the SN strap that
crosses the cascode's drain fingers. The schematic's wire load estimates were removed from
`cells/punkel_gm.spice` when the layout came in, since the extraction replaces them.

## The benches' netlist

`signoff/punkel.toml` gives punkel_gm its own extraction (`extracted`), which `make layout` writes
to `build/layout/punkel_gm_merged.spice`. `layout/flatten.py` flattens the GDS (Magic finds the
rhigh only in a flat cell), `layout/extract.tcl` extracts it as signoff does but with
`ext2spice merge aggressive`, and `layout/merged.py` gives the subcircuit the schematic's ports and
drops the 24 capacitors of four floating metal pieces. Merged, the 161 devices become 56 (the ten
fingers of a leg source are one device with `m=10`), and a transient of the ripple bench ran in
23.5 s against 39.6 s on signoff's extraction and 25.7 s on the schematic (ss_hot, 0.6 µs, the three run side by side). The
kit divides each device's mismatch by the square root of `m`, so the statistics stay those of
separate fingers. `signoff run` checks that the netlist matches the schematic before it is used.
`signoff/punkel_core.toml` keeps signoff's own extraction for the drawn core's sign-off.

## Our own layout rules

`layout/rules.py` reads the GDS and prints the smallest margin of LU.b and of the wide-line
spacing rules (Metal1 0.22 µm beside lines over 0.3 µm wide, Metal2 to Metal5 0.24 µm beside
lines over 0.39 µm, both over runs above 1 µm, 0.6 µm beside lines over 10 µm wide over runs
above 10 µm, TopMetal2 5 µm beside lines over 5 µm wide over runs above 50 µm). A spacing margin
of 5 µm means no pair was found within 5 µm of the limit. It exits with 1 on a negative margin and
2 on an input it can't read, and `make lvs` runs it after DRC and LVS. signoff takes figures from
a command bench only when the bench reads the extracted netlist, so these margins stay outside
`punkel_core.toml`. `tests/rules.test` checks it on generated layouts with a known answer each way.

On the drawn core:

| rule | margin |
|---|---|
| LU.b | 5.90 µm |
| Metal1 beside lines over 0.3 µm | 0.51 µm |
| Metal2 to Metal5 beside lines over 0.39 µm | 2.06 µm |
| beside lines over 10 µm | 1.70 µm |
| TopMetal2 | no TopMetal2 in the cell |

## What was run

`signoff run signoff/punkel_core.toml` passes: zero DRC errors in the kit's KLayout deck, the
layout matches `cells/punkel_gm.spice`, the locked row negr_h holds at all five corners on the
extracted core, and the planted layout fault is caught. The negr bench was also run through
`signoff sim signoff/punkel_core.toml negr` at the five corners, on the extracted core with the
other blocks as schematics, and again with `--schematic` for comparison.

| corner | rneg_h, extracted (Ω) | rneg_h, schematic (Ω) | rneg_l, extracted (Ω) | rneg_l, schematic (Ω) |
|---|---|---|---|---|
| tt | 238.5 | 239.1 | 953.7 | 956.0 |
| ss_cold | 250.6 | 251.1 | 1003.4 | 1005.6 |
| ss_hot | 181.9 | 182.6 | 730.3 | 732.1 |
| ff_cold | 294.6 | 295.1 | 1175.8 | 1178.2 |
| ff_hot | 198.2 | 198.8 | 768.8 | 770.8 |

The schematic here has no wire load estimates any more, so the two columns differ only by the
extracted wiring, which costs under 0.4 % of −R. The total extracted wiring is 741 fF, most of it
between each PGk line and VDD over its own gate capacitor, where it adds to the filter.

`make pex CORNER=tt` runs negr and osc on the extracted core through `signoff/punkel.toml`. Its
negr gave the same rneg_h and rneg_l at tt as above. Its osc run stopped in ngspice on a preset
parameter the deck asks for (`vs_h16c1_tt`) that the bench's include files did not define at the
time, so no osc figure on the extracted core is recorded yet.

The planted layout fault `tests/faults/cascode_gate_vcn.patch` wires the cascode gates of legs 2
to 4 to VCN, and the match in `punkel_core.toml` catches it.
