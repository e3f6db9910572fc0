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
process and temperature and keep the stack saturated at ss_cold and 1.08 V. A VDD step then
moves neither the core's current nor the rest point of XOUT, and the negative resistance hardly
depends on VDD.

```
 VDD (shared with the CPU)
 IREF 10 uA --> +-------------+  IBP, VCN, VCP   +--------------------------+
 EN ----------> | punkel_bias |----------------->| punkel_gm                |--+-- XOUT --+
                | cascode     |                  | 4 cascoded legs          |  |          |
                | mirror,     |                  | RANGE: L leg 1, H 1 to 4 |  |       crystal
                | replicas    |                  |                          |<-+-- XIN ---+
                +-------------+                  +--------------------------+
                       | VBN                      punkel_rfb: 1 Mohm rhigh, XIN to XOUT
                       v                          C1, C2: 8 pF cap_cmim, XIN and XOUT to VSS
                +--------------------------------------------+
                | punkel_slicer: XIN, XOUT AC-coupled onto   |--> CLK
                | an NMOS pair with hysteresis, current-mode |
                | second stage, inverter                     |
                +--------------------------------------------+
```

| pin | function |
|---|---|
| VDD, VSS | 1.08 to 1.32 V supply, shared with the CPU's logic |
| XIN, XOUT | crystal pins, resting at the input device's Vgs; pulled to VSS when EN is low |
| IREF | 10 µA pushed into the pin from VDD; high impedance when EN is low |
| EN | static; high runs the oscillator, low leaves leakage only and holds CLK low |
| RANGE | static; low selects L (one leg), high selects H (four legs) |
| CLK | rail-to-rail clock into one sg13g2_buf_2 input and 20 fF of wire |

## Results

All figures below come from the schematic (transistors with estimated wire loads; no block is
drawn yet), from the `signoff run signoff/punkel.toml` that `make test` made in a clean clone
on 2026-12-25, over the five corners with 16 fixed-seed mismatch samples at tt for the duty row. The worst figure and its corner are
given. The limits are the specification's, locked in `signoff/punkel.limits.toml`, and the last
three rows are our own. `signoff/pending` lists what is not met or not built.

| row | limit | worst (schematic) | at | status |
|---|---|---|---|---|
| negative resistance, H, 32 MHz, C0 = 3 pF | ≥ 120 Ω | 185 Ω | ff_hot | met |
| negative resistance, L, 8 MHz, C0 = 3 pF | ≥ 450 Ω | 740 Ω | ff_hot | met |
| core bias current change, 1.08 to 1.32 V | ≤ 1 % | 0.72 % | ss_cold | met |
| edge move under 100 mV, 20 MHz VDD ripple, H | ≤ 100 ps | 88.7 ps (16 MHz) | ss_cold | met |
| duty cycle, 4, 8, 16, 32 MHz | 45 to 55 % | 47.3 % | ff_cold | met |
| duty cycle under mismatch, 16 samples | 45 to 55 % | 47.3 % | tt | met |
| supply current, H, 32 MHz | ≤ 300 µA | 211 µA | tt | met |
| supply current, L, 8 MHz | ≤ 120 µA | 77.8 µA | tt | met |
| model agreement on −R at 32 MHz | ≤ 10 % | not built | | pending |
| input-referred noise at 32 MHz (stretch, .noise estimate) | ≤ 10 nV/√Hz | 14.6 nV/√Hz | ff_hot | missed |
| edge move under ripple (stretch) | ≤ 30 ps | 88.7 ps | ss_cold | missed |
| envelope growth from 90 % of the settled amplitude, 32 and 8 MHz | ≥ 0.1/ms | 0.41/ms (8 MHz) | tt | met |
| envelope growth in the ripple bench | ≥ 0.1/ms | 0.55/ms | ss_cold | met |
| start-up: pin averages within 5 mV after EN rises | ≤ 50 µs | 29.4 µs | ss_cold | met |
| phase margin of the self-bias loop | ≥ 45° | 70.7° | ss_hot | met |
| edge swing of a 20 MHz crystal 20 ppm from the ripple | ≤ 100 ps | 72.9 ps | ff_hot | met |
| pin average drift over the last 2 µs before duty is read | ≤ 20 mV | 10.6 mV (16 MHz) | ff_hot | met |

Every transient bench presets each crystal at 90 % of its own settled amplitude at the corner
(`doc/settled_amplitude.md`), so ripple and duty are judged with the clipping of normal
operation in place.

## Using it

The project needs these tools, which come with the machine and are not installed by the
project: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command.
`.ci/run` installs the rest (Tcl and make) from Debian's packages. Only a `signoff run` whose last
line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

| command | what it does |
|---|---|
| `make sim CORNER=tt RANGE=H` | every transistor bench of that range at that corner (`ss` and `ff` take both slow or both fast corners) |
| `make test` | our own tests, `signoff run` on each configuration in `signoff/`, then `signoff/pending`, closing with `N passed, N failed` |

`make layout`, `make lvs`, `make pex` and `make model` are not built yet and stop with an error.

## Files

| folder | contents |
|---|---|
| `cells/` | one block a file: `punkel_bias`, `punkel_gm`, `punkel_rfb`, `punkel_slicer` and the top `punkel` |
| `benches/` | ngspice decks (negr, osc, ibias, ripple, pull, start, stab, noise), the bench crystal, reference source, presets and corner lookup, `edges.tcl` (the ripple bench's edge comparison), and `settled.sh` with `settled.sp`, which find the settled amplitudes outside CI |
| `signoff/` | the configuration `punkel.toml`, the locked limits, `pending` |
| `tests/` | tests of `edges.tcl`, `cases/` (own inputs), `faults/` (planted bugs as patches) |
| `doc/` | design review, design notes, the settled amplitudes, design failures |
