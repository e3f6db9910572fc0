# punkel datasheet

punkel is a Pierce crystal oscillator macro for a microcontroller on IHP SG13G2. It runs from the
CPU's own 1.2 V rail and gives a rail-to-rail clock at the crystal's frequency. A static pin
selects range L (4 to 8 MHz crystals up to 150 Ω ESR) or range H (16 to 32 MHz up to 40 Ω). The
two 8 pF load capacitors are on chip. An amplitude regulation loop holds every crystal near 0.5
to 0.7 V of differential swing, so the drive level stays low and the transconductor's cascodes
keep working while the crystal swings. There is no trim, and every figure is untrimmed.

Unless a row says otherwise, the figures come from `signoff run signoff/punkel.toml --release`,
run in a clean clone of commit a10231f on 2026-12-26 (five corners and 16 fixed-seed mismatch
samples at tt; its last line read SIGNOFF PASS). In that run punkel_gm, the transconductor, is
its drawn layout extracted with capacitance, and every other block is its schematic. "Model" marks a figure from the real-number
model (`doc/model.md`), whose parameters the same run took from block simulations at each
corner.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, shared with the CPU's logic |
| XIN | analog | crystal, the transconductor's input; rests at 0.36 to 0.54 V over the corners, pulled to VSS while EN is low |
| XOUT | analog | crystal, the transconductor's output; rests with XIN through the 1 MΩ feedback resistor |
| IREF | analog input | 10 µA pushed into the pin from VDD; the pin sits at 0.22 to 0.41 V; high impedance while EN is low |
| EN | digital input | static; high runs the oscillator, low leaves leakage only and holds CLK low |
| RANGE | digital input | static; low selects L (one leg), high selects H (four legs) |
| CLK | digital output | rail-to-rail clock, rated for one sg13g2_buf_2 input and 20 fF of wire |

EN and RANGE are static. Every bench sets RANGE before EN rises, and none changes it while the
crystal swings.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.08 | 1.2 | 1.32 | V |
| temperature | −40 | | 105 | °C |
| reference current into IREF | | 10 | | µA |
| IREF pin voltage the reference must reach (ibias bench) | | 0.31 | 0.41 | V |
| crystal shunt capacitance C0 | | | 3 | pF |
| crystal ESR, range H | | | 40 | Ω |
| crystal ESR, range L | | | 150 | Ω |
| pad and board capacitance, each crystal pin | | 1 | | pF |

The reference must hold 10 µA with its output at 0.41 V (ss_cold) and VDD at 1.08 V, so it needs
0.67 V of compliance. Every current in the macro is a copy of IREF, so a reference current that
moves with the supply moves the core current with it. The bench's reference is a cascoded PMOS
source with 51 to 89 MΩ of output resistance at the pin (ibias bench), which moves its current by
under 0.05 % across the supply range. As an estimate, with no bench run on it, a reference of
8 MΩ or more adds at most 0.3 % to the 0.68 % that the bias row shows at ss_cold, which keeps the
row below 1 %.

## Choosing a range and a crystal

Range H is for 16 to 32 MHz and range L for 4 to 8 MHz. Both ranges hold at least three times the
worst ESR in negative resistance at the top of the range, with C0 = 3 pF and 1 pF of pad on each
pin. The table gives the worst small-signal −R over the five corners, from the rneg_sweep bench
(`signoff sim signoff/punkel.toml rneg_sweep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0
--out build/plots/rneg`, run on 2026-12-26 on the cells of commit e34413f, punkel_gm extracted;
since then only the order in which the merged extraction writes its coupling capacitors has
changed). The figures at 32 and 8 MHz equal the negr bench's in the release run.

| range | crystal | worst −R, C0 = 3 pF | at | margin over the ESR limit | ESR for 3 times margin |
|---|---|---|---|---|---|
| H | 32 MHz | 178.4 Ω | ss_hot | 4.5 times 40 Ω | 59 Ω |
| H | 20 MHz | 434.3 Ω | ss_hot | 10.9 times 40 Ω | 144 Ω |
| H | 16 MHz | 646.8 Ω | ss_hot | 16.2 times 40 Ω | 215 Ω |
| L | 8 MHz | 698.2 Ω | ss_hot | 4.7 times 150 Ω | 232 Ω |
| L | 4 MHz | 2513 Ω | ss_hot | 16.8 times 150 Ω | 837 Ω |

The specification's ESR limits are the ones the figures below are held to. The last column only
shows how much room a crystal at the limit leaves. −R falls as C0 and the pad capacitance rise,
and it falls steeply above each range's top frequency, so a 40 MHz crystal is not supported in
range H (the sweep reaches 3 times 40 Ω only up to 39 MHz at ss_hot).

![−R against frequency in each range at the five corners](rneg_freq.png)

The bench crystals have a motional capacitance of 6 fF (32 MHz), 8 fF (16 and 20 MHz) and 12 fF
(4 and 8 MHz). A crystal with less Cm has more Lm and starts more slowly, since the envelope grows
as exp(t (|R| − ESR) / (2 Lm)).

Each pin sees its 8 pF capacitor, the transconductor and slicer inputs and the pad. At rest the
model bench's .ac gives 8.15 pF on XIN and 8.45 pF on XOUT at tt, and 7.36 to 9.30 pF over the
corners (MIM spread). With 1 pF of pad each, the crystal sees a load of 4.65 pF at tt (4.2 to
5.1 pF over the corners) plus any board capacitance between the pins. Crystals should be ordered
for a load capacitance near 4.7 pF. With C0 = 3 pF the 32 MHz bench crystal runs 392 ppm above its
series resonance (model, tt).

### Drive level

The loop holds the crystal's drive level, ½ Im² ESR, below 25 µW on every bench crystal, which
should be checked against the crystal's rating. The worst corner is ss_hot, where rppd's spread
puts the regulation's set point highest.

| crystal | drive level, tt | worst | at | source |
|---|---|---|---|---|
| 32 MHz, 40 Ω, Cm 6 fF | 15.3 µW | 21.7 µW | ss_hot | model |
| 16 MHz, 40 Ω, Cm 8 fF | 4.2 µW | 6.3 µW | ss_hot | model |
| 8 MHz, 150 Ω, Cm 12 fF | 3.6 µW | 5.1 µW | ss_hot | model |
| 4 MHz, 150 Ω, Cm 12 fF | 1.0 µW | 1.4 µW | ss_hot | model |

The model's swings lie within 2.5 % (ss_hot) to 13.1 % (ff_hot) of the transistors' regulated
swings (`benches/preset.inc`, `doc/settled_amplitude.md`), and above them at tt and at the fast
corners, so the drive levels are on the high side there.

## Start-up

After EN rises, the bias and the pin averages settle in 13 to 40 µs (start bench, pin averages
within 5 mV). The crystal then grows from noise until the loop takes over. The table gives the
model's time from EN to 90 % of the settled swing, starting from 1 mV of motional voltage. A real
start from thermal noise begins lower, and every decade less adds 2.3 times 2 Lm / (|R| − ESR),
about 100 µs on the 32 MHz crystal at tt.

| crystal | tt | ss_cold | ss_hot | ff_cold | ff_hot | worst, limit |
|---|---|---|---|---|---|---|
| 32 MHz | 604 µs | 578 µs | 860 µs | 463 µs | 735 µs | 860 µs, ≤ 1500 µs |
| 16 MHz | 483 µs | 459 µs | 593 µs | 429 µs | 547 µs | 593 µs |
| 8 MHz | 1162 µs | 1104 µs | 1650 µs | 891 µs | 1489 µs | 1650 µs |
| 4 MHz | 1238 µs | 1182 µs | 1545 µs | 1098 µs | 1484 µs | 1545 µs, ≤ 3000 µs |

The swing settles without overshoot (at most 0.056 % over every crystal and corner) and then
holds within 0.033 % (model). CLK starts once the swing passes the slicer's threshold, 32 to 54 mV
at the pins over the ranges and corners (the model bench's slicer run). While EN is low, CLK is
held low. When EN falls and rises again while the crystal still rings, XOUT peaks at up to
1.06 V while the pin averages come back (start bench, ss_cold), and the crystal's own amplitude
does not overshoot (model).

![the model's swing against time on the four bench crystals at tt](startup.png)

## Supply current

| condition | range H | range L | source |
|---|---|---|---|
| EN high, no swing, core with bias and reference | 245.5 to 246.6 µA | 95.8 to 96.6 µA | ibias bench, all corners |
| slicer at rest with CLK high, added to the line above | 13.4 to 16.2 µA | 3.7 to 4.4 µA | ibias bench, all corners |
| slicer at rest with CLK low, in place of the line above | 38.5 to 45.5 µA | 5.7 to 10.7 µA | ibias deck, latch started low, all corners |
| oscillating, 32 MHz (H) and 8 MHz (L), tt | 250.4 µA | 94.0 µA | osc bench |
| oscillating, worst corner | 258.3 µA (ss_hot) | 97.2 µA (ss_hot) | osc bench |
| oscillating, 16 mismatch samples at tt | 182.6 to 283.2 µA | 80.0 to 102.8 µA | osc bench |
| settled, 32 MHz (H) and 8 MHz (L), over the corners | 110 to 200 µA | 72 to 86 µA | model |
| settled, 16 MHz (H) and 4 MHz (L), over the corners | 73 to 135 µA | 60 to 75 µA | model |
| EN low | 0.25 nA (ss_cold) to 0.51 µA (ff_hot) | | start bench |

At rest the slicer's latch holds its last decision, so a part can rest with CLK high or low, with
EN high before the crystal swings or after it stops. With CLK low the latch turns on XP6, whose
current flows through the XN8 and XN9 mirror that holds DEC low, so the slicer draws 1.5 to 3.3
times as much as with CLK high. The macro then rests at 284 to 291 µA in range H and 102 to 106 µA
in range L at 1.08 V, and at up to 299 µA in range H at 1.32 V (ff_cold). The ibias bench starts
the latch with CLK high. The CLK-low figures come from the same deck with its `.ic` on DA and DB
swapped (DA 0.43 V, DB 0.93 V), run outside CI at the five corners on the cells of commit f20625c,
which are those of the release run, with punkel_gm extracted. The ibias rows are read at 1.08 V. At
1.32 V the core draws at most 0.7 % more, and the slicer up to 0.8 µA more with CLK high and up to
6.7 µA more with CLK low.

The osc bench reads its current 1 to 4 µs after a preset at 90 % of the regulated swing, with the
loop's filter node preset at its regulated value, before the loop has cut the current to its
final value. Its figures therefore lie above the settled ones, but they are not the most the
macro draws. During start-up, before the loop acts, the core runs at its full current, and once
the swing passes the slicer's threshold the slicer toggles as well, so the macro draws more than
the osc bench's figure. No bench reads that state. The model's large-signal −R reads higher than
the transistors', so its loop settles at less current than the transistors' would (`doc/model.md`,
Agreement and limits). No transistor run was taken to the settled state, and we expect the settled
current to lie between the two.

## Supply ripple and noise

Under a 100 mV peak-to-peak, 20 MHz square ripple on VDD with 1 ns edges, range H's CLK edges
move by at most 62.5 ps from a clean run (16 MHz crystal, ss_cold). The specification allows
100 ps. Its stretch goal of 30 ps is missed. The figure depends on where the ripple falls within
the crystal's cycle, so the ripple bench was also run outside CI at four delays a crystal (`make
ripple-phase CORNER=ss_cold` and `CORNER=ss_hot`, `doc/plots/README.md`). Their worst is the signoff
run's figure, 62.5 ps on the 16 MHz crystal at ss_cold. On the 32 MHz crystal at ss_hot the signoff run's delay
reads 25.2 ps where the worst delay gives 47.8 ps.

![edge move against ripple delay for the 32 and 16 MHz crystals](ripple_phase.png)

A 20 MHz crystal 20 ppm from the ripple is the case where the ripple could pull the oscillation.
Its edges swing by at most 33.6 ps (pull bench, ff_cold).

The amplifier's input-referred noise at 32 MHz is 3.4 to 5.5 nV/√Hz at XIN (worst at ff_hot),
or 11.4 to 16.6 nV/√Hz referred to a source in series with the crystal. The first figure is the
output noise divided by the amplifier's gain from XIN to XOUT (0.78 to 1.22 over the corners),
with C0, the pads and the feedback resistor in place and XIN held at AC ground by the test source.
Both come from the noise bench, `signoff sim signoff/punkel.toml noise` at the five corners on
commit f20625c with punkel_gm extracted. They are estimates from .noise at the operating point
with no swing, because ngspice's devices make no noise in a transient and it has no periodic noise
analysis.

## Figures

The table holds every row of the specification and every row of our own, with its worst value
over the corners (or the samples) and where it occurs. The source column says what was
simulated. "Extracted core" is punkel_gm from its extracted layout with the other blocks as
schematics, and "model" is the real-number model on parameters from the same corner's block
runs.

| row | limit | worst | at | source |
|---|---|---|---|---|
| negative resistance, H, 32 MHz, C0 = 3 pF | ≥ 120 Ω | 178.4 Ω | ss_hot | extracted core |
| negative resistance, H, on signoff's own extraction of the core (`punkel_core.toml`) | ≥ 120 Ω | met at every corner | | extracted core |
| negative resistance, L, 8 MHz, C0 = 3 pF | ≥ 450 Ω | 698.2 Ω | ss_hot | extracted core |
| core bias current change, 1.08 to 1.32 V | ≤ 1 % | 0.68 % | ss_cold | extracted core |
| edge move under 100 mV, 20 MHz VDD ripple, H | ≤ 100 ps | 62.5 ps (16 MHz) | ss_cold | extracted core |
| duty cycle, 4, 8, 16 and 32 MHz | 45 to 55 % | 49.4 % | ff_hot | extracted core |
| duty cycle under mismatch, 16 samples | 45 to 55 % | 47.6 to 53.4 % | tt | extracted core |
| supply current, H, 32 MHz, oscillating | ≤ 300 µA | 250.4 µA | tt | extracted core |
| supply current, L, 8 MHz, oscillating | ≤ 120 µA | 94.0 µA | tt | extracted core |
| model's −R at 32 MHz against the transistors' | ≤ 10 % | 0.28 % | tt | model and extracted core |
| input-referred noise at 32 MHz (stretch, .noise estimate; noise bench on f20625c) | ≤ 10 nV/√Hz | 5.51 nV/√Hz | ff_hot | extracted core |
| edge move under ripple (stretch) | ≤ 30 ps | 62.5 ps, missed | ss_cold | extracted core |
| envelope growth from 90 % of the regulated swing, 32 and 8 MHz | ≥ 0.1/ms | 2.15/ms (8 MHz) | ss_hot | extracted core |
| envelope growth in the ripple bench | ≥ 0.1/ms | 1.46/ms | ss_hot | extracted core |
| start-up: pin averages within 5 mV after EN rises | ≤ 50 µs | 39.9 µs | ss_cold | extracted core |
| phase margin of the self-bias loop | ≥ 45° | 70.1° | ss_hot | extracted core |
| growth from 80 % of the regulated swing, 32 and 8 MHz | ≥ 0.1/ms | 3.45/ms (8 MHz) | ss_hot | extracted core |
| decay from 120 % of the regulated swing, 32 and 8 MHz | ≥ 0.1/ms | 2.92/ms (8 MHz) | ff_hot | extracted core |
| regulated swing under mismatch, 16 samples, 16 MHz | 85 to 115 % | 103.3 to 110.6 % | tt | extracted core |
| edge swing of a 20 MHz crystal 20 ppm from the ripple | ≤ 100 ps | 33.6 ps | ff_cold | extracted core |
| pin average drift before duty is read | ≤ 20 mV | 4.2 mV (4 MHz) | ss_cold | extracted core |
| duty cycle, 16 and 4 MHz with C0 = 1 pF | 45 to 55 % | 49.7 % | ff_hot | extracted core |
| model's regulated swing against the transistors' | ≤ 15 % | 13.1 % (8 MHz) | ff_hot | model |
| model's overshoot after EN | ≤ 20 % | 0.056 % (16 MHz) | ff_cold | model |
| model's settled swing, movement over the last fifth | ≤ 1 % | 0.032 % (32 MHz) | ss_hot | model |
| model's start-up, 32 MHz | ≤ 1500 µs | 860 µs | ss_hot | model |
| model's start-up, 4 MHz | ≤ 3000 µs | 1545 µs | ss_hot | model |
| model's testbench, failed checks | 0 | 0 | every corner | model |

The drawn core passes the kit's DRC and matches its schematic (`signoff run
signoff/punkel_core.toml --release` on the same commit). The three planted faults in `tests/faults/` (the
loop's steering pair swapped, the loop's reference resistor at half its length, the cascode gates
of legs 2 to 4 wired to VCN in the layout) were each caught in those runs by the row or check they
are written for (negr_h, model_swing, LVS).

## Layout

punkel_gm is drawn in Magic from the kit's device generators, 98 × 151 µm (`doc/layout.md`). The
load capacitors, the bias block, the regulation loop, the feedback resistor and the slicer are
schematics, since the specification asks for the core alone to be drawn.

![punkel_gm as drawn](punkel_gm_layout.png)
