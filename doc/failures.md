# Design failures

Each failure met while building punkel, with its cause and its fix. Runs named here are
schematic runs at the corner given.

## The preset stopped ngspice on the 16 MHz crystal

The bench crystal's preset source first stepped from its value to zero in 1 ps. On the 16 MHz
crystal at tt (484 V across Cm) ngspice stopped with "timestep too small" on the source's
branch right after t = 0. The step is now 10 ps, which is 0.2 % of a 32 MHz period and loses
no measurable preset (`preset_err_pct` stays under 1 %).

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
