# punkel

punkel is a Pierce crystal oscillator macro for a microcontroller on IHP SG13G2. It runs from
the CPU's own 1.2 V rail (1.08 to 1.32 V, -40 to 105 °C) and keeps that rail's switching noise
out of the clock. A static pin selects range L (4 to 8 MHz crystals up to 150 Ω ESR) or range H
(16 to 32 MHz up to 40 Ω). Both ranges use two 8 pF on-chip load capacitors and crystals of up
to 3 pF shunt capacitance. There is no trim and no logic, so every figure is untrimmed.

What sets the design apart is its fully cascoded transconductor and bias. Every current that
reaches XIN, XOUT or the slicer passes through a cascode, and every bias gate is filtered to its
own rail. The NMOS input device carries an NMOS cascode, and its PMOS current source is cascoded
on both the diode and the output side of its mirror, so the drains match and the output
resistance is high. The cascode gates come from replicas of the leg devices, so they track
process and temperature and keep the stack saturated at the slow corners and 1.08 V. A VDD step
then moves neither the core's current nor the rest point of XOUT, and the negative resistance
hardly depends on VDD. What VDD still reaches XOUT through is capacitance: the PMOS cascodes'
gate overlap and drain junctions make about 40 fF from VDD, and a copy of that capacitance in the
bias block, mirrored onto XOUT, takes the same current back out.

An amplitude regulation loop keeps the cascodes working while the crystal swings. It senses
XOUT's peak through a small capacitor and steers part of the bias block's 10 µA away from the
legs' mirror, so every crystal settles near 0.25 to 0.29 V a pin at tt and 0.22 to 0.32 V over
the corners (osc bench, run below), with the legs' PMOS source and cascode saturated over the
cycle, instead of clipping at both rails. With no swing the loop asks for the
full current, so start-up and the small-signal −R are those of the unregulated core.

```
 VDD (shared with the CPU)
 IREF 10 uA --> +-------------+ IBS  +------------+ IBP   +--------------------------+
 EN ----------> | punkel_bias |----->| punkel_agc |------>| punkel_gm (drawn)        |--+-- XOUT --+
                | cascode     |      | XOUT peak  |       | 4 cascoded legs          |  |          |
                | mirror,     |      | against a  |<------| RANGE: L leg 1, H 1 to 4 |  |       crystal
                | replicas    |      | rppd Vref  | XOUT  |                          |<-+-- XIN ---+
                +-------------+      +------------+       +--------------------------+
                  | VBN, VCN, VCP                      punkel_rfb: 1 Mohm rhigh, XIN to XOUT
                  v                                    C1, C2: 8 pF cap_cmim, XIN and XOUT to VSS
                +--------------------------------------------+
                | punkel_slicer: XIN against a fifth of XOUT,|--> CLK
                | AC-coupled onto an NMOS pair with          |
                | hysteresis, current-mode second stage      |
                +--------------------------------------------+
```

| pin | function |
|---|---|
| VDD, VSS | 1.08 to 1.32 V supply, shared with the CPU's logic |
| XIN, XOUT | crystal pins, resting at the input device's Vgs (0.38 to 0.54 V over the corners, negr operating points on the schematic in `doc/core_design.md`); pulled to VSS when EN is low |
| IREF | 10 µA pushed into the pin from VDD; the pin sits one Vgs up (0.22 to 0.41 V); high impedance when EN is low |
| EN | static; high runs the oscillator, low leaves leakage only and holds CLK low |
| RANGE | static; low selects L (one leg), high selects H (four legs) |
| CLK | rail-to-rail clock into one sg13g2_buf_2 input and 20 fF of wire |

## Results

The figures below come from `signoff run signoff/punkel.toml --release`, run in a clean clone of
commit a10231f on 2026-12-26 (SIGNOFF PASS), with punkel_gm drawn and extracted (capacitance only,
parallel fingers merged, `doc/layout.md`) and every other block as a schematic, over the five
corners and 16 fixed-seed mismatch samples at tt. The worst figure and its corner are given.
The limits are the specification's, locked in `signoff/punkel.limits.toml`; the rows after the
stretch rows are our own. `signoff/pending` lists what is not met or not built, with its reason.
The datasheet (`doc/datasheet.md`) gives the same rows with their sources, and what an
integrator needs beside them: the crystal's −R margin, drive level, start-up time and supply
current per range.

| row | limit | worst | at | source | status |
|---|---|---|---|---|---|
| negative resistance, H, 32 MHz, C0 = 3 pF | ≥ 120 Ω | 178.4 Ω | ss_hot | extracted core | met |
| negative resistance, L, 8 MHz, C0 = 3 pF | ≥ 450 Ω | 698.2 Ω | ss_hot | extracted core | met |
| core bias current change, 1.08 to 1.32 V | ≤ 1 % | 0.68 % | ss_cold | extracted core | met |
| edge move under 100 mV, 20 MHz VDD ripple, H | ≤ 100 ps | 62.5 ps (16 MHz) | ss_cold | extracted core | met |
| duty cycle, 4, 8, 16, 32 MHz | 45 to 55 % | 49.4 % | ff_hot | extracted core | met |
| duty cycle under mismatch, 16 samples | 45 to 55 % | 47.6 to 53.4 % | tt | extracted core | met |
| supply current, H, 32 MHz, oscillating | ≤ 300 µA | 250.4 µA | tt | extracted core | met |
| supply current, L, 8 MHz, oscillating | ≤ 120 µA | 94.0 µA | tt | extracted core | met |
| model agreement on −R at 32 MHz | ≤ 10 % | 0.28 % | tt | model | met |
| input-referred noise at 32 MHz, at XIN (stretch, .noise estimate; noise bench on f20625c) | ≤ 10 nV/√Hz | 5.51 nV/√Hz | ff_hot | extracted core | met |
| edge move under ripple (stretch) | ≤ 30 ps | 62.5 ps | ss_cold | extracted core | missed |
| envelope growth from 90 % of the regulated swing, 32 and 8 MHz | ≥ 0.1/ms | 2.15/ms (8 MHz) | ss_hot | extracted core | met |
| envelope growth in the ripple bench | ≥ 0.1/ms | 1.46/ms | ss_hot | extracted core | met |
| start-up: pin averages within 5 mV after EN rises | ≤ 50 µs | 39.9 µs | ss_cold | extracted core | met |
| phase margin of the self-bias loop | ≥ 45° | 70.1° | ss_hot | extracted core | met |
| growth from 80 % of the regulated swing, 32 and 8 MHz | ≥ 0.1/ms | 3.45/ms (8 MHz) | ss_hot | extracted core | met |
| decay from 120 % of the regulated swing, 32 and 8 MHz | ≥ 0.1/ms | 2.92/ms (8 MHz) | ff_hot | extracted core | met |
| regulated swing under mismatch, 16 samples, 16 MHz (straight line from 80 and 120 %) | 85 to 115 % | 103.3 to 110.6 % | tt | extracted core | met |
| edge swing of a 20 MHz crystal 20 ppm from the ripple, oscillating (fitted 20 MHz tone) | ≤ 100 ps | 33.6 ps | ff_cold | extracted core | met |
| pin average drift over the last 2 µs before duty is read | ≤ 20 mV | 4.2 mV (4 MHz) | ss_cold | extracted core | met |
| duty cycle, 16 and 4 MHz with C0 = 1 pF | 45 to 55 % | 49.7 % | ff_hot | extracted core | met |
| model's regulated swing against the transistors' recorded one | ≤ 15 % | 13.1 % (8 MHz) | ff_hot | model | met |
| model's overshoot after EN, from 1 mV of motional voltage | ≤ 20 % | 0.056 % (16 MHz) | ff_cold | model | met |
| model's settled swing, movement over the last fifth of the run | ≤ 1 % | 0.032 % (32 MHz) | ss_hot | model | met |
| model's start-up, 32 MHz | ≤ 1500 µs | 860 µs | ss_hot | model | met |
| model's start-up, 4 MHz | ≤ 3000 µs | 1545 µs | ss_hot | model | met |
| model's testbench, failed checks | 0 | 0 | every corner | model | met |

The drawn core alone (`signoff run signoff/punkel_core.toml`, on signoff's own extraction) holds
DRC, LVS and negr_h at every corner; its layout fault is caught. The supply current at rest, with
no swing, is 246 µA in range H and 96 µA in range L for the core with its bias and reference, plus
15 and 4 µA for the slicer when its latch rests with CLK high (ibias at tt in the same run). The
latch holds its last decision, and with CLK low the slicer's second stage conducts, so it then
draws 44 and 8 µA (ibias deck with the latch started low, tt, run outside CI on f20625c with
punkel_gm extracted; the datasheet's Supply current). Every transient bench presets each
crystal at 90 % of its own regulated swing and the loop's filter node at its regulated value
(`doc/settled_amplitude.md`, found again on the present cells with punkel_gm extracted); the osc
bench also starts the pins and FILT at the values it ends with (`benches/pins.inc`). The loop
bench's swing_pct, a straight line between the growth at 80 % and at 120 %, reads about 5 %
(32 MHz) to 9 % (16 MHz) above where the growth crosses zero (`signoff sim` loop runs and the
settled runs outside CI at tt, punkel_gm extracted). At tt in the release run the 32 MHz crystal swings
0.51 V peak to peak on XIN and 0.56 V on XOUT. The model rows come from the model bench, which
takes its parameters from block runs at each corner in the same run (`doc/model.md`). The
ripple phase sweep, the −R sweep and the crossings are outside CI (`doc/plots/README.md`,
`doc/crossings.md`, design review D2). That release run took 31.8 minutes on 8 cores and
245 CPU-minutes. The `.ci/run` of the same commit in a clean clone, which gave the same figures,
took 29.0 minutes and 227 CPU-minutes, over the 200 CPU-minute aim, so the half hour is held only
with a minute to spare (`doc/failures.md`, CI ran over its half hour, and again).

The drawn core is shown below (`doc/layout.md`).

![punkel_gm as drawn](doc/punkel_gm_layout.png)

## Using it

The project needs these tools, which come with the machine and are not installed by the
project: ngspice 45, Magic, Icarus Verilog 13, KLayout's Python module (`$PYTHON_EXE`), the IHP
SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. `.ci/run` installs the rest
(Tcl, make and Python 3) from Debian's packages; the plot scripts also need gnuplot
(`gnuplot-nox`), which CI does not run. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make sim CORNER=tt RANGE=H` | every transistor bench of that range at that corner (`ss` and `ff` take both slow or both fast corners), with punkel_gm extracted |
| `make layout` | draws punkel_gm with `layout/punkel_gm.tcl` into `build/layout/punkel_gm.gds`, and extracts it with parallel fingers merged into `build/layout/punkel_gm_merged.spice` (`layout/flatten.py`, `layout/extract.tcl`, `layout/merged.py`) |
| `make lvs` | the kit's DRC and the match on the drawn core (`signoff run signoff/punkel_core.toml --only drc,lvs`), then our own LU.b and wide-line spacing script |
| `make pex CORNER=tt` | negr and osc on the extracted core at that corner |
| `make model` | the model's own tests on synthetic parameter files, then the model bench at tt: block runs, parameter file, the model's testbench and the four bench crystals in Icarus (`doc/model.md`) |
| `make ripple-phase CORNER=ss_cold` | outside CI: the ripple bench at four ripple delays a crystal, with the worst slot |
| `make test` | `make layout`, then our own tests and `signoff run` on each configuration in `signoff/` side by side (the macro's with a quarter more jobs than cores, `JOBS` overrides), then `signoff/pending`, closing with `N passed, N failed` |

Runs outside CI that feed the benches
and notes: `sh benches/settled.sh CORNER CASE "VX ..."` with `benches/settled_table.py` (the
regulated swings in `benches/preset.inc`), `python3 benches/pins_table.py FOLDER` (the osc
bench's pin and FILT presets in `benches/pins.inc`, from an osc run folder), and
`sh benches/schematic_run.sh CORNER BENCH` (any deck on the schematics at a locked corner or at
a crossing, for example `headroom`; `GM=extracted` takes punkel_gm from `make layout`'s merged
extraction). The datasheet's plots are drawn by the scripts in `doc/plots/` from runs that its
README names.

## Files

| folder | contents |
|---|---|
| `cells/` | one block a file: `punkel_bias`, `punkel_gm`, `punkel_agc`, `punkel_rfb`, `punkel_slicer` and the top `punkel` |
| `benches/` | ngspice decks (negr, osc, ibias, ripple, pull, start, stab, noise, loop, and headroom, padneg and rneg_sweep outside CI), the model bench `model.sh`, the bench crystal, reference source, presets and corner lookup, `edges.tcl` (the ripple bench's edge comparison), `phasor.tcl` (the pull bench's 20 MHz component, fitted beside the oscillation's drift), the scripts that find the regulated swings, and `pins_table.py`, which writes the osc bench's pin and FILT presets (`pins.inc`) from an osc run |
| `layout/` | `punkel_gm.tcl` (the drawn core), `fix_rhigh.py`, `rules.py` (LU.b and wide-line spacing), `render.py`, the merged extraction (`flatten.py`, `extract.tcl`, `merged.py`) |
| `model/` | the real-number model `punkel.sv`, its testbench `punkel_tb.sv` and run harness `punkel_run.sv`, the block decks it takes its parameters from (`ac.sp`, `grid.sp`, `det.sp`, `slicer.sp`), `params.py`, which writes the parameter file (`params.md`), and `compare.py` |
| `signoff/` | the configurations `punkel.toml` and `punkel_core.toml`, the locked limits, `pending` |
| `tests/` | tests of `edges.tcl`, `phasor.tcl`, `pins_table.py`, `rules.py`, `merged.py`, the model and its parameter extraction, `cases/` (own inputs), `faults/` (planted bugs as patches) |
| `doc/` | the datasheet, design review, design notes for the core, the loop, the slicer, the layout and the model, the regulated swings, design failures, `plots/` (the datasheet's plot scripts) |
