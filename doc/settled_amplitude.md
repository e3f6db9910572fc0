# Settled amplitude

The transient benches start each crystal with its motional current preset, given as the
differential pin amplitude `vx` that the arm would see across its 7.75 pF load. They preset 90 %
of the crystal's own settled amplitude at the corner, so that ripple and duty are judged with the
clipping of normal operation in place. The settled amplitudes are in `benches/preset.inc`, and
this note says how they were found.

## Method

A single run to the settled state is too long to be useful here. Near the final amplitude the
envelope's time constant is 0.1 to 1 ms, so a settled run would take hundreds of thousands of
cycles. We find the amplitude by bracketing instead. `benches/settled.sh CORNER CASE "VX list"`
runs `benches/settled.sp` once for each preset and prints the envelope growth exactly as the osc
bench measures it: two windows of two cycles, 3 and 8 µs after the preset in range H and 4 and
14 µs in range L, trap at a 128th of the period. The growth falls through zero where the core's
large-signal negative resistance equals the ESR, which is the settled amplitude. The settled
value is the linear interpolation between the two presets that bracket zero, rounded to 10 mV.
The 20 MHz crystal (8 fF, 7.9 mH, 40 Ω) is not an osc bench crystal. Its amplitude serves the
pull bench.

All runs are from the schematic (transistors, kit resistors and capacitors, estimated wire
loads), with the osc bench's pads and clock load, one ngspice thread each. They were run outside
CI on 2026-12-25 with the cells committed together with this note and the preset of the present
bench crystal (a current circulated through Lm, see `doc/failures.md`). An earlier table, made
with a preset that charged Cm, read up to 35 % high on the top crystal of each range, because that preset shifted the pin averages
and with them the growth.

## Growth against preset

Growth in 1/ms at each preset `vx` (V), typed in from the run logs.

| crystal | corner | growth at vx | settled vx (V) |
|---|---|---|---|
| 32 MHz, 40 Ω | tt | 0.49: 2.89, 0.623: 0.48, 0.756: −1.05 | 0.66 |
| | ss_cold | 0.556: 2.58, 0.707: 0.32, 0.858: −1.14 | 0.74 |
| | ss_hot | 0.501: 2.46, 0.637: 0.38, 0.773: −1.02 | 0.67 |
| | ff_cold | 0.457: 3.70, 0.581: 1.08, 0.705: −0.59 | 0.66 |
| | ff_hot | 0.374: 3.43, 0.476: 1.31, 0.578: −0.22 | 0.56 |
| 20 MHz, 40 Ω | tt | 0.85: 1.81, 1.0: 0.74, 1.15: −0.03 | 1.14 |
| | ss_cold | 0.9: 2.19, 1.05: 1.17, 1.2: 0.42, 1.3: −0.04, 1.45: −0.80 | 1.29 |
| | ss_hot | 0.85: 1.82, 1.0: 0.75, 1.15: −0.24 | 1.11 |
| | ff_cold | 0.85: 1.81, 1.0: 0.81, 1.15: −0.00 | 1.15 |
| | ff_hot | 0.7: 1.81, 0.85: 0.45, 1.0: −0.60 | 0.91 |
| 16 MHz, 40 Ω | tt | 0.775: 3.25, 0.987: 1.87, 1.198: 0.85, 1.35: 0.23, 1.5: −0.50 | 1.40 |
| | ss_cold | 0.786: 3.96, 1.001: 2.37, 1.216: 1.34, 1.45: 0.19, 1.6: −0.53 | 1.49 |
| | ss_hot | 0.71: 3.94, 0.903: 2.36, 1.097: 1.13, 1.25: 0.17, 1.4: −0.92 | 1.27 |
| | ff_cold | 0.775: 3.23, 0.987: 1.89, 1.198: 0.83, 1.35: 0.21, 1.5: −0.32 | 1.41 |
| | ff_hot | 0.627: 3.50, 0.798: 1.87, 0.969: 0.71, 1.05: 0.21, 1.2: −0.57 | 1.09 |
| 8 MHz, 150 Ω | tt | 0.49: 1.48, 0.623: 0.24, 0.756: −0.53 | 0.67 |
| | ss_cold | 0.544: 1.35, 0.693: 0.15, 0.842: −0.56 | 0.72 |
| | ss_hot | 0.506: 1.19, 0.644: 0.07, 0.782: −0.66 | 0.66 |
| | ff_cold | 0.457: 1.93, 0.581: 0.59, 0.705: −0.24 | 0.67 |
| | ff_hot | 0.374: 1.47, 0.476: 0.36, 0.578: −0.42 | 0.52 |
| 4 MHz, 150 Ω | tt | 0.781: 1.14, 0.994: 0.59, 1.207: 0.23, 1.3: 0.14, 1.45: −0.08 | 1.39 |
| | ss_cold | 0.764: 1.40, 0.973: 0.81, 1.181: 0.45, 1.4: 0.11, 1.6: −0.22 | 1.47 |
| | ss_hot | 0.699: 1.36, 0.889: 0.78, 1.079: 0.36, 1.2: 0.13, 1.35: −0.25 | 1.25 |
| | ff_cold | 0.775: 1.13, 0.987: 0.64, 1.198: 0.27, 1.35: 0.04, 1.5: −0.15 | 1.38 |
| | ff_hot | 0.621: 1.09, 0.791: 0.53, 0.96: 0.12, 1.0: 0.03, 1.1: −0.13 | 1.02 |

The runs also print the summed peak amplitude of XIN and XOUT at the end of the second window,
which stays within 10 % of `vx` up to about 1 V. Above that the pins clip and fall behind, for
example 1.25 V at a 1.45 V preset on the 16 MHz crystal at ss_cold.

## What the amplitudes show

The lower crystal of each range settles at 1.0 to 1.5 V, more than the supply. Each pin then
swings by about 0.6 V around its 0.3 to 0.4 V rest point, so XOUT clips at both rails and XIN
dips below VSS in every cycle. The top crystal of each range settles at 0.5 to 0.75 V. The
smallest amplitudes are at ff_hot, where the core's transconductance is lowest. With no
amplitude regulation, the clipping of the stack sets the amplitude.
