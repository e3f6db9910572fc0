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
drawn yet). Each names the run that made it. The limits are the specification's, locked in
`signoff/punkel.limits.toml`; `signoff/pending` lists what is not met or not built.

RESULTS_TABLE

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
| `benches/` | ngspice decks (negr, osc, ibias, ripple, start, stab, noise), the bench crystal, reference source and preset, and `edges.tcl`, the ripple bench's edge comparison |
| `signoff/` | the configuration `punkel.toml`, the locked limits, `pending` |
| `tests/` | tests of `edges.tcl`, `cases/` (own inputs), `faults/` (planted bugs as patches) |
| `doc/` | design review, design notes, the settled amplitudes, design failures |
