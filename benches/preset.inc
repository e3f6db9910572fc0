* settled differential pin amplitude (V) of each bench crystal at each corner
* Where the osc bench's envelope growth changes sign, from benches/settled.sp on the schematic;
* the runs are in doc/settled_amplitude.md. Benches preset a fraction of the corner's own value.
.param preset_fraction=0.9

* range H: 32, 20 and 16 MHz, 40 ohm
.param vs_h32_tt=0.66 vs_h32_ss_cold=0.74 vs_h32_ss_hot=0.67 vs_h32_ff_cold=0.66 vs_h32_ff_hot=0.56
.param vs_h20_tt=1.14 vs_h20_ss_cold=1.29 vs_h20_ss_hot=1.11 vs_h20_ff_cold=1.15 vs_h20_ff_hot=0.91
.param vs_h16_tt=1.40 vs_h16_ss_cold=1.49 vs_h16_ss_hot=1.27 vs_h16_ff_cold=1.41 vs_h16_ff_hot=1.09

* range L: 8 and 4 MHz, 150 ohm
.param vs_l8_tt=0.67 vs_l8_ss_cold=0.72 vs_l8_ss_hot=0.66 vs_l8_ff_cold=0.67 vs_l8_ff_hot=0.52
.param vs_l4_tt=1.39 vs_l4_ss_cold=1.47 vs_l4_ss_hot=1.25 vs_l4_ff_cold=1.38 vs_l4_ff_hot=1.02
