# Slicer design notes

The slicer `punkel_slicer` turns the crystal pin voltages into the rail-to-rail clock CLK. XIN and
a fifth of XOUT reach a small NMOS pair through cap_cmim capacitors, so the pair runs on its own
common mode and never sees the pins' DC level or its 150 to 230 mV fall while the crystal swings.
The pair drives a PMOS latch load, which gives the hysteresis and a regenerative decision. A
current-mode second stage turns the latch state into a full-swing node DEC, and two inverters
drive CLK. CLK is high while XOUT is above XIN.

The cell is a schematic. Wire loads are estimates (`Cw` elements) and nothing is drawn. The
figures in the tables below come from the first cut, which coupled XIN and XOUT alike through 0.3
pF with 1.5 Mohm bias resistors and ran half the second-stage current. They
were not rerun for the present cut, whose figures are those of the benches (README, results).

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| XIN, XOUT | input | crystal pins, AC-coupled inside the cell |
| VBN | input | slicer bias from punkel_bias: gate of a `w=2u l=2u` NMOS diode at 5 uA, at VSS when EN is low |
| EN | input | static, high runs the slicer. Low gives CLK low and leakage only |
| RANGE | input | static, high selects range H (15 uA tail), low selects L (2.5 uA tail) |
| CLK | output | rail-to-rail clock into one sg13g2_buf_2 input and 20 fF of wire |

## Circuit

### Input coupling and common mode

XIN drives its pair gate GIN through a 14 x 14 um cap_cmim (0.3 pF, its MINUS terminal on the
pin). XOUT drives the other gate GOUT through 0.06 pF, and 0.24 pF from GOUT to VSS makes up the
same 0.3 pF, so the pair sees XIN against a fifth of XOUT with both gates on equal capacitance. A
330 kohm rhigh resistor (0.5 x 110 um) ties each gate to the common-mode node CM, which puts the
high-pass corner near 1.5 MHz. Both inputs see the same high-pass, so its phase lead (about 20
degrees at 4 MHz, 5 degrees at 16 MHz) moves both crossings alike and the duty cycle does not
change. The edge therefore comes out earlier against the pin crossing in range L.

The weighting comes from the supply. When VDD steps (the one-sided ripple at the ss and ff
corners steps the supply's mean by 50 mV), the loop's reference moves a little, the legs'
current jumps, and for the next microseconds the core delivers a different fundamental current
than the crystal's loss needs. XOUT's phase against XIN then moves by about 1.5 degrees (260 ps
at 16 MHz), while XIN, which carries the motional current into its load capacitor, moves only by
the share that C0 couples over from XOUT (about a quarter with the 3 pF bench crystals, and in
the opposite direction). The pins' averages also part by several mV for a few microseconds,
because they meet only through the 1 Mohm feedback resistor. A slicer that compared XIN with all
of XOUT moved its falling edges by up to 172 ps after a 50 mV step (16 MHz crystal, ss_hot);
comparing XIN with a fifth of XOUT cancels the C0 share and the faster high-pass sheds the
average's move, and the same step moves the edges by 18 ps (runs listed under Supply ripple).
With a crystal of smaller C0 the cancellation is partial and the edge follows XIN's own, smaller,
move.

CM comes from a replica: 1.25 uA, mirrored from VBN through a PMOS mirror, flows through a
diode-connected copy of the pair device and a 200 kohm rhigh to VSS. CM is then the replica's Vgs
plus about 0.25 V. The replica (`w=0.5u l=0.35u`) runs at a lower current density than the pair
at balance in range H, so the tail gets a little less, 241 mV at tt. The lowest tail Vds near a
crossing is 193 mV over the corners and 171 mV fast and hot at 1.08 V. rhigh spreads from 1020
to 1700 ohm/sq and falls at 2300 ppm/K, so ff_hot sets the minimum. CM and the PMOS mirror gate carry MOS
filter capacitors to VSS and VDD.

### Pair, tail and latch

The pair (`w=1.5u l=0.25u`) is small to keep its drain and Miller capacitance low. The tail is
two mirrors of VBN at the same length and density (`l=2u`): 2.5 uA always and 12.5 uA more in
range H, switched at their gates by NMOS pass devices from EN and RANGE. Each tail gate has a
0.2 pF MOS filter to VSS.

The load of each side is a PMOS diode (`w=0.6u l=0.2u`) with a cross-coupled PMOS twice as wide.
The ratio of two makes it a latch. A static sweep with the coupling capacitors shorted puts its
trip points at +26 and -26 mV of gate difference (tt and ss_hot), against 0.28 V of gate
difference amplitude with 0.15 V on each pin. Everything in the load is referred to VDD, so
a VDD step moves both latch nodes together and the decision itself is meant to stay put.

### Second stage and output

The latch nodes DA and DB drive PMOS devices XP6 and XP7 (`w=1.2u l=0.13u`, about three times
the diode current). XP6 feeds an NMOS mirror whose output and XP7 meet at DEC, so DEC is a current
comparison with no VDD-referenced threshold in it. DEC only carries current in one half cycle,
so its average cost is half its peak. DEC drives a small inverter (`0.3u/0.6u`) to keep its
capacitance near 7 fF, and a second inverter (`0.8u/1.6u`) drives the buf_2 input and the wire.
That first inverter is the first VDD-referenced threshold, and DEC must slew at 2.5 V/ns or more
there (punkel architecture, Supply rejection).

### Enable and range

The cell makes its own ENB and RANGEB from two minimum inverters. EN low opens the VBN pass
device and grounds both tail gates, pulls CM to VSS, parks DA and DB at VDD so that XP6 and XP7
are off, and pulls DEC to VSS, which gives CLK low. RANGE low grounds the H tail gate.

## Results

All figures come from transient testbenches on the schematic (not committed). Each pin is
driven by an ideal sine source through 1 kohm into 9 pF to VSS, with the source scaled so that
the pin amplitude is the stated one, and the sources are in antiphase around 0.3 V. VBN comes
from a `w=2u l=2u` diode fed 5 uA from an ideal source. CLK drives a sg13g2_buf_2 and 20 fF.
Edges are timed where CLK crosses half the instantaneous VDD. Duty and current are taken after
the coupling has settled (from 1 us on), over whole periods.

Range H, 0.15 V amplitude at each pin unless stated:

| corner | duty 32 MHz (%) | duty 16 MHz (%) | duty 32 MHz, 0.5 V (%) | current 32 MHz (uA) | delay 32 / 16 MHz (ns) | DEC slew 32 / 16 MHz (V/ns) | lowest tail Vds (mV) |
|---|---|---|---|---|---|---|---|
| tt | 50.03 | 50.02 | 50.06 | 38.3 | 1.88 / 2.54 | 2.99 / 2.63 | 241 |
| ss_cold | 50.18 | 50.08 | 50.20 | 32.4 | 1.92 / 2.54 | 2.88 / 2.57 | 237 |
| ss_hot | 50.10 | 50.05 | 50.14 | 33.0 | 2.15 / 2.88 | 2.54 / 2.20 | 215 |
| ff_cold | 49.97 | 49.99 | 50.00 | 42.4 | 1.68 / 2.25 | 3.30 / 2.90 | 252 |
| ff_hot | 49.91 | 49.95 | 49.96 | 41.7 | 1.92 / 2.55 | 2.82 / 2.46 | 193 |

Range L, 0.15 V amplitude unless stated:

| corner | duty 8 MHz (%) | duty 4 MHz (%) | duty 4 MHz, 0.5 V (%) | current 8 MHz (uA) | delay 8 / 4 MHz (ns) | lowest tail Vds (mV) |
|---|---|---|---|---|---|---|
| tt | 49.85 | 49.90 | 49.94 | 8.4 | 5.6 / 5.7 | 334 |
| ss_cold | 50.04 | 50.00 | 50.02 | 6.1 | 6.7 / 7.4 | 342 |
| ss_hot | 49.89 | 49.91 | 49.96 | 7.3 | 6.6 / 7.1 | 324 |
| ff_cold | 49.80 | 49.88 | 49.91 | 9.8 | 4.6 / 3.9 | 331 |
| ff_hot | 49.69 | 49.82 | 49.86 | 10.8 | 4.7 / 3.2 | 291 |

The delay runs from the pin crossing to the CLK edge (mean of both edges). At 0.5 V it falls to
about 1.1 ns in H. In L at ff_hot with 0.5 V the edge leads the pin crossing by 0.3 to 0.65 ns,
because of the coupling's phase lead. The current is the slicer's own supply current at
32 MHz (H) and 8 MHz (L). At 0.5 V amplitude it rises to 41.9 uA at tt in range H, because the
second stage then switches harder.

DEC has 5.2 to 7.5 fF over the corners (6.9 fF at tt), from a small-signal run at 300 MHz with
DEC held at the first inverter's threshold through an inductor.

### Other cases

| case | result |
|---|---|
| common-mode step of -0.2 V on both pins in 10 ns, tt, H 32 MHz | The gate common mode dips 0.15 V and recovers with a time constant near 0.6 us. The tail Vds falls to 109 mV for about 0.5 us. Duty stays at 50.02 to 50.09 % |
| the same step, L 4 MHz | The tail Vds falls to 202 mV. Duty stays at 49.81 to 49.91 % |
| XOUT clipped (0.6 V sine clipped 50 mV inside the rails at the source), XIN 0.5 V, tt, H 32 MHz | duty 50.33 % |
| the same, L 4 MHz | duty 47.6 %. The clipped XOUT loses its DC shift in the coupling capacitor, so the gate crossing moves against the pin crossing |
| EN low, tt and ff_hot, pins swinging 0.5 V | CLK below 12 uV, supply current 2 nA (tt) and 0.13 uA (ff_hot) |

### Mismatch

Sixteen runs at tt with the mismatch sections of the MOS, rhigh and MIM models (`.option seed`
1 to 16, one run per seed) at 0.15 V on each pin gave a duty of 48.73 to 52.75 % at 32 MHz (H)
and 48.47 to 52.79 % at 4 MHz (L). Each seed moves both frequencies the same way, so the spread
is the pair and latch offset against the input slope. It shrinks at larger amplitude.

### Crossing corner

Fast and hot at 1.08 V (ff, 105 C, bcs) gave a duty of 49.99 % at 16 MHz (H) and 49.86 % at 4 MHz
(L), 37.5 uA in H, a lowest tail Vds of 171 mV and a DEC slew of 2.13 V/ns at 16 MHz. Slow and
cold at 1.08 V is the ss_cold corner above.

### Load on the crystal pins

Admittance seen into XIN at 32 MHz, pair balanced and latched:

| corner | H balanced | H latched | L balanced | L latched |
|---|---|---|---|---|
| tt | 0.59 uS, 23.7 fF | 0.52 uS, 26.4 fF | 0.68 uS, 23.9 fF | 0.52 uS, 25.6 fF |
| ss_cold | 0.43 uS, 23.8 fF | 0.36 uS, 27.9 fF | 0.48 uS, 24.1 fF | 0.36 uS, 25.7 fF |
| ss_hot | 0.59 uS, 23.9 fF | 0.50 uS, 27.0 fF | 0.70 uS, 24.1 fF | 0.51 uS, 25.9 fF |
| ff_cold | 0.65 uS, 23.6 fF | 0.58 uS, 26.2 fF | 0.73 uS, 23.7 fF | 0.58 uS, 25.3 fF |
| ff_hot | 0.89 uS, 23.7 fF | 0.81 uS, 26.2 fF | 1.00 uS, 23.8 fF | 0.81 uS, 25.6 fF |

XOUT sees the same figures by symmetry. Note that the latch is bistable. With the cross-coupled
PMOS at twice the diode's width, DA and DB have two stable states (one side high, the other low)
and a third, unstable, DC solution with DA equal to DB. The operating point lands on that
balanced solution only because the netlist is symmetric and both gates sit at CM, and a real
part at rest sits in one of the latched states. The balanced column is therefore the worst case
of the pin loading and not a state the slicer holds. For the latched point a probe copy of the
cell took 50 nA into one gate, which offsets it by about 75 mV through its bias resistor.
Against the transconductor's 1.8 mS, under 1 uS is negligible. For the same reason the slicer's
idle current in the ibias testbench comes from a transient that starts the latch from a known
state (DA high, set by `.ic`). In the ibias run on the schematic at tt it reads 15.1 uA in
range H and 4.0 uA in range L, with DA 0.45 V and 0.35 V above DB. That is the state with CLK
high, in which XP7 holds DEC up with no DC path. A part can just as well rest with DA low, and then
XP6 runs its current through the XN8 and XN9 mirror all the time, so the slicer draws about three
times as much in range H (the datasheet's Supply current gives both states).

The bias resistor alone accounted for about 0.57 uS at tt (1.5 Mohm seen through the coupling
divider squared), so the pair's Miller term is only a small remainder. With 330 kohm it is about
3 uS on XIN, which costs about 1 ohm of -R at 32 MHz and 12 ohm at 8 MHz, and a twenty-fifth of
that on XOUT. The capacitance is the
coupling capacitor in series with the gate node.

### Supply ripple

A 100 mV peak-to-peak, 20 MHz square ripple with 1 ns edges is added to VDD, kept inside 1.08 to
1.32 V (up from 1.08 V at the ss corners, down from 1.32 V at the ff corners, centred on 1.2 V at
tt). The clean run carries the same pulse source at zero amplitude, and both use a 20 ps maximum
step. Each crystal gets one clean and two rippled runs with the ripple delayed by 0 and 1.5 ns
(32 MHz) or 0 and 3 ns (16 MHz), and the largest edge move over a 260 ns window is listed.

| corner | shift 32 MHz (ps) | shift 16 MHz (ps) |
|---|---|---|
| tt | 23.5 | 34.5 |
| ss_cold | 39.6 | 40.5 |
| ss_hot | 35.7 | 74.8 |
| ff_cold | 17.2 | 26.0 |
| ff_hot | 17.0 | 36.1 |

These are at 0.15 V on each pin, the slowest input. The shift falls quickly with amplitude. At
ss_hot and 16 MHz it is 38.7 ps with 0.2 V (both ripple delays), and one rippled run with 0.3 V,
near the settled amplitude, gave 10.2 ps (6.8 ps at tt).

This misses the slicer's share (20 ps decision plus 10 ps for the inverters) at most corners. The
DEC slew meets 2.5 V/ns except at ss_hot and ff_hot at 16 MHz (2.2 and 2.46 V/ns). Comparing
internal crossings between the clean and rippled runs at ss_hot, 16 MHz shows that the gate
crossing does not move, but the latch decision (DA equal to DB) moves by about 75 ps while VDD is
100 mV high, and DEC and CLK follow. So most of the shift comes from the decision itself and not
from the slew at the first inverter. With 0.15 V at the pins and 16 MHz the gates ramp at about
25 mV/ns, so 75 ps is an input-referred offset near 2 mV for 100 mV of VDD. We believe the
short pair (l=0.25u) sees the VDD step through its drains, whose levels follow VDD, and the slow
latch traversal (about 2.5 ns) turns small changes into time. A cascode on the pair's drains was
tried once (gates from the CM replica through a further 100 kohm), with one clean and one
rippled run at ss_hot and 16 MHz. It made the shift worse (up to 89 ps). The delay grew to
4.1 ns, and the edges moved even while VDD sat at 1.08 V, which points at the cascode gate
following the ripple through the replica's PMOS source. That variant was not pursued.

## Open items

- Supply ripple misses its budget (see above).
- A fast -0.2 V common-mode step on both pins takes the tail Vds down to 109 mV for about 0.5 us
  (duty unaffected). The real cycle-average fall is much slower than this step.
- The supply current in range H is 38.3 uA at tt with 0.15 V and 41.9 uA with 0.5 V, against 40 uA.
- The DEC slew is under 2.5 V/ns at 16 MHz with 0.15 V at ss_hot (2.20), ff_hot (2.46) and fast
  and hot at 1.08 V (2.13).
- The mismatch check ran at tt only, at 32 and 4 MHz.
