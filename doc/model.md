# Real-number model

`model/punkel.sv` is a real-number SystemVerilog model of the macro for the microcontroller's own
simulations. It has the macro's logic pins (EN, RANGE, CLK) and two real outputs, the
differential pin swing and the supply current. The crystal is given as parameters (series
resonance, Cm, ESR, C0, and the pad and board capacitance of each pin, 1 pF by default). Every
figure of the circuit comes from a parameter file that the model bench writes at one corner from
short block runs of the transistors, so the model follows the cells as they are.

## Equations

The model steps four states every 20 ns.

| state | equation |
|---|---|
| motional current amplitude Im | dIm/dt = Im (Rneg − ESR) / (2 Lm) |
| pin averages Vi, Vo | C1t dVi/dt + Cb d(Vi − Vo)/dt = (Vo − Vi)/Rfb, and C2t dVo/dt + Cb d(Vo − Vi)/dt = Iavg − (Vo − Vi)/Rfb |
| loop filter node FILT | attacks towards FILT(A) with the detector's time constant, and falls no faster than its bleed |

Rneg is −Re Z of the port, Z = (Y1 + Y2 + Gm) / (Y1 Y2 + Yf (Y1 + Y2 + Gm)), with the pin
admittances Y1, Y2 and the bridge Yf taken from an .ac of the whole macro at rest, plus the
crystal's C0 and the pads. Gm and Iavg come from a describing function: the model follows XIN
and XOUT in antiphase about their averages through a grid of the transconductor's DC current
over both pin voltages and IBP, and takes the fundamental and the mean of that current. The pin
amplitudes follow from Im through the same port. The loop's detector table gives FILT against
XOUT's amplitude and IBP against FILT, from the agc block driven by a sine on XOUT. The averages
settle through Rfb in about 12 µs with a lightly damped ring near 0.5 MHz, so they are stepped
with a trapezoidal rule, which adds no damping of its own. CLK runs at the load-pulled frequency
once the swing passes the slicer's threshold, and stays low while EN is low.

The start-up time is counted from 1 mV of motional voltage (the amplitude across Lm, the
quantity `benches/xtal.inc` carries on `mref`), since it depends on that start logarithmically.

## Parameters and the model bench

`benches/model.sh` runs four decks at the corner that signoff gives it, on signoff's own header
and cells (punkel_gm extracted, the other blocks as schematics), one ngspice thread a run. The grid
and the detector decks each run as two halves side by side (range H and L, 32 and 4 MHz), so six
ngspice runs share the bench's wall time.

| deck | what it gives |
|---|---|
| `model/ac.sp` | operating point and supply current of the whole macro at rest, the pins' impedance matrix at 32 MHz (H) and 8 MHz (L) with C0 = 3 pF and 1 pF pads, the transistors' −R from the same matrix, the current with EN low |
| `model/grid.sp` | the transconductor with its bias block, pins held by sources: current into XOUT and the legs' supply current on a 20 mV by 40 mV grid of XIN and XOUT at six IBP values; the feedback resistor at DC |
| `model/det.sp` | the loop (bias, agc, and the transconductor as IBP's load): FILT and IBP against XOUT's amplitude at 32 and 4 MHz, and the attack and release |
| `model/slicer.sp` | the slicer's threshold as the swing ramps up, and its supply current balanced, toggling and latched |

`model/params.py` writes the parameter file (format in `model/params.md`), and
`model/compare.py` compares the model's runs with the transistors. The bench then runs the
model's own testbench (`model/punkel_tb.sv`) and, beside it, the run harness
(`model/punkel_run.sv`) on the four bench crystals (32, 16, 8 and 4 MHz, C0 = 3 pF) for 2.5 ms (H) or 4 ms (L). It prints the
figures below and stops with an error when any run fails.

| figure | meaning |
|---|---|
| `rneg_err_pct` | the model's small-signal −R on the 32 MHz crystal against the transistors' from ac.sp (row model_agree) |
| `rneg_l_err_pct` | the same on the 8 MHz crystal in range L |
| `swing_err_pct` | worst deviation of the settled swing from the transistors' recorded swing at the corner (`benches/preset.inc`), over the four crystals |
| `overshoot_pct`, `settle_pct` | worst overshoot after EN, and worst movement over the last fifth of the run |
| `startup_NAME_us` | EN to 90 % of the settled swing from 1 mV of motional voltage |
| `idd_NAME_ua`, `drive_NAME_uw` | settled supply current and the crystal's drive level, ½ Im² ESR |
| `testbench_failed` | 1 when a check of the model's testbench failed at the corner's parameters, else 0 (row model_testbench); a testbench that stops for any other reason fails the bench |

`make model` runs the model's tests on synthetic parameter files (`tests/model.test`) and the
model bench at tt into `build/model`.

## Agreement and limits

At tt (`signoff sim signoff/punkel.toml model --corner tt`, 2026-12-26) the model's small-signal
−R is 233.8 Ω against the transistors' 234.5 Ω at 32 MHz, and 912.7 Ω against 913.1 Ω at 8 MHz.
That agreement is close by construction, since the pin admittances come from the same .ac. What
it tests is the DC grid's transconductance against the transistors' at 32 MHz, and the
formula.

The model's large-signal −R reads higher than the transistors' in the one comparison we ran. A
scratch run at tt drove a sinusoidal motional current of 0.84 mA through the port of the macro,
with IBP forced to 7.49 µA (the loop's value in a transistor osc run on the 32 MHz crystal) and
the pins free. Between 20 and 24 µs it read −R = 74.6 Ω at 0.56 V of swing, while the describing
function at the same pin averages gives 94 Ω. The pin averages were still falling then (XIN's
from 0.403 V at 12 to 16 µs to 0.372 V), so the figure is indicative. Driving the
transconductor alone with the same pin sines showed that its fundamental current falls by only
6 % from 1 to 32 MHz and gains a quadrature part of 15 %, and a grid twice as fine in XOUT moved
the settled state by under 0.1 %. Most of the difference therefore lies in the waveforms, which
the describing function takes as sines and which are not sinusoidal at XOUT's trough. The model's
loop settles where it needs less current: on the 32 MHz crystal at tt it holds IBP near 4 µA and
draws 179 µA. The transistor osc bench reads 250 µA with IBP near 7.5 µA, but it reads 1 to
4 µs after a preset at 90 % of the swing, before the loop has settled, and at that IBP the driven
run still shows −R well above the ESR. The swings agree within 15 % at every corner, because
the loop's gain is high: from 2.4 % (ss_hot) to 13.1 % (ff_hot, 8 MHz) in the `signoff sim`
runs of 2026-12-26.

While the pins' averages come back after EN rises on a crystal that is still ringing, the
describing function follows XOUT above VDD, where the grid ends and the current is extrapolated
along its last slope. The pin swing then jumps for about a microsecond. The motional amplitude,
which is what overdrives the crystal, does not, so the overshoot checks read it.

On the 16 MHz crystal, the one that range H overdrives most, the pin swing can dip for about a
microsecond on its way up. In the tt run of `make model` (40-point rule) it falls by 4.5 % at
459 µs, and in the ff_cold run of the `.ci/run` of 33104aa (24-point rule) by 7.9 % at 391 µs;
the other crystals and corners show no step over 0.01 %. As the loop lowers IBP there, the legs'
mean current falls, XOUT's average, a node with almost no conductance to hold it, drops by
about 20 mV within a microsecond, and XOUT's share of the swing falls with the transconductance.
XIN's amplitude, and with it the motional current, carries on rising without a step, and the
swing recovers within a few microseconds. Where and whether it happens moves with small numerical
changes, and no transistor run has been made at that point of the start-up to say whether the
circuit does the same.

