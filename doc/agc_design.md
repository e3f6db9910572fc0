# Amplitude regulation: punkel_agc

`punkel_agc` sits between the bias block's 10 µA sink and the transconductor's PMOS diode
side. The sink's output (IBS) is the tail of an NMOS steering pair. The keep side's drain is
IBP, so its share sets every leg's current, and the dump side's drain is VDD. The branch
therefore always draws exactly the sink's 10 µA from VDD, and no VDD-referenced current is
ever added to IBP. With no swing all of IBS goes to IBP, so the small-signal −R and the
start-up are those of the unregulated core. The bias block's replicas and the slicer's bias
stay on the unregulated mirror.

```
 XOUT --||-- GS --> XFS follower --> FILT (2 pF hold, bleed XBS)  --+
         0.2 pF   1.5 Mohm to VB                                    |  PMOS pair XA1/XA2,
                                                                    +- rppd loads on VK  --> KG, DG
 VRH = VB + Vref --> XFR follower --> HREF (0.5 pF, bleed XBR)  ----+
                                                                        KG: XSK, IBS -> IBP (keep)
 VBN --> copy --> PMOS mirror --> gain tail, reference chain             DG: XSD, IBS -> VDD (dump)
```

## Detector and set point

The swing is sensed on XOUT through 0.2 pF of cap_cmim onto the gate of an NMOS source
follower (XFS). The gate is biased at VB through 1.5 MΩ of rhigh, and the follower charges
the 2 pF hold node FILT at each positive peak against a bleed of about 40 nA. A matched
follower (XFR) with an equal bleed sits with its gate at VB + Vref and holds HREF. At the set
point FILT equals HREF, so the detected peak equals Vref plus the rectification term of a
weak-inversion follower (about nUT times a log, a few tens of mV). That term grows with
temperature while the divider from XOUT to GS loses a little, and the two nearly cancel: the
quasi-static set point (half of IBS kept, the sensed pin driven by an 8 MHz sine) came out at
0.262 V, 0.277 V and 0.280 V of amplitude at ss_cold, tt and ff_hot.

Vref is 1.7 µA through 105 kΩ of rppd (0.18 V). The current is a copy of VBN, so it comes
from IREF, and the set point spreads with rppd (±10 %, +170 ppm/K) rather than with rhigh. A
further 88 kΩ of rppd (XRLIFT) raises VB above the bleed diode so that FILT and HREF sit
near 0.4 V, which the PMOS gain pair needs at ss_cold.

The devices whose mismatch moves the set point are built from small units repeated in a grid,
so that each keeps the W/L and the unit of the device it replaced and only its area grows (see
Matching below). The copy device is a 3 x 3 grid of 1/2 µm units (W/L 0.5, as the single 1/2 µm
device it replaced), the PMOS diode and the chain's source are 2 x 2 grids of the 4/4 µm unit,
each bleed is a 2 x 2 grid of 0.4/10 µm, and each follower is two 2/0.5 µm units in parallel.
Doubling the followers' width lowers their Vgs by about 20 mV on both sides, and XRLIFT was
shortened from 100 to 88 kΩ to give it back, so FILT and HREF keep the levels recorded in
`benches/preset.inc`. In an operating point without mismatch HREF moved by +2.0, +0.5, +4.2,
+0.3 and +5.4 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot, and Vref by −0.2, +0.7, −0.3, 0
and −1.0 %. The gain pair's rppd loads are 1 µm wide instead of 0.5 µm.

The figures in this section's first paragraph come from the first cut of the cell, before the
grids.

We sense XOUT rather than XIN for two reasons. XOUT's peak is what must keep the PMOS source
and cascode saturated, and sensing XIN closes a fast positive loop. At a fixed crystal
current XIN's swing grows by about 10 % as the legs' current falls from full to nearly zero
(16 MHz crystal, tt and ss_cold), which is comparable to the loop's proportional band (about
16 % of swing from 90 % to 10 % kept). A first cut that sensed XIN overshot by 13 % (tt) and
17 % (ss_cold) on the 16 MHz crystal from a preset just below the set point, and then held the
legs near zero current while the excess decayed at ESR/2Lm. XOUT's swing falls with the legs'
current, so the same effect now adds to the loop gain.

## Gain and steering

FILT and HREF drive a PMOS pair (16/1 µm, 3.4 µA tail) with 180 kΩ rppd loads onto VK, a
diode-connected NMOS. Its outputs KG and DG are the steering pair's gates. Between 90 % and
10 % kept, FILT moves by about 35 mV and the swing by about 45 mV (±8 %). The crystals need a
narrower range of current than that, so the regulated swing moves far less (see below). The
steering pair is 40/0.5 µm a side, wide so that IBS stays high. In the full-current state KG sits a few tens of mV below the tail and
DG at VK, so the dump side is off by several hundred mV.

The bias block's cascoded sink needs more than the 0.25 V first assumed. At ss_cold its
cascode gate GC sits at 0.71 V, and IBS must stay above about 0.48 V to keep that cascode
saturated. The full-current state reaches 0.45 V at ss_cold and 0.51 V at tt, so the sink's
current moves 0.2 % across the VDD range at ss_cold (which shows in the ibias figure). At
the regulated swing IBS sits near 0.37 to 0.40 V and the sink loses a few percent, which the
loop takes up.

## Matching

The regulated swing moves with any offset between the two detector sides, the gain pair and
the steering pair. We measure that offset as a DC threshold: GS is forced by a source and swept,
and the threshold is GS − VB where the steering pair splits IBS equally (178.3 mV at tt without
mismatch, against a Vref of 180.8 mV, and 178.6 mV before the change). Its spread over
fixed-seed mismatch draws, with only one group of devices mismatched at a time and everything
else nominal, gives the budget below. The draws use the kit's mismatch libraries at tt, 20
seeds a group, in scratch decks built from the loop bench's own netlist (punkel_gm extracted,
every other block a schematic).

| devices | role | σ of the threshold, before (mV) | σ, now (mV) |
|---|---|---|---|
| bias block (VBN diode, its PMOS source, the GN mirror, the reference diode) | sets the reference current through VBN | 7.4 | 7.5 |
| XMSB, XMST | VBN copy | 5.4 | 2.2 |
| XFS, XFR | detector followers | 5.1 | 3.7 |
| XBS, XBR, XNB | bleeds | 1.9 | 0.7 |
| XPD, XPT1, XPT2, XPR | PMOS mirror | 1.0 | 0.8 |
| XA1, XA2, XRK, XRD, XNK | gain stage | 0.9 | 0.8 |
| XRREF, XRLIFT | reference resistors | 0.3 | 0.3 |
| XSK, XSD | steering pair | 0.2 | 0.2 |
| all, seeds 1 to 16 | | 12.8 | 10.2 |

The rppd resistors turned out to match well, and the offset of the gain and steering pairs is
small after the gain stage. Most of the spread is in the reference current, which reaches Vref
through the bias block's VBN diode (2/2 µm), its PMOS source and the NMOS mirror from GN, and
then through the copy in this cell. The copy was a single 1/2 µm device, so its own mismatch
was as large as the bias block's, and the followers at 2/0.5 µm came next. The bias block's
share is now the largest and is outside this cell, so the whole spread falls only from 12.8 to
10.2 mV.

The loop bench reads each sample's swing where the growth, taken from the 80 % and 120 %
presets in windows at 1 and 3 µs, crosses zero. To find the swing a sample really settles at,
we ran the loop bench's own netlist with presets at 85, 95 and 105 % and read the growth
between 5 and 9 µs, after most of the loop's settling. On the cell before the change, the
nominal circuit settles at 100.9 % of the recorded swing and sample 2 (threshold −12.6 mV) at
96.8 %, which puts the swing's sensitivity near 0.3 % a mV. The loop bench nevertheless printed
its lower bound of 80 % for it, because the envelope decayed from the 80 % preset (−0.80/ms).
The same transient shows at 85 %, where this sample grows at +0.77/ms between 1 and 5 µs and at
+6.24/ms between 5 and 9 µs. FILT starts at the nominal preset, which in such a sample lies
above its balance point, so the loop first dumps current. The legs' current, XOUT's share of
the swing and the pin averages then settle together over 5 to 10 µs, and the early windows read
that transient. A sample with a threshold 12 mV low therefore reads 80 % on the bench while it
regulates within 5 % of nominal, and only samples within a few mV of nominal are read as they
settle. The loop bench therefore now opens its windows at 5 and 7 µs.

## Dynamics

The release is the hold node's small-signal time constant, C·nUT/Ibleed, near 2 µs at tt,
and its slew is about 20 mV/µs. The attack is the follower's exponential current, so a swing
above the held value is caught within a cycle or two. The leg gate filters (0.1 MΩ, 9 pF) add
a pole near 1 µs. Both are far below the crystal's 2Lm/ESR (0.2 to 2 ms), so the loop is a
proportional one whose only slow state is the crystal's envelope.

On the overdriven crystals (16 and 4 MHz) the legs settle at a small current, where XOUT's
swing hardly changes with the envelope, so the envelope itself converges slowly (growth of a
few /ms that decays over tens of µs) with XOUT held at its set point throughout.

## Filter node

| node | meaning | no swing (tt, ss_cold, ff_hot) | regulated (tt, ss_cold, ff_hot) |
|---|---|---|---|
| `xdut.xagc.filt` | hold node of the XOUT peak detector, in volts; higher means more current dumped | about 0.25, 0.22, 0.28 V | 0.41, 0.38, 0.43 V |

A bench presets it with `.ic v(xdut.xagc.filt)=VALUE` next to the crystal's motional preset.
With EN low, XFDN pulls FILT to VSS, the VBN copy and the PMOS mirror are held off, and the
cell draws leakage only (an operating point at tt with EN low left about 1 nA in the steering
pair and less in every other branch). When EN rises, FILT starts at VSS and rises to its
no-swing value, so the loop starts at full current.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| XOUT | in | crystal pin, sensed through 0.2 pF |
| EN | in | high runs the loop; low resets FILT and turns the cell off |
| VBN | in | slicer bias line of the bias block, loaded by one gate through 0.5 MΩ |
| IBS | in | the bias block's 10 µA sink, tail of the steering pair |
| IBP | out | regulated share of IBS, into the transconductor's diode side |

## Results

### Matching change, tt

The osc bench at tt was run on the present cell and, for comparison, on the cell before its
matching change, both in scratch copies of one `signoff sim` osc run at tt (punkel_gm
extracted, the other cells as they stood then). Growth is read at 90 % of the recorded swing,
so its small shift says the set point moved by about 1 % (0.26/ms on the 32 MHz crystal, which
loses 75/ms a volt of preset near its set point).

| figure | before | now |
|---|---|---|
| growth, 32, 16, 8, 4 MHz (/ms) | 5.10, 2.88, 2.72, 1.35 | 5.36, 3.14, 2.85, 1.43 |
| growth, 16 and 4 MHz with C0 = 1 pF (/ms) | 4.65, 2.01 | 5.05, 2.19 |
| filt_drift_mv, 32, 16, 8, 4 MHz | −6.2, −4.3, −5.8, −4.1 | −4.9, −2.8, −4.5, −2.6 |
| duty, 32 and 16 MHz (%) | 50.74, 50.50 | 50.79, 50.58 |
| idd_h, idd_l (µA) | 216.8, 85.2 | 221.9, 86.5 |

The own row swing_mismatch was run as `signoff sim signoff/punkel.toml loop --corner tt
--samples 16 --at cases=1`, on the present cell with punkel_gm extracted and the other cells as
they stood in the checkout at the time. The same command on the cell before the matching change
(and the other cells a few hours older) gave 80 to 117.2 % with six samples outside 85 to
115 %. The present cell gives the figures below, nominal 106.9 %. Beside each is the sample's
DC threshold offset from nominal, found as under Matching on the same netlist and seed, so on
the same draw (σ 8.7 mV over these 16).

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| swing_pct | 94.5 | 80 (bound) | 107.4 | 113.5 | 106.4 | 110.4 | 112.0 | 113.6 |
| threshold offset (mV) | −5.6 | −16.8 | +6.5 | +12.0 | −3.6 | +6.3 | +8.3 | +14.1 |

| sample | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|
| swing_pct | 101.7 | 111.5 | 107.5 | 109.3 | 80 (bound) | 95.9 | 108.6 | 112.3 |
| threshold offset (mV) | −1.6 | +6.2 | +4.3 | +4.5 | −11.3 | −8.0 | +1.5 | +9.6 |

The figure follows the threshold offset, and every sample within −8 and +14 mV reads 94.5 to
113.6 %. Samples 2 and 13 still print the bench's lower bound, with the envelope decaying from
the 80 % preset (−1.30 and −0.25/ms). This is the transient described under Matching, and the
row stays missed. Read in the later windows (presets at 85, 95 and 105 %, growth between 5 and
9 µs: +7.13, +1.77 and −3.00/ms), sample 13 settles at 98.7 % of the recorded swing. Most of
these two samples' offset comes from the bias block's share of the budget, which this cell
cannot reach.

The row now runs the 16 MHz crystal (`--at cases=4`), range H's largest regulated swing (0.586 V
differential at tt against 0.539 V on the 32 MHz crystal), where a high reading leaves the
least room for XOUT's peak; its runs also take half the steps of the 32 MHz ones. `signoff sim
signoff/punkel.toml loop --corner tt --samples 16 --at cases=4` on the cells after the matching
grids (punkel_gm extracted) read 104.1 to 110.7 % (nominal 109.5 %), where the 32 MHz crystal
read 102.6 to 107.9 % (nominal 105.8 %) in the `.ci/run` of commit 5701745 on the same seeds.
Sample 2 is the lowest on both. The nominal figures above 100 % are those of the recorded swings
in `doc/settled_amplitude.md`, which predate the slicer and loop changes.

The other rows that the cell bears on were run with `signoff sim` on the same checkout: loop at
tt gives rise_80 7.45/ms and fall_120 3.63/ms, and at ss_hot 3.01 and 2.17/ms (the lower of
the two crystals), negr at tt gives 234.2 Ω (H) and 913.1 Ω (L), and start at tt settles in
24.7 µs.

### Earlier runs

The figures below come from the schematic of the first cut of this cell (single-device copy,
followers and bleeds), in scratch decks under `build/loop/` built from the
osc, negr and ibias benches with `cells/punkel_agc.spice` included. The other cells were a
copy taken before this work started. punkel_gm and punkel_bias have changed since, so these
figures need a rerun on the current cells. The growth is measured as the osc bench does it, from the
motional voltage's peak in two windows of two cycles (3 and 8 µs at 32 MHz, 4 and 14 µs at
8 MHz).

Supply current at tt on the regulated swing, from the settle runs below: idd_h is
177 µA and idd_l is 78 µA (targets 200 and 80 µA, rows 300 and 120).

#### Growth about the set point, tt

Each run presets the motional current at 80 % or 120 % of the regulated swing (vx of 0.54 V at
32 MHz and 0.545 V at 8 MHz) and FILT at 0.413 V.

| crystal | preset vx (V) | growth (/ms) |
|---|---|---|
| 32 MHz | 0.432 | +9.73 |
| 32 MHz | 0.648 | −5.41 |
| 8 MHz | 0.436 | +4.82 |
| 8 MHz | 0.654 | −2.82 |

#### Regulated swing

Each run starts within a few percent of the set point (vx 0.54, 0.52 and 0.56 V and FILT
0.413, 0.38 and 0.425 V at tt, ss_cold and ff_hot) and runs 20 µs. The figures are read over
the last four cycles, so they are the state at 20 µs, not a bracket of presets. XOUT's swing
is held throughout, but on the 16 and 4 MHz crystals and at ss_cold the envelope still
creeps up while the legs' current falls (last column, over the last 8 µs), so vx and XIN will
end a few percent higher. The leg current is leg 1's, and idd is the macro's supply current
as the osc bench measures it.

| corner | crystal | vx (V) | XIN (V) | XOUT (V) | XOUT max (V) | XIN min (V) | FILT (V) | leg (µA) | idd (µA) | growth (/ms) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 32 MHz | 0.544 | 0.278 | 0.278 | 0.581 | 0.035 | 0.411 | 20.9 | 177 | +0.39 |
| tt | 16 MHz | 0.562 | 0.289 | 0.280 | 0.559 | 0.005 | 0.416 | 10.7 | 132 | +1.54 |
| tt | 8 MHz | 0.540 | 0.275 | 0.280 | 0.578 | 0.034 | 0.411 | 19.2 | 78 | +0.06 |
| tt | 4 MHz | 0.548 | 0.280 | 0.284 | 0.567 | 0.017 | 0.415 | 11.8 | 73 | +0.69 |
| ss_cold | 32 MHz | 0.542 | 0.262 | 0.272 | 0.607 | 0.107 | 0.376 | 23.7 | 182 | +2.13 |
| ss_cold | 16 MHz | 0.552 | 0.267 | 0.274 | 0.561 | 0.079 | 0.380 | 11.4 | 128 | +2.49 |
| ss_cold | 8 MHz | 0.532 | 0.257 | 0.272 | 0.607 | 0.111 | 0.376 | 23.9 | 81 | +1.22 |
| ss_cold | 4 MHz | 0.533 | 0.255 | 0.278 | 0.578 | 0.089 | 0.379 | 13.2 | 69 | +1.20 |
| ff_hot | 32 MHz | 0.534 | 0.290 | 0.278 | 0.555 | −0.021 | 0.431 | 16.5 | 170 | −2.03 |
| ff_hot | 16 MHz | 0.564 | 0.311 | 0.281 | 0.543 | −0.055 | 0.437 | 9.6 | 135 | +0.18 |
| ff_hot | 8 MHz | 0.543 | 0.296 | 0.282 | 0.550 | −0.034 | 0.433 | 14.3 | 80 | −1.43 |
| ff_hot | 4 MHz | 0.561 | 0.309 | 0.283 | 0.550 | −0.050 | 0.435 | 11.7 | 72 | +0.11 |

XOUT's amplitude stays within 0.272 to 0.284 V (±2.2 %) over these twelve cases. ss_hot and
ff_cold were not run.

#### Headroom at ss_cold

16 MHz crystal at ss_cold, the last cycle of the 20 µs run above (XOUT from 0.013 to 0.561
V), from the model's vds and vdss of leg 1:

| device | vds over the cycle (V) | vdss (V) | smallest vds − vdss (mV) |
|---|---|---|---|
| PMOS source XP1 | 0.330 to 0.359 | 0.099 | 231 |
| PMOS cascode XPC1 | 0.189 to 0.709 | 0.104 to 0.106 | 83, at XOUT's peak |

Both PMOS devices stay saturated over the whole cycle. The NMOS input device and its cascode
leave saturation at XOUT's trough, which ties XOUT to VSS only.

#### Start from half the set point, tt, 32 MHz

The motional current is preset at vx = 0.27 V, half the regulated 0.54 V, and FILT is left at
its no-swing value, so the loop starts at full current. The run lasts 90 µs. The envelope is
the motional voltage's peak over two cycles, relative to its regulated value (vx 0.544 V in
the table above).

| time (µs) | envelope | XIN (V) | XOUT (V) | leg (µA) |
|---|---|---|---|---|
| 0.5 | 0.50 | 0.136 | 0.187 | 50.2 |
| 10.5 | 0.59 | 0.161 | 0.213 | 50.1 |
| 20.5 | 0.68 | 0.186 | 0.237 | 50.1 |
| 30.5 | 0.77 | 0.211 | 0.260 | 49.6 |
| 40.5 | 0.86 | 0.234 | 0.274 | 45.0 |
| 50.5 | 0.92 | 0.252 | 0.277 | 36.6 |
| 60.5 | 0.96 | 0.264 | 0.278 | 29.8 |
| 70.5 | 0.98 | 0.271 | 0.279 | 25.4 |
| 80.5 | 0.99 | 0.275 | 0.279 | 22.7 |
| 85.5 | 1.00 | 0.277 | 0.279 | 21.9 |

XOUT reaches 98 % of its set point after about 40 µs and then approaches it from below, with
no overshoot (0.2787 V at most against 0.278 V). At full current XOUT carries a larger share
of the swing than XIN, so the loop starts to cut the current while the envelope is still at
87 % and the envelope then settles from below over the next 40 µs. The start bench (from EN)
was not run with the cell.

#### No swing

With no swing the loop keeps all of IBS, so the small-signal rows barely move. The negr
figures compare the bench with and without the cell on the same copy of the other cells; the
ibias figures are the worst of both ranges and both hold times.

| bench, corner | without the cell | with the cell |
|---|---|---|
| negr tt, rneg_h, rneg_l (Ω) | 237.5, 949.8 | 236.9, 946.7 |
| negr ss_cold, rneg_h, rneg_l (Ω) | 250.3, 1002.4 | 249.7, 999.6 |
| ibias tt, change_pct | 0.51 | 0.64 |
| ibias ss_cold, change_pct | 0.84 | 0.84 |

`signoff sim` with punkel_agc added to the cells gave, on the working copy of the other
cells at the time, rneg_h 237.97 Ω and rneg_l 950.59 Ω at tt, and change_pct 0.541 % at tt
and 0.684 % at ss_cold.

## Limits

- A poorly damped mode of the loop and the pins' bias, seen once. A 60 µs run of the osc bench's
  4 MHz crystal with C0 = 1 pF at ss_cold (punkel_gm extracted, pins and FILT preset from the
  previous osc run) shows XOUT's cycle average ringing by ±50 mV and FILT by ±8 mV with a period
  of about 2 µs, decaying over some 40 µs; XIN's average moves by ±6 mV. A 40 µs run of the
  4 MHz crystal with C0 = 3 pF at the same corner showed one dip of XOUT's average and a
  recovery over about 10 µs, without the ringing. The detector's high-pass (XCC with XRGS)
  corners near the same 0.5 MHz, which may take part; that was not checked. The loop was not
  given a small step at that corner to read its damping, and the millisecond record of the loop
  (squegging) stands for the model. The envelope itself grows smoothly through the ringing
  (10 % from 20 to 59 µs, from its 90 % preset), with no ringing of its own.
