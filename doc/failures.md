# Design failures

Each failure met while building punkel, with its cause and its fix. Runs named here are
schematic runs at the corner given.

## The preset stopped ngspice on the 16 MHz crystal

The bench crystal's preset source first stepped from its value to zero in 1 ps. On the 16 MHz
crystal at tt (484 V across Cm) ngspice stopped with "timestep too small" on the source's
branch right after t = 0. A 10 ps step then stopped it on the 4 MHz crystal at a 1.6 V preset
(1030 V across Cm). The preset is now a ramp over a 256th of the period, which starts the arm
0.7 degrees late and loses no measurable preset (`preset_err_pct` stays under 1 %).

## Gear integration damped the crystal

A crystal alone, preset and left to ring, must decay at ESR/(2 Lm), which is 4.85/ms for the
32 MHz crystal. With `method=gear` and a 0.3 ns maximum step it decayed at 15.8/ms, as if about
90 ohm were added to its 40 ohm ESR, which would swamp every growth figure. Trapezoidal
integration gave 4.85/ms, so every transient bench uses `method=trap`.

## The bench reference source had too little output resistance

The first bench IREF source was a plain PMOS mirror with a cascode on the output only. Its
output resistance was 1 to 9 Mohm and its current 9 µA, because the mirror's two drains sat at
different voltages and the cascode gate left the source device near triode at ss_hot. The diode
side now has a cascode too, and the cascode gate comes from a weaker diode (1/4 µm), which gives
10.0 µA and over 40 Mohm from 0.2 to 0.6 V at tt, ss_cold, ss_hot and ff_cold.

## The ripple bench first judged a start-up transient

The first ripple bench started the ripple 0.5 µs after the preset and read edges up to 2 µs.
Its tt run gave 147 ps on the 32 MHz crystal, falling to 53 ps late in the window. Comparing
internal crossings showed the shift already on the slicer's inputs, and XOUT's cycle average
at 0.78 V against XIN's 0.16 V: the pin averages were still moving from the preset, because
they settle through the 1 Mohm feedback resistor in about 10 µs. With XOUT that high its PMOS
stack left saturation at the top of the swing and passed VDD's ripple straight on. The ripple
now starts at 6 µs, and the same tt case gives 36 ps. The averages moved that far because of
the preset itself, which is told under "The preset kicked the pin averages".

## The ripple figure depended on the step before the window

With a 0.5 ns maximum step before the window and 100 ps in it, halving both moved the 32 MHz
tt figure from 43.1 to 35.8 ps. Halving the window step alone moved it by 1.7 ps, so the
sensitivity came from the state the oscillator reached at 6 µs. At 0.25 ns before the window
and 50 ps in it, halving both again moves it by 0.02 ps (35.84 against 35.86 ps), so the
bench uses those steps.

## ngspice stopped on the 16 and 4 MHz crystals

In the first whole sign-off run, the osc bench stopped with "timestep too small" (on the bench's
VDD node) at ff_hot and in 5 of the 16 mismatch samples, always on the 16 or 4 MHz crystal,
whose XOUT clips hardest. Each of four failing runs, repeated on its failing crystal alone, went
through with a maximum step of a 128th of the period instead of a 64th, and also with
`trtol=1`. The bench now uses both. A 20 pF supply decoupling capacitor alone did not help.

## The whole macro's idle current moved with VDD

The first ibias bench took the whole macro's supply current, which changed by 1.8 % at tt and
2.0 % at ff_hot in range H. With the oscillation stopped, the slicer's pair sits balanced and
DEC rests near mid-rail, so its buffer inverter draws a crowbar current that follows VDD. The
row is on the core's bias current, so the bench now meters the slicer apart and prints its idle
current and change beside the row. The crowbar current itself is left in the slicer for now.

## VDD reached the crystal port at 20 MHz

The pull bench (range H, motional arm open, C0 = 3 pF) first gave a VDD-to-port gain of
−29.8 dB at 20 MHz at tt, so the 20 MHz ripple put 2.1 mV on the port. A 20 MHz crystal 20 ppm
from the ripple would then swing its edges by about 1.2 ns. With XIN and XOUT held, 69 µA per
volt of VDD went into XOUT, and the legs' PMOS gate line IBP followed VDD to only 96 %. Its
capacitance to VSS (the bias mirror's drain, wires, the range switches' channels) against its
capacitance to VDD sets that fraction, and every percent it lags is about 16 µS into XOUT. The
fixes, in the order they were tried at tt and ss_cold:

| change | into XOUT at ss_cold (µA/V) |
|---|---|
| first cut | 69 (tt) |
| one RC filter (0.3 Mohm, 2 pF MIM to VDD) on a shared leg gate line | 24 (tt) |
| 9 pF of PMOS gate instead of the MIM, 0.1 Mohm | 16 (tt) |
| PMOS cascodes at L = 0.13 µm, a quarter of the drain capacitance to VDD | 12 (tt) |
| 18 pF on the shared line, 4.6 pF of PMOS gate on VCP | 15 |
| wider range switches | 26 |
| one filter per leg, after its range switch | 8.9 |
| 9 pF a leg, the filter placed at its leg | about 5 |

The range switches were the trap. With the switches between the filtered line and the legs,
their channel capacitance to RANGEB (VSS) sat on the legs' gates, and widening them to cut
their resistance made it worse. Each leg now has its own filter behind its switch. The port
gain is now −51 to −53 dB over the five corners. The shorter PMOS cascodes raised the bias
current's VDD change (the ibias row) from 0.37 to 0.72 % at ss_cold, inside its 1 % limit.

## The preset kicked the pin averages

The first bench crystal charged Cm to the preset through a source in series with the arm, so
the arm started at its peak voltage with no current. The pins, which integrate the arm current,
then start at an extreme of their swing while `.op` has put them at their mean, so each pin
carries a whole amplitude of offset at t = 0. At ss_cold on the 32 MHz crystal at a 0.91 V
preset, XIN's cycle average fell from 0.38 V to 0.02 V within 1 µs and XOUT's rose to 0.78 V.
The offset then leaked through the feedback resistor with a time constant of about 12 µs, and
after 40 µs the two averages were still 30 mV apart. The envelope followed the bias, so every
growth figure read in the first 15 µs was off, and the first table of settled amplitudes, found
from such figures, read up to 35 % high.

The preset is now a current source across Lm, which circulates the peak motional current
through Lm alone in the operating point and ramps to zero. The arm starts at its peak current
with Cm empty, and the pins start at their mean. In the same run the averages moved by 15 mV
over 20 µs instead of 400 mV. The settled amplitudes were found again with this preset.

## The corner lookup voided runs

The benches that preset each crystal by corner read the corner back from the supply and
temperature in `.control`. The first lookup tested `if $corner = none`, which ngspice expands to
a comparison of vectors named after the corner. It went the right way but logged "vector tt is
not available", and signoff voids a run on any ngspice error, so the osc run at tt gave no
figures. The lookup now keeps a numeric flag. In the pull bench an `alterparam` value with a
space after a comma was cut at the space and stopped the deck. The lookup now lives once, in
`benches/corner.inc`, and stops with an error naming the supply and temperature when they are
no corner of the specification.

## The input devices left saturation at ss_hot

With 40/0.5 µm input devices at 35 µA a leg, XOUT rested at 0.287 V at ss_hot, and the input
device had 0.129 V across it against a vdss of 0.150 V. A narrower device raises Vgs but its
vdss rises too, so at 35 µA no width left both NMOS devices 30 mV of margin and the −R row its
margin. The legs now run 50 µA each (ten mirror units instead of seven) through 6/0.25 µm input
devices, whose short channel gives a high Vgs (0.47 V at ss_hot) at a gm/Id near 11, and the
NMOS cascodes are 60/0.5 µm for a low vdss. The VCN replica followed the input device's new
density (0.33/0.25 µm) and the divider under it moved to put the input device's drain at about
half its Vgs. At rest every core device now keeps at least 46 mV over vdss at ss_hot and 130 mV
at ss_cold (negr at both corners with `devices=1` on the schematic).

## Sensing XIN made the regulation overshoot

The first regulation loop sensed the swing on XIN, as planned. At a fixed crystal current the
swing on XIN grows by about 10 % as the legs' current falls, because less transconductance
loads the crystal, and that is more than the loop's proportional band. On the 16 MHz crystal the
loop overshot its set point by 13 % at tt and 17 % at ss_cold and then held the legs near zero
current while the excess decayed at ESR/2Lm. The detector now senses XOUT, whose swing falls
with the legs' current, so the same effect adds to the loop gain. XOUT is also the pin whose
peak the set point protects.

## The bias sink lost its headroom under the steering pair

The loop steers the bias block's 10 µA sink (IBS) between IBP and VDD with an NMOS pair whose
common source is the sink's drain. The sink's cascode gate sits at 0.71 V at ss_cold, so IBS
must stay above about 0.48 V, not the 0.25 V first assumed. With a 10/0.5 µm steering pair the
cascode went into triode at full current and the ibias figure rose. The pair is now 40/0.5 µm
a side and the VBN copy is self-cascoded, which brought ss_cold back to 0.77 and 0.84 %.

## A coarser step stopped the regulated oscillator

With the swing regulated and no pin clipping any more, we tried a 64th of the period as the
transient step to save CPU time. ngspice stopped with "timestep too small" on the VDD node at tt
on the 16 MHz and 20 MHz crystals, within the first 3 µs. Every crystal bench stays at a 128th
of the period. A later try of the osc bench at a 64th on the present cells stopped the same way
at ss_hot on the 16 MHz crystal (1.7 µs).

## The layout generator's vias shorted the straps

The first extraction of the drawn core shorted VDD, XIN, XOUT, VCN and VCP together. The kit's
MOS generator draws Metal2 and Via1 on every source and drain strip by default, so Metal2 straps
laid across a device touched strips of other nets. The script now draws every device with
`viasrc 0 viadrn 0 viagate 0` and places every via itself, and LVS matched on the next run.

## The ripple row fails once its edges are read after the supply step

With the loop in place and the edge window 1.1 µs after the ripple starts (so that the gate
filters have settled from the 50 mV mean step that a one-sided ripple makes at the ss and ff
corners), the sign-off run of 2026-12-26 (punkel_gm extracted, the other blocks schematic) gave
8 and 11 ps at tt but 113.9 ps (32 MHz, ss_cold), 141.8 ps (16 MHz, ss_hot) and 120.2 ps (16 MHz,
ff_cold) against 100. Pairing each edge of the clean and the rippled run shows that the falling
CLK edges move (about +100 to +170 ps at ss_hot, −90 to −107 ps at ff_cold, following the sign of
the mean step) while the rising edges move by 10 to 40 ps, and that the move builds up over about
0.5 µs after the ripple starts. The earlier bench read its window 50 ns after the ripple started
and so saw only the start of it. At the regulated swing the slicer's DEC node slews at 1.3 to
1.4 V/ns on the 16 MHz crystal at ss_hot, below the plan's 2.5 V/ns, and VCN carries 110 to
150 mV peak to peak in range H. Neither alone explains a one-sided move of this size, and the
cause was not found in that session.

A second attempt found it with scratch decks built from the bench's own ss_hot and ff_cold runs,
the 16 MHz crystal, and a plain 50 mV supply step in place of the ripple (which gave the same
172 ps). The loop's reference side follows VDD at once (HREF moves 4 mV for a 60 mV step with
FILT held, through the follower and the chain current), while the detector's gate reaches VB only
through its 1.5 Mohm bias resistor. For about a microsecond the legs' current therefore jumps
(the diode node lagged VDD by 8 mV), and the core's fundamental current differs from what the
crystal's loss needs. XOUT's phase against XIN moved by 1.5 degrees and the pin averages parted
by 7 mV, since they meet only through the 1 Mohm feedback resistor, while XIN (which carries the
motional current) moved a quarter as much, through C0. The slicer, comparing XIN with all of
XOUT, took both moves. Holding FILT fixed made it worse (360 ps), matching the reference's RC in
front of its follower helped (108 ps), a 100 kohm feedback resistor helped little (142 ps), and a
1.5 MHz slicer high-pass alone gave 113 ps. The fix is in the slicer: it compares XIN with a
fifth of XOUT (cancelling the C0 share) through a 1.5 MHz high-pass, and the same step moves the
edges by 18 ps (ss_hot, 16 MHz) and 21 ps (ff_cold). What was left at 32 MHz and ss_cold was the
slicer's own delay (2.0 ns from the input crossing) moving with the ripple, mostly where DEC
crosses the VDD-referenced buffer threshold, so DEC's stage was made twice as strong. The
ripple bench gave 67 ps (32 MHz, ss_cold) before that change and 58 ps in a scratch deck after
it. Doubling the range H tail as well gave 43 ps on the 32 MHz crystal but 71 ps on the 16 MHz
one, where the stronger DEC stage alone gave 39 ps, so only the DEC stage was kept. Each such
figure is one ripple phase, and the edge moves by tens of ps from phase to phase.

## The regulated swing doubled the pulling of a 20 MHz crystal

The pull bench's figure is the edge swing of a 20 MHz crystal whose own swing is vx, and it goes
as (port ripple)/vx. The loop cut the port's 20 MHz ripple at ss_cold from −29.7 dB to −49.1 dB,
but it also cut the 20 MHz crystal's swing from 1.29 V to 0.58 V, so the figure went from about
670 ps to 157 ps (ss_cold), and 100.9 ps at tt, 158.2 ps at ff_cold, against the own row's
100 ps. The `.ac` figure at rest is of the same size (111 to 141 ps), so the remaining path is the
at-rest one: the PMOS cascodes' drain junctions sit in the VDD well and couple VDD straight onto
XOUT. A separate well for each leg's cascode, tied to its source, was named as the next step.

The second attempt split each cascode's drain, source and well with 0 V sources in `.ac` runs of
the schematic core at 20 MHz, with FILT held at its regulated value. About 40 fF of fixed
capacitance from VDD onto XOUT makes 85 % of the port ripple: each cascode's gate-drain overlap
(VCP must follow VDD) and its drain junction to the VDD well. More capacitance on IBP or VCP moved
the port by under 0.5 dB, and a separate well would have left the overlap. A canceller in
`punkel_bias` (41 fF of MIM from VDD into a quiet 2 µA NMOS diode, mirrored 1:1 onto XOUT) cut
the port's 20 MHz component from 129 to 148 µV to 8 to 24 µV, and the row from 155.0 to 47.7 ps
at ff_cold and from 152.7 to 77.2 ps at ss_cold (punkel_gm extracted). At the ss and ff corners
the bench's rippled-minus-clean port still drifts after the 50 mV mean step and carries a growing
16 MHz difference, which `benches/phasor.tcl` adds into its 20 MHz sum. A scratch fit that
removes both read about 16 µV (11 ps) at ss_cold, so most of the 77 ps left is the bench's and
not the circuit's. The bench kept its plain sum then, which errs on either side.

The third attempt fixed the bench: `benches/phasor.tcl` now fits the 20 MHz tone by least
squares beside a quadratic drift, a 16 MHz tone of quadratic amplitude and the 4 and 36 MHz
products, and prints the plain sum beside it. The `.ci/run` of commit 868ffb4 reads 16.3 to
33.6 ps (ff_cold), met; the plain sum there reads up to 137.2 ps (ss_cold).

## The detector's offset moves the regulated swing under mismatch

The own row swing_mismatch reads, for 16 fixed-seed mismatch samples at tt, where growth crosses
zero between the 80 % and 120 % presets on the 32 MHz crystal. Three samples fell below 85 %, the
worst at 72.4 % (sample 13), and the highest was 111.5 %. A swing error of a quarter is about
70 mV at the detector, far more than the few mV of offset expected of the 2/0.5 µm followers, so
the gain pair, the rppd reference and the bleeds need a mismatch budget of their own.

In the second attempt a DC threshold budget (GS forced and swept until the steering pair splits
IBS equally, one group of devices mismatched at a time, 20 seeds each) put most of the offset
(σ 12.8 mV, about 0.3 % of swing a mV) in the reference current: the single 1/2 µm VBN copy
(5.4 mV) and the bias block's VBN path (7.4 mV), then the 2/0.5 µm followers (5.1 mV). The copy,
the PMOS mirror, the bleeds and the followers became grids of their old units (σ 10.2 mV), which
left two samples outside. Those two were the bench's: FILT starts at the nominal preset, which
lies above such a sample's balance point, so the loop first dumps current, and the legs' current
and pin averages settle over 5 to 10 µs, which the 1 and 3 µs growth windows read. Read between 5
and 9 µs, sample 13 settles at 98.7 % while the bench had printed its 80 % bound. The loop bench
now opens its windows at 5 and 7 µs.

## The circuit fault stopped reaching the simulated core

The planted fault that drove three leg cascode pull-downs from the wrong control line patched
`cells/punkel_gm.spice`. Once punkel_gm had its layout key, every row simulated the extracted
netlist, so the patched schematic changed nothing and the fault went uncaught in the first whole
run. The fault now swaps the drains of the regulation loop's steering pair in
`cells/punkel_agc.spice`, a block that stays a schematic; negr_h falls to −3.7 Ω with it.

## The ripple bench's tick cost more than it saved

The zero-amplitude pulse with 1 ps edges, meant to hold the step at 50 ps in the edge window,
cut the step to about 4 ps after each of its breakpoints: 104,000 of a run's 117,000 time
points fell in the 0.45 µs it covered, and the bench missed its 20-minute limit at tt. One fixed
50 ps maximum step over a run shortened to 2.5 µs replaced it.

## ngspice repeated time points where breakpoints met

Where the tick's and the ripple's breakpoints coincided, ngspice wrote the same time point up to
hundreds of times, and the first `edges.tcl` would have failed on time not increasing. It now
skips an exact repeat and still fails on time going backwards; both are tested.

## The cascode-gate branch slowed the start or moved the bias

Giving the mirror's cascode gate GC its own diode branch (so that IREF sits one Vgs up) first
took a whole unit of current, which raised the ibias figure at ss_cold from 0.78 to 0.84 %,
because both drains of that branch follow VDD. A quarter unit charged GC's 2 pF too slowly and
delayed start-up by 3.7 µs. Half a unit with 0.6 pF on GC gave 0.755 % and about 1.3 µs.

## The pin averages drifted past their own row after the slicer and loop changes

The whole `signoff run` of 2026-12-26 after the slicer's new input coupling, the XOUT canceller
and the loop's matching grids read 21.0 mV of drift in XOUT's cycle average over osc's last 2 µs
on the 32 MHz crystal at ss_cold, against the own row pin_settling's 20 mV (15.8 mV on the 16 MHz
crystal). The pins start the bench at their rest point and fall to their oscillating averages
through the 1 Mohm feedback resistor. Which of the three changes added the last few mV was not
isolated.

The second attempt looked at a 30 µs run of the 32 MHz crystal at ss_cold (the bench's deck,
saved pins): XOUT's average rose 100 mV towards XIN's over the first 5 µs while FILT, preset from
the older recorded swings, dipped by 20 mV and came back; after that both pins fell together by
about 2 mV/µs for tens of µs. Presetting the pins alone at the averages the bench had ended with
left the drift at 20.8 mV, since FILT's stale preset (about 6 mV off at every corner) still
moved the legs' current, and XOUT's average, a high-impedance node, follows a small change in
that balance. The fix presets the pins and FILT together at the values the osc bench itself ends
with at each crystal's 90 % swing (`benches/pins.inc`, written by `benches/pins_table.py` from an
osc run, tested in `tests/pins.test`), so a run starts where the previous one ended. Range H then
reads its windows at 1 and 4 µs instead of 2 and 5 µs. Range L at 1 and 5 µs read 11.3 and
15.3 mV at ss_cold (38.6 mV on the 4 MHz crystal with C0 = 1 pF): there FILT still jumps by about
20 mV in the first microsecond and XOUT's average dips by up to 0.1 V and comes back over about
10 µs (40 µs runs of the 4 MHz crystals at ss_cold), so range L keeps 3 and 9 µs. With the
presets taken from that run, `signoff sim` of osc at the five corners read at most 5.65 mV
(4 MHz, ss_cold), and 3.5 mV on the C0 = 1 pF crystals; FILT moved by at most 2.7 mV. The pins
still drift slowly together after that (about 1 mV/µs at ss_cold in range L at 40 µs), which the
start bench's settling figure holds.

## The merged extraction failed twice before it simulated

Magic's extraction of the drawn GDS with `ext2spice merge aggressive` found no rhigh, because the
resistors sit in subcells, and signoff's match refused the netlist. Flattening the GDS first
(`layout/flatten.py`) fixed that. The next netlist matched but stopped the operating point with a
singular matrix on a net that carried only capacitors: four floating metal pieces, which
signoff's own extraction also has and leaves out. `layout/merged.py` now drops the capacitors of
such nets. negr at tt then read 236.4 Ω against 237.9 Ω in the previous CI run on signoff's
extraction, a difference that also holds the slicer change made in between.

## The start bench's restart stopped on "timestep too small" on another machine

CI on the project's own runner failed on commit 9268848: the start bench at ff_cold stopped with
"Timestep too small ... trouble with node vdd" at 15.2 µs, while the same commit had passed twice
here. The restart transient (EN low from 1 to 4 µs, the 32 MHz crystal ringing from its preset)
is what sits near the edge: run here with its step moved from 0.5 ns to 0.501 ns, it stopped the
same way at 16.0 µs; at 0.499 and 0.49 ns it ran. With `trtol=1` (as osc and loop already use,
so that the local error estimate cuts the step earlier) the restart ran at 0.49, 0.499, 0.5 and
0.501 ns, with restart_growth 11.18 to 11.24 /ms against 11.22 to 11.24 without it. Damping the
trapezoidal rule instead (`xmu=0.4`) killed the crystal's ringing (growth −44 /ms) and was
dropped. The start bench now sets `trtol=1` for the restart alone (1.7 times its time there; the
start transients at 5 ns kept the default). Runs: scratch copies of the
bench's ff_cold deck, one ngspice thread each, the range H and L start transients at 4.9, 4.99
and 5.01 ns (all ran) and the restart at the step variants above.

## CI ran over its half hour

The clean-clone `.ci/run` of 9268848 took 32.7 minutes on 8 cores and 243 CPU-minutes, and that
of 5701745 (osc's range H windows at 1 and 4 µs, the start bench's restart at `trtol=1`) 32.2
minutes and 240 CPU-minutes: osc fell from 83.5 to 72.2 run-minutes and the restart's tighter
step control added 6. Per-run times from that run: loop 97.5 run-minutes (its 16 mismatch
samples 69 of them, two 7 µs runs each on the 32 MHz crystal), osc 72.2 (16 samples 53), ripple
34.0, start 24.7, pull 7.0, the rest under 3. Device evaluation is 85 % of a run (`rusage`), and
neither KLU nor a coarser maximum step helped: at a 64th of the period `trtol=1` cut the step as
often. signoff starts runs in the order of the rows that need them, the locked rows first, so the
loop samples ran last and left three cores idle for the last 4.5 minutes. The fix: the own row
swing_mismatch on the 16 MHz crystal, range H's largest regulated swing, which takes half the
steps (140 s a sample under load against 255 s); the restart's second growth window 4 µs after
the first instead of 8. The clean-clone `.ci/run` of 32bbc66 then took 29.8 minutes and 223
CPU-minutes (loop 74.3 run-minutes, osc 74.7, ripple 37.0, start 23.8), still over the
200 CPU-minute aim. Listing the benches longest first in that commit changed nothing, since the
rows set the order; the own loop rows now come before the other own rows instead.

The model bench brought it over again. The clean-clone `.ci/run` of e34413f took 30.9 minutes
and 227 CPU-minutes: the spec runs 1627 s, then the faults 195 s, almost all of it the model
bench at five corners for the planted reference fault. A model run then took about 100 s, most
of it one after another: the grid and detector decks (49 and 48 s side by side), the model's
testbench (15 s), then the four crystals one by one (41 s). The fix: the grid runs as two decks,
one a range, the detector as two, one a frequency, and the testbench and the four crystals run
side by side. At tt a model run now takes 64 s, with the same figures to the last digit, at about
25 CPU-seconds more for the extra ngspice starts.

## The loop bench's swing figure read 5 to 10 % high

The loop bench read the nominal regulated swing at 105.8 % (32 MHz) and 109.5 % (16 MHz) of the
recorded one at tt, which looked like stale records. The records were found again on
2026-12-26 with growth read at the loop bench's own windows (`doc/settled_amplitude.md`): they
lay within 1 % of where the growth now crosses zero at tt. The cause is the bench's straight
line between the growth at 80 % and at 120 % of the swing: growth rises steeply below the set
point (+9.8/ms at 80 %) and falls gently above it (−5.4/ms at 120 %), so the line crosses zero
high. Not fixed: a third preset or a closer bracket would remove the bias at half as much loop
time again. The own row swing_mismatch (85 to 115 %) keeps the bias in its level; its spread
under mismatch is not affected.

## The model's first runs: a restart overshoot, a glitch and a decay check

The model's testbench failed at ff_cold on its restart check: the 16 MHz crystal (C0 = 1 pF)
read 27 % of overshoot after EN rose again while it still rang. The pin swing, which the check
read, maps the motional amplitude through the port, and for about a microsecond after EN the
describing function followed XOUT above VDD, where the transconductor's grid ended and the
current was extrapolated along its last slope. Gm went negative and the pin swing jumped while
the motional amplitude did not move. The fix: the overshoot checks read the motional amplitude,
and the grid now reaches 0.1 V (XIN) and 0.12 V (XOUT) past each rail, so the pins' brief swing
past the rails is simulated rather than extrapolated. The same grid edge had put a 4 % step into
the 16 MHz start-up envelope at tt as XOUT's trough neared VSS; it went with the wider grid.

The testbench also held the ring-down with EN low to within 15 % of ESR/2Lm. Once the pins'
conductances from the .ac entered the port, the dead circuit added 22 Ω to the 40 Ω ESR. The pin
losses with EN low are not characterised, so the check now asks only that the crystal decays at
least at ESR/2Lm and at exactly the rate that the model's own port gives.

## The model's loop settles on less current than the transistors'

At tt the model holds the 32 MHz crystal with IBP near 4 µA and 179 µA of supply, where the osc
bench reads about 7.5 µA and 250 µA 1 to 4 µs after its preset. The swings agree within 6 %. A
driven transistor run at IBP 7.49 µA read −R = 74.6 Ω at 0.56 V against the describing function's
94 Ω (`doc/model.md`, Agreement and limits), so the model's large-signal −R reads high, and the
osc bench's figure is not a settled one either. Adding the pins' losses from the .ac to the port
moved the small-signal −R from 1.3 % to 0.3 % of the transistors' and the settled swing by
0.4 %. A dynamic describing function from the transconductor driven at 32 MHz took only 6 % off,
and a grid twice as fine in XOUT changed nothing. Not fixed: a driven run of the whole macro at a
few swings would give the large-signal −R directly, at several CPU-minutes a corner, and a
transistor run long enough to settle the loop would show where it really settles.

## Two CI runs of one tree gave different figures

The clean-clone `.ci/run` of 33104aa changed no circuit from that of e34413f, yet several
transient figures moved: loop_from_above from 2.826/ms (ss_cold) to 2.749/ms (ff_hot),
function from 2.155/ms (ss_hot) to 2.148/ms (ff_hot), pin_settling from 4.19 to 4.09 mV, the
duty cycles in the second decimal. The static and small-signal rows (negr, ibias, model_agree)
and the model rows did not move. Magic writes the extracted coupling capacitors of punkel_gm in
an order, and with numbers, that change from run to run; the two merged netlists held the same
241 capacitors with the same values in a different order, and ngspice's step control follows the
order of the matrix. The fix: `layout/merged.py` writes the capacitors sorted by their nets and
numbers them again, so two extractions of one drawing give the same file (`make layout` run twice,
identical netlists), and tests in `tests/merged.test` feed it the same capacitors in two orders.

## The model's testbench failed under the planted reference fault

The first `signoff run signoff/punkel.toml --release`, on 6770a48, failed its faults: the
reference fault (the loop's reference resistor at half its length) was not counted as caught,
because at ss_cold the model bench stopped with an error instead of printing its figures. The
model's testbench had failed its check of the describing function, the 24-point rule against a
4000-point one at 0.3 V on XIN and the 16 MHz crystal's settled pins: 0.50 % against a bound of
0.5 %. With the reference halved the loop settles at IBP = 0.57 µA, and at 0.3 V on XIN the
legs' current is a narrow peak over a few of the XOUT grid's 40 mV steps. The midpoint rule's
error over such a peak jumps about with the count (−0.55 % at 32 points, +0.41 % at 48, under
0.04 % only from about 96). On the unpatched circuit the same check read −0.34 % (ss_cold) and
−0.40 % (ff_cold) of its 0.5 %, so the margin was thin there too. In the earlier runs the check
had passed by the order of the extracted capacitors. The fix has two parts. The rule takes 40
points, which puts the five corners of the unpatched circuit within 0.13 % at a fifth more of
the model's run time. And a failed check of the testbench is now a figure, `testbench_failed`,
held to 0 by the own row model_testbench, so the crystals' figures still count when it fails,
while a testbench that stops for any other reason still fails the bench. With the 24-point rule
in a patched copy at ss_cold, model_testbench read 1 and model_swing 33.4 %; with 40 points the
testbench passes there, which is where the count happens to fall rather than a margin.

The release run on e9e8209 in a clean clone passed: model_testbench read 0 at every corner, and
the reference fault was caught by model_swing at 24.5 to 33.7 % over the corners.

## CI ran over its half hour again

The clean-clone `.ci/run` of ee4d0dc took 31.6 minutes on 8 cores and 240 CPU-minutes, and the
release run of e9e8209 31.5 minutes and 244 CPU-minutes; that of 33104aa had taken 29.0 and 221.
The model's 40-point rule adds about 10 CPU-seconds a model run, so most of the rise is this
machine running slower than on that day. Run-seconds in the CI run: osc 4645, loop 4073, ripple
2107, start 1336, model 533 (side by side, 176 CPU-seconds a corner at tt), pull 477, the rest
under 200. The loop bench ran at `trtol=1`, copied from osc. Its figures read the envelope's peak
on steps of at most a 128th of the period, which leaves them a grain of about 0.15/ms (a peak
missed by half a step is 3·10⁻⁴ low, over windows 2 µs apart). Against a run at a 512th of the
period (ff_hot, 8 MHz, where trtol made no difference: rise_80 4.035 and 4.038/ms, fall_120
2.856/ms both), the bench read rise_80 4.004 and fall_120 2.719/ms at `trtol=1` and 4.168 and
2.919/ms at the default, and swing_pct 103.82 and 103.53 % against 103.42 %. The default is as
close at two thirds of the time (228 against 330 s at tt), so the loop bench now uses it; its 21
runs at the corners and samples all went through (`signoff sim signoff/punkel.toml loop`, 3096
CPU-seconds). The osc bench keeps `trtol=1`: there the duty cycle needs it. At tt the default read
50.43 % on the 16 MHz crystal where runs at a 512th of the period read 49.84 to 49.86 %, and
trtol=1 49.89 %; a 256th at the default read 49.74 %. KLU ran no faster (243 s both ways at tt)
and moved duty_small_c0 by 0.05 %.

With the loop bench at the default tolerance the clean-clone `.ci/run` of 43556ff took 30.3 minutes
and 227 CPU-minutes: loop fell from 4073 to 3034 run-seconds, while osc, start and pull each ran
4 to 16 % slower than in the run before. The spec took 1614 s, the faults 167 s, and the rest 38 s
(Debian's packages, the own tests, `make layout` and the drawn core's configuration, one after
another). signoff shares its jobs between the two faults: with 8 jobs the reference fault ran four
model corners side by side for 110 s while steering_swap's negr runs were done after 39 s, and its
fifth corner then ran alone for 55 s on an almost idle machine. `tests/run.sh` now gives signoff a
quarter more jobs than cores, so that all five corners can start at once, and runs the own tests
and the drawn core's configuration beside the macro's instead of before and after it.
The clean-clone `.ci/run` of a10231f then took 29.0 minutes and 227 CPU-minutes, with the same
figures: spec 1611 s, faults 123 s. The release run of the same commit (`--release`, 10 jobs), started right after it, took 31.8
minutes and 245 CPU-minutes for the same figures: spec 1729 s, faults 180 s. So CI stays over
the 200 CPU-minute aim, and whether it ends within the half hour depends on how fast this machine
runs that hour.
The `.ci/run` of 8495428, whose changes since a10231f are in the docs alone, started right after
that release run, took 39.2 minutes and 301 CPU-minutes for the same figures (spec 2195 s, faults
151 s): the same runs cost a third more CPU time than two hours before, so this machine's speed,
not the project, moved. CI's half hour therefore needs a cut of a tenth or more of the work to hold
on a slow hour; the loop bench's growth read from the crystal's state rather than from sampled
peaks, which would let it run at a 64th of the period, is the next candidate.

## The datasheet misstated the rest current, the start-up current and the noise at XIN

The slicer's rest current was given for one latch state only. The ibias bench starts the latch
with DA high (CLK high), where XP7 pulls DEC up with no DC path. With DA low, XP6 feeds the XN8
and XN9 mirror that holds DEC low, and that path conducts all the time. The ibias deck with its
`.ic` swapped reads 38.5 to 45.5 µA in the slicer in range H at 1.08 V against 13.4 to 16.2 µA,
so the macro can rest at up to 299 µA in range H at 1.32 V. The datasheet now gives both states.

The osc bench's current was called the higher figure. It is higher than the settled current, but
the bench presets the loop's filter node at its regulated value and never reads the full-current
state with a swing, which is where the macro runs during start-up with the slicer toggling. The
datasheet says so, and gives no figure for that state, since no bench reads it.

The noise bench divided XOUT's noise by |V(XOUT)/V(XIN)| from an .ac of its test source, which
sat in series with the feedback path. That ratio carries the source's own drive through C0 into
XOUT (1.33 to 1.85 over the corners) and is no gain of the amplifier, whose gain from XIN with
the same loads and XIN at AC ground is 0.78 to 1.22. The figure at XIN read about a third low,
2.29 to 3.39 nV/√Hz. The bench now holds XIN at AC ground through its test source, with a 1 F
capacitor so that the feedback resistor still sets the bias, and reads 3.41 to 5.51 nV/√Hz
(f20625c). The series-source figure runs on its own copy of the setup and is unchanged.

## Five bench time-outs sat under three times their runs

In the clean-clone `.ci/run` of 1af701d the longest runs (from each run folder's command and log
times) were ripple 13.0, start 8.0, loop 6.7, pull 3.6 and ibias 1.2 minutes against time-outs of
25, 10, 8, 6 and 3 minutes, so a machine a third slower, or a 2-core one, would have cut them and
failed the rows. The time-outs in `signoff/punkel.toml` now stand at 3.3 to 4 times those runs
(ripple 45, start 30, loop and osc 24, pull and model 12, ibias 4 minutes). They are guards only.
No figure depends on them.
