# Regulated swing

The transient benches start each crystal with its motional current preset, given as the
differential pin amplitude `vx` that the arm would see across its 7.75 pF load, and the
regulation loop's filter node FILT at its regulated value. They preset 90 % of the crystal's
own regulated swing at the corner, so that ripple, duty and pulling are judged in normal
operation. The swings and filter values are in `benches/preset.inc`, which
`benches/settled_table.py` writes from the runs below.

## Method

A run to the settled state is too long to be useful, because near its final swing the envelope
moves with a time constant of 0.1 to 1 ms. We bracket it instead.
`sh benches/settled.sh CORNER CASE "VX list"` runs `benches/settled.sp` once for each preset and
prints the envelope growth from two windows of two cycles. The loop's filter node starts at its
no-swing value, and the detector's fast attack brings it to the swing's own value within the
first microsecond, so FILT at the end of the run is the value the benches preset. The growth
falls through zero at the regulated swing, and `benches/settled_table.py build/settled`
interpolates `vx` and FILT linearly between the two presets that bracket zero. A crystal whose
presets do not bracket zero stops the script.

The runs below are from the schematic (every block as transistors, punkel_gm without wire loads),
one ngspice thread each, run outside CI on 2026-12-26 with the cells of the commit that added
this note. Their growth windows were 3 and 8 µs (range H) and 4 and 14 µs (range L), at a
128th of the period. The osc bench read growth at 2 and 5 µs and 3 and 9 µs when this table
was made, and `benches/settled.sp` followed it; it now reads range H at 1 and 4 µs (below). With the later windows the zero crossing sits a few percent
higher: the loop bench, whose windows are 2 and 5 µs (32 MHz) and 2 and 8 µs (8 MHz), finds the
regulated swing at 106 % of the table's at tt. The 20 MHz crystal is no osc bench crystal; its
swing serves the pull bench. The crystals with C0 = 1 pF serve the osc bench's small_c0 case.

## Growth against preset

XOUT peak and XIN trough are the highest and lowest pin voltages in the second window,
interpolated to the regulated swing like the other columns.

| crystal | corner | growth (/ms) at preset vx (V) | regulated vx (V) | FILT (V) | XOUT peak (V) | XIN trough (V) |
|---|---|---|---|---|---|---|
| 32 MHz, 40 Ω | tt | 0.50: +2.95, 0.56: -1.56, 0.62: -4.72 | 0.539 | 0.411 | 0.552 | 0.073 |
| 32 MHz, 40 Ω | ss_cold | 0.50: +4.18, 0.56: -0.75, 0.62: -4.15 | 0.551 | 0.378 | 0.536 | 0.139 |
| 32 MHz, 40 Ω | ss_hot | 0.50: +6.77, 0.56: +4.55, 0.62: +1.18, 0.66: -1.19, 0.72: -4.01, 0.78: -5.58 | 0.640 | 0.467 | 0.621 | 0.075 |
| 32 MHz, 40 Ω | ff_cold | 0.40: +5.44, 0.45: +0.32, 0.50: -3.71, 0.56: -5.69, 0.62: -5.86 | 0.454 | 0.356 | 0.494 | 0.064 |
| 32 MHz, 40 Ω | ff_hot | 0.50: +0.31, 0.56: -3.45, 0.62: -5.77 | 0.505 | 0.427 | 0.553 | 0.028 |
| 20 MHz, 40 Ω | tt | 0.50: +3.76, 0.56: +0.48, 0.62: -1.96 | 0.572 | 0.416 | 0.533 | 0.037 |
| 20 MHz, 40 Ω | ss_cold | 0.50: +4.53, 0.56: +0.98, 0.62: -1.61 | 0.583 | 0.383 | 0.512 | 0.107 |
| 20 MHz, 40 Ω | ss_hot | 0.50: +8.84, 0.56: +5.22, 0.62: +2.14, 0.66: +0.45, 0.72: -1.66, 0.78: -3.06 | 0.673 | 0.474 | 0.599 | 0.038 |
| 20 MHz, 40 Ω | ff_cold | 0.40: +5.92, 0.50: -1.21, 0.56: -3.16, 0.62: -3.27 | 0.483 | 0.360 | 0.478 | 0.030 |
| 20 MHz, 40 Ω | ff_hot | 0.50: +2.09, 0.56: -0.87, 0.62: -2.97 | 0.542 | 0.434 | 0.540 | -0.016 |
| 16 MHz, 40 Ω | tt | 0.50: +3.63, 0.56: +0.95, 0.62: -1.23 | 0.586 | 0.418 | 0.529 | 0.022 |
| 16 MHz, 40 Ω | ss_cold | 0.50: +4.03, 0.56: +1.17, 0.62: -0.88 | 0.594 | 0.384 | 0.506 | 0.095 |
| 16 MHz, 40 Ω | ss_hot | 0.50: +7.21, 0.56: +4.56, 0.62: +2.27, 0.66: +0.93, 0.72: -0.72, 0.78: -1.90 | 0.694 | 0.476 | 0.592 | 0.019 |
| 16 MHz, 40 Ω | ff_cold | 0.40: +5.20, 0.45: +1.61, 0.50: -0.92, 0.56: -2.07, 0.62: -2.15 | 0.482 | 0.360 | 0.476 | 0.026 |
| 16 MHz, 40 Ω | ff_hot | 0.50: +2.39, 0.56: -0.02, 0.62: -1.91 | 0.559 | 0.436 | 0.535 | -0.035 |
| 16 MHz, 40 Ω, C0 1 pF | tt | 0.30: +15.15, 0.38: +5.58, 0.46: -1.38 | 0.444 | 0.419 | 0.524 | 0.008 |
| 16 MHz, 40 Ω, C0 1 pF | ss_cold | 0.30: +16.12, 0.38: +6.24, 0.46: -0.05 | 0.459 | 0.385 | 0.493 | 0.093 |
| 16 MHz, 40 Ω, C0 1 pF | ss_hot | 0.30: +21.01, 0.38: +11.56, 0.46: +4.89, 0.52: +1.16, 0.58: -1.54, 0.64: -2.84 | 0.546 | 0.480 | 0.586 | 0.001 |
| 16 MHz, 40 Ω, C0 1 pF | ff_cold | 0.30: +5.28, 0.38: -2.10, 0.46: -2.60 | 0.357 | 0.362 | 0.474 | 0.009 |
| 16 MHz, 40 Ω, C0 1 pF | ff_hot | 0.30: +12.11, 0.38: +3.67, 0.46: -2.63 | 0.427 | 0.440 | 0.534 | -0.062 |
| 8 MHz, 150 Ω | tt | 0.50: +1.30, 0.56: -1.09, 0.62: -2.61 | 0.533 | 0.411 | 0.565 | 0.054 |
| 8 MHz, 150 Ω | ss_cold | 0.50: +1.71, 0.56: -1.00, 0.62: -2.55 | 0.538 | 0.379 | 0.548 | 0.115 |
| 8 MHz, 150 Ω | ss_hot | 0.50: +3.51, 0.56: +1.94, 0.62: +0.01, 0.66: -1.14, 0.72: -2.42, 0.78: -2.93 | 0.620 | 0.466 | 0.628 | 0.063 |
| 8 MHz, 150 Ω | ff_cold | 0.40: +2.86, 0.45: +0.06, 0.50: -2.16, 0.56: -2.90, 0.62: -2.94 | 0.451 | 0.356 | 0.510 | 0.045 |
| 8 MHz, 150 Ω | ff_hot | 0.50: +0.07, 0.56: -1.81, 0.62: -2.97 | 0.502 | 0.426 | 0.558 | 0.015 |
| 4 MHz, 150 Ω | tt | 0.50: +1.39, 0.56: +0.12, 0.62: -0.70 | 0.569 | 0.417 | 0.550 | 0.008 |
| 4 MHz, 150 Ω | ss_cold | 0.50: +1.22, 0.56: -0.08, 0.62: -0.78 | 0.556 | 0.382 | 0.532 | 0.083 |
| 4 MHz, 150 Ω | ss_hot | 0.50: +2.80, 0.56: +1.72, 0.62: +0.77, 0.66: +0.22, 0.72: -0.46, 0.78: -0.86 | 0.679 | 0.476 | 0.608 | 0.003 |
| 4 MHz, 150 Ω | ff_cold | 0.40: +2.19, 0.45: +0.65, 0.50: -0.44, 0.56: -0.98, 0.62: -0.99 | 0.480 | 0.361 | 0.494 | 0.006 |
| 4 MHz, 150 Ω | ff_hot | 0.50: +0.95, 0.56: +0.05, 0.62: -0.63 | 0.564 | 0.435 | 0.548 | -0.049 |
| 4 MHz, 150 Ω, C0 1 pF | tt | 0.30: +7.10, 0.38: +1.94, 0.46: -0.87 | 0.435 | 0.420 | 0.549 | -0.015 |
| 4 MHz, 150 Ω, C0 1 pF | ss_cold | 0.30: +7.18, 0.38: +1.86, 0.46: -0.87 | 0.434 | 0.386 | 0.530 | 0.064 |
| 4 MHz, 150 Ω, C0 1 pF | ss_hot | 0.30: +8.75, 0.38: +4.79, 0.46: +1.85, 0.52: +0.16, 0.58: -0.92, 0.64: -1.27 | 0.529 | 0.479 | 0.604 | -0.022 |
| 4 MHz, 150 Ω, C0 1 pF | ff_cold | 0.30: +3.10, 0.38: -1.00, 0.46: -1.30 | 0.360 | 0.364 | 0.494 | -0.018 |
| 4 MHz, 150 Ω, C0 1 pF | ff_hot | 0.30: +5.04, 0.38: +1.57, 0.46: -0.91 | 0.431 | 0.439 | 0.545 | -0.075 |

## What the swings show

The loop holds the differential swing between 0.451 V (8 MHz, ff_cold) and 0.694 V (16 MHz,
ss_hot) on the four bench crystals, ±21 % about the middle of that span, against the plan's ±25 %.
Most of the spread is the set point's own: Vref is a copy of IREF through rppd, which is 10 %
low at the bcs corners (ff) and 10 % high at the wcs corners (ss), and the followers' rectification
term grows with temperature. Over crystals at one corner the swing moves by about 10 %, which is
the loop's proportional band.

Before the loop the lower crystal of each range settled at 1.0 to 1.5 V, above the supply, with
XOUT clipped at both rails and XIN below VSS in every cycle. Now XIN's trough stays above
−0.08 V at every corner.

## Pin averages and FILT for the osc bench

The loop and slicer changes after this table moved FILT's regulated value by about 6 mV, and the
pins' cycle averages start the bench at their rest point and reach their oscillating values
through the 1 Mohm feedback resistor and the legs' current balance, which took longer than the
osc bench's windows (`doc/failures.md`). The osc bench therefore starts the pins and FILT at the
values it ends with at each crystal's 90 % swing: `benches/pins.inc`, written by
`python3 benches/pins_table.py FOLDER > benches/pins.inc` from an osc run folder (the meas lines
xin_avg, xout_avg and filt_end of each case). The crystal's preset stays the one above. The
other transient benches keep FILT at the table's values and their pins at rest.

The committed `benches/pins.inc` comes from `signoff sim signoff/punkel.toml osc` at the five
corners (punkel_gm extracted, every other block a schematic) on 2026-12-26, itself started from
the values of two earlier such runs. The next run from it gave these drifts over the last 2 µs
before duty is read (largest of XIN and XOUT, mV) and FILT's change over the run (mV), range H
read at 1 and 4 µs and range L at 3 and 9 µs:

| crystal | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 32 MHz | 1.88 / -0.03 | 0.52 / -0.00 | 0.60 / -0.03 | 2.94 / +0.00 | 1.15 / -0.00 |
| 16 MHz | 2.34 / -0.01 | 0.55 / -0.01 | 0.47 / +0.01 | 1.13 / -0.03 | 1.64 / -0.03 |
| 8 MHz | 2.60 / +0.84 | 2.81 / -0.36 | 1.26 / +0.96 | 3.85 / +0.65 | 0.94 / +0.76 |
| 4 MHz | 0.70 / +0.17 | 5.65 / -0.41 | 0.50 / +0.27 | 0.64 / +0.26 | 0.59 / +0.19 |
| 16 MHz, C0 1 pF | 3.52 / -0.01 | 0.39 / +0.02 | 1.59 / +0.01 | 1.47 / -0.05 | 2.45 / -0.01 |
| 4 MHz, C0 1 pF | 1.09 / +0.35 | 1.82 / -2.67 | 0.82 / +0.41 | 1.13 / +0.44 | 0.71 / +0.25 |

The mismatch samples start from the nominal values at tt, so their pins and FILT move further;
the own row pin_settling is read at the corners only. A change to the circuit calls for
`pins.inc` to be made again from an osc run, and for a second run to show the drifts.
