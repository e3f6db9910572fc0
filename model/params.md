# Model parameter file

The real-number model (`model/punkel.sv`) takes every figure of the circuit from one plain text
file per corner, which `model/params.py` writes from the block runs. The model reads it once at
time 0 and holds no constant of the circuit in its own source.

Each line holds a key followed by numbers separated by whitespace, or by one word for `corner`.
A `#` starts a comment, and blank lines are ignored. Keys ending in `_h` or `_l` are per range,
`_h` for range H (four legs) and `_l` for range L (one leg), and the model takes the set that its
RANGE pin selects. All values are in SI units (V, A, F, Hz, Ω, s).

## Scalars

| key | meaning |
|---|---|
| `corner NAME` | corner name, for information |
| `vdd V`, `temp C` | supply and temperature of the block runs |
| `rfb OHM` | feedback resistor from XIN to XOUT (DC) |
| `idd_off A` | supply current of the macro with EN low |
| `ibp_rest A` | IBP (the legs' diode-side current) with no swing, from the loop's block run |
| `c1_r F`, `c2_r F`, `cx_r F` | on-chip capacitance XIN to VSS, XOUT to VSS and XIN to XOUT, from an .ac at `fac_r` |
| `g1_r S`, `g2_r S`, `gx_r S` | real parts of the same pin admittances: the losses at XIN and at XOUT, and the bridge from XIN to XOUT. `g2_r` leaves out the grid's own output conductance at rest, which the describing function already holds, and `gx_r` stands for 1/`rfb` at the crystal's frequency |
| `fac_r HZ` | frequency of that .ac (32 MHz for H, 8 MHz for L) |
| `rneg_tr_r OHM` | small-signal −R of the transistors at `fac_r` with C0 = 3 pF and 1 pF of pad on each pin. The bench compares the model with it, and the model does not use it |
| `vin_rest_r V`, `vout_rest_r V` | pin voltages of the whole macro at rest (EN high, no swing) |
| `idd_rest_r A` | supply current of the whole macro at rest |
| `slicer_vth_r V` | differential pin amplitude \|XIN − XOUT\| above which CLK toggles |
| `slicer_idd_r A`, `slicer_f_r HZ` | extra supply current of the slicer and its clock load while it toggles at `slicer_f_r`, scaled linearly with frequency |

## Core grid

The grid holds the transconductor with its bias block, with both pins held by sources and IBP
forced.

| key | meaning |
|---|---|
| `grid_vi START STEP COUNT` | XIN values START + n·STEP for n = 0 to COUNT − 1 |
| `grid_vo START STEP COUNT` | XOUT values, in the same way |
| `grid_ibp_r COUNT v0 v1 ...` | IBP planes (A), ascending, the first at 0 |
| `iout_r K M x0 ... x(COUNT−1)` | current into the XOUT node from the circuit (the PMOS legs less the NMOS legs, plus the bias block's XOUT port) at IBP plane K and XOUT value M, over every XIN value |
| `iddgm_r K M x0 ...` | supply current of the transconductor's legs at the same points (the block's supply current less IBP itself, which the loop draws from VDD in every state) |

With this sign the small-signal transconductance is gm = −∂iout/∂vi > 0. Every pair of K and M
needs one `iout_r` row and one `iddgm_r` row, each with exactly COUNT values of `grid_vi`.

## Detector and loop

These rows come from `punkel_agc` driven by a sine of amplitude A on XOUT at frequency F. They do
not depend on the range.

| key | meaning |
|---|---|
| `det J FREQ A FILT IBP` | settled filter node FILT (V) and IBP (A) at XOUT amplitude A (V) and frequency FREQ. J numbers the frequency. The rows of one J have ascending A, the first at A = 0, and FILT must not fall as A rises |
| `attack J TAU` | time constant (s) of FILT after a step up in A at that frequency |
| `release J RATE` | fall rate (V/s, positive) of FILT after a step down in A (the bleed) at that frequency |

The model interpolates FILT linearly in A and IBP linearly in FILT, and blends the two table
frequencies nearest the oscillation in log frequency. Outside the tables it holds the end rows.
The J numbers need not follow frequency (the block runs write 32 MHz first, then 4 MHz).

## Errors

An unknown key, a missing key or grid row, a key given twice, a short or long line, NaN or any
word that is not a number stops the model with `$fatal`. The message names the file and the key,
and for a grid row its K and M, for example

```
punkel: build/model_params/tt.par: key iout_h 1 3: 60 values, 61 expected
```

The synthetic files in `tests/cases/` (written by `tests/cases/model_linear.py`) include one
broken file for each of these cases, and `tests/model.test` checks that each is refused.
