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

The runs below were made on 2026-12-26 with the cells of commit 32bbc66: punkel_gm from
`make layout`'s merged extraction (`GM=extracted sh benches/settled.sh ...`, as the CI benches
use it) and every other block a schematic, one ngspice thread each, at a 128th of the period.
Growth is read between windows at 5 and 7 µs for every crystal, as the loop bench reads it.
Each crystal and corner first ran at 1.00, 1.08 and 1.16 of the swing recorded before the slicer
and loop changes of that day; where growth was already below zero at 1.00, at 0.85 and 0.92 too.
Two runs of the 4 MHz crystal at tt (presets 0.484 and 0.615 V) and one of the 16 MHz crystal
with C0 = 1 pF at tt (0.444 V) stopped at the transient's operating point ("timestep too small"
on VDD) and are missing from the table. The new swings lie within 3 % of the old ones, except
the 4 MHz crystal with C0 = 1 pF (5 to 8 % lower at tt, ss_cold and ff_cold) and the 16 MHz
one with C0 = 1 pF at ff_cold (3.6 % lower); `benches/preset.inc` now holds them.

The loop bench's own row swing_mismatch draws a straight line between the growth at 80 % and at
120 % of these swings, and so reads above 100 % at the nominal: 105.8 % on the 32 MHz crystal
and 109.5 % on the 16 MHz one at tt against the older table, whose swings lie within 1 % of
where growth now crosses zero there. The growth rises steeply below the set point and falls more gently
above it, so the line's crossing sits high. The figure's spread under mismatch is meaningful;
its level carries that bias of 5 to 10 %.

The 20 MHz crystal is no osc bench crystal; its swing serves the pull bench. The crystals with
C0 = 1 pF serve the osc bench's small_c0 case.

## Growth against preset

XOUT peak and XIN trough are the highest and lowest pin voltages in the second window,
interpolated to the regulated swing like the other columns.

| crystal | corner | growth (/ms) at preset vx (V) | regulated vx (V) | FILT (V) | XOUT peak (V) | XIN trough (V) |
|---|---|---|---|---|---|---|
| 32 MHz, 40 Ω | tt | 0.54: +0.28, 0.58: -2.62, 0.62: -4.83 | 0.543 | 0.412 | 0.558 | 0.079 |
| 32 MHz, 40 Ω | ss_cold | 0.55: +0.41, 0.59: -2.77, 0.64: -4.86 | 0.557 | 0.377 | 0.549 | 0.146 |
| 32 MHz, 40 Ω | ss_hot | 0.64: +0.07, 0.69: -2.74, 0.74: -4.81 | 0.641 | 0.469 | 0.632 | 0.083 |
| 32 MHz, 40 Ω | ff_cold | 0.45: +0.57, 0.49: -2.45, 0.53: -4.85 | 0.461 | 0.356 | 0.499 | 0.068 |
| 32 MHz, 40 Ω | ff_hot | 0.51: +0.18, 0.55: -2.37, 0.59: -4.46 | 0.508 | 0.431 | 0.557 | 0.034 |
| 20 MHz, 40 Ω | tt | 0.57: +0.25, 0.62: -1.80, 0.66: -3.13 | 0.578 | 0.417 | 0.538 | 0.042 |
| 20 MHz, 40 Ω | ss_cold | 0.58: +0.01, 0.63: -2.02, 0.68: -3.08 | 0.583 | 0.381 | 0.522 | 0.116 |
| 20 MHz, 40 Ω | ss_hot | 0.67: +0.09, 0.73: -1.85, 0.78: -3.20 | 0.675 | 0.476 | 0.604 | 0.044 |
| 20 MHz, 40 Ω | ff_cold | 0.48: +0.25, 0.52: -1.96, 0.56: -3.33 | 0.487 | 0.359 | 0.482 | 0.035 |
| 20 MHz, 40 Ω | ff_hot | 0.54: +0.28, 0.58: -1.63, 0.63: -3.13 | 0.548 | 0.439 | 0.542 | -0.014 |
| 16 MHz, 40 Ω | tt | 0.59: +0.11, 0.63: -1.57, 0.68: -2.41 | 0.589 | 0.418 | 0.531 | 0.027 |
| 16 MHz, 40 Ω | ss_cold | 0.51: +3.91, 0.55: +1.85, 0.59: -0.13, 0.64: -1.49, 0.69: -2.22 | 0.591 | 0.381 | 0.512 | 0.106 |
| 16 MHz, 40 Ω | ss_hot | 0.69: +0.08, 0.75: -1.31, 0.81: -2.15 | 0.697 | 0.478 | 0.596 | 0.025 |
| 16 MHz, 40 Ω | ff_cold | 0.48: +0.50, 0.52: -1.51, 0.56: -2.27 | 0.492 | 0.360 | 0.476 | 0.026 |
| 16 MHz, 40 Ω | ff_hot | 0.56: +0.28, 0.60: -1.23, 0.65: -2.34 | 0.567 | 0.441 | 0.538 | -0.035 |
| 16 MHz, 40 Ω, C0 1 pF | tt | 0.38: +6.77, 0.41: +3.24, 0.48: -2.70, 0.52: -3.15 | 0.447 | 0.419 | 0.519 | 0.013 |
| 16 MHz, 40 Ω, C0 1 pF | ss_cold | 0.39: +5.31, 0.42: +2.51, 0.46: -0.01, 0.50: -1.82, 0.53: -2.71 | 0.459 | 0.382 | 0.495 | 0.103 |
| 16 MHz, 40 Ω, C0 1 pF | ss_hot | 0.46: +4.78, 0.50: +2.29, 0.55: -0.06, 0.59: -1.77, 0.63: -3.03 | 0.545 | 0.481 | 0.587 | 0.011 |
| 16 MHz, 40 Ω, C0 1 pF | ff_cold | 0.30: +6.94, 0.33: +1.94, 0.36: -1.63, 0.39: -2.87, 0.41: -3.06 | 0.344 | 0.359 | 0.472 | 0.026 |
| 16 MHz, 40 Ω, C0 1 pF | ff_hot | 0.36: +6.01, 0.39: +3.22, 0.43: -0.03, 0.46: -2.87, 0.49: -3.89 | 0.427 | 0.444 | 0.536 | -0.059 |
| 8 MHz, 150 Ω | tt | 0.53: +0.26, 0.58: -1.40, 0.62: -2.69 | 0.540 | 0.411 | 0.556 | 0.081 |
| 8 MHz, 150 Ω | ss_cold | 0.54: +0.56, 0.58: -1.08, 0.62: -2.56 | 0.553 | 0.377 | 0.544 | 0.147 |
| 8 MHz, 150 Ω | ss_hot | 0.62: +0.27, 0.67: -1.10, 0.72: -2.25 | 0.630 | 0.468 | 0.625 | 0.086 |
| 8 MHz, 150 Ω | ff_cold | 0.45: +0.33, 0.49: -1.42, 0.52: -2.72 | 0.458 | 0.355 | 0.501 | 0.070 |
| 8 MHz, 150 Ω | ff_hot | 0.43: +2.88, 0.46: +1.59, 0.50: -0.01, 0.54: -1.40, 0.58: -2.47 | 0.502 | 0.429 | 0.553 | 0.032 |
| 4 MHz, 150 Ω | tt | 0.52: +0.78, 0.57: -0.12, 0.66: -1.31 | 0.563 | 0.416 | 0.538 | 0.040 |
| 4 MHz, 150 Ω | ss_cold | 0.47: +1.46, 0.51: +0.67, 0.56: -0.25, 0.60: -0.84, 0.65: -1.10 | 0.544 | 0.379 | 0.509 | 0.127 |
| 4 MHz, 150 Ω | ss_hot | 0.68: +0.02, 0.73: -0.55, 0.79: -0.88 | 0.681 | 0.477 | 0.599 | 0.033 |
| 4 MHz, 150 Ω | ff_cold | 0.48: +0.07, 0.52: -0.76, 0.56: -1.15 | 0.483 | 0.359 | 0.483 | 0.030 |
| 4 MHz, 150 Ω | ff_hot | 0.48: +1.24, 0.52: +0.64, 0.56: -0.03, 0.61: -0.46, 0.65: -1.00 | 0.562 | 0.438 | 0.544 | -0.031 |
| 4 MHz, 150 Ω, C0 1 pF | tt | 0.37: +2.25, 0.40: +0.53, 0.43: -1.16, 0.47: -1.75, 0.51: -1.86 | 0.411 | 0.416 | 0.530 | 0.035 |
| 4 MHz, 150 Ω, C0 1 pF | ss_cold | 0.37: +1.47, 0.40: +0.01, 0.43: -0.95, 0.47: -1.55, 0.50: -1.57 | 0.400 | 0.378 | 0.485 | 0.136 |
| 4 MHz, 150 Ω, C0 1 pF | ss_hot | 0.45: +2.35, 0.49: +1.19, 0.53: -0.06, 0.57: -0.85, 0.61: -1.46 | 0.527 | 0.478 | 0.592 | 0.018 |
| 4 MHz, 150 Ω, C0 1 pF | ff_cold | 0.31: +2.35, 0.33: +0.11, 0.36: -1.10, 0.39: -1.80, 0.42: -1.73 | 0.334 | 0.358 | 0.493 | 0.035 |
| 4 MHz, 150 Ω, C0 1 pF | ff_hot | 0.37: +2.17, 0.40: +0.95, 0.43: -0.18, 0.47: -1.25, 0.50: -1.90 | 0.426 | 0.441 | 0.541 | -0.060 |

## What the swings show

The loop holds the differential swing between 0.458 V (8 MHz, ff_cold) and 0.697 V (16 MHz,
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
corners (punkel_gm extracted, every other block a schematic) on 2026-12-26, on the crystal
presets above, itself started from the values of the earlier such runs. The next run from it
gave these drifts over the last 2 µs before duty is read (largest of XIN and XOUT, mV) and FILT's
change over the run (mV), range H read at 1 and 4 µs and range L at 3 and 9 µs:

| crystal | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 32 MHz | 1.69 / -0.03 | 0.91 / -0.00 | 0.56 / +0.05 | 1.98 / -0.04 | 1.03 / +0.05 |
| 16 MHz | 2.32 / -0.04 | 0.26 / -0.04 | 0.49 / +0.03 | 0.85 / +0.04 | 1.45 / +0.04 |
| 8 MHz | 2.34 / -0.08 | 1.25 / -0.09 | 1.04 / -0.09 | 3.41 / -0.01 | 1.04 / -0.05 |
| 4 MHz | 0.84 / +0.05 | 4.10 / -0.53 | 0.51 / +0.01 | 0.76 / -0.00 | 0.34 / -0.04 |
| 16 MHz, C0 1 pF | 3.34 / +0.03 | 0.30 / +0.01 | 1.60 / +0.01 | 1.51 / +0.00 | 2.42 / -0.01 |
| 4 MHz, C0 1 pF | 2.05 / +0.03 | 77.58 / +15.17 | 0.88 / +0.02 | 2.70 / +0.06 | 0.59 / +0.00 |

The 4 MHz crystal with C0 = 1 pF at ss_cold does not settle in the bench's window, whatever the
pins start at: the runs before gave 1.8, −78.5 and then +77.6 mV as each started from the last
one's end. A 60 µs run of that case shows why: XOUT's average rings by ±50 mV and FILT by ±8 mV
with a period of about 2 µs, decaying over some 40 µs, a poorly damped mode of the loop and the
pins' bias that the start excites (`doc/agc_design.md`, Limits). Its duty (49.9 %) is read in the
ringing; the own row pin_settling reads the four crystals at C0 = 3 pF only.

The mismatch samples start from the nominal values at tt, so their pins and FILT move further;
the own row pin_settling is read at the corners only. A change to the circuit calls for
`pins.inc` to be made again from an osc run, and for a second run to show the drifts.
