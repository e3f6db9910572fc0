Design review
=============

The plan was reviewed before any circuit work by reading and hand calculation, with no
simulation. Each finding below names the case that breaks the design, how serious it is, what
the design does about it and where that is shown. A second reading of the plan added C1 and C2.
A reading of the first circuit and of the change that brought the amplitude regulation forward
added D1 to D11 and P1 to P7.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R1
     - A preset by ``.ic`` on the motional node without ``uic`` drags XIN to hundreds of
       volts through Lm and Rm in the operating point, so every transient starts wrong.
     - serious
     - The bench crystal circulates the preset motional current through Lm alone with a
       current source in the operating point, which ramps to zero over a 256th of the period.
       The arm starts at its peak current with Cm empty and the pins start at their mean. A
       first version charged Cm instead, which put a whole amplitude of offset on each pin (see
       the design failures).
     - osc prints ``xin_t0_err_mv``, ``xout_t0_err_mv`` (pins at t = 0 against ``.op``),
       ``preset_err_pct`` (largest Cm voltage over the first ten cycles against the preset's)
       and the drift of the pin averages over the last 2 µs (``xin_drift_mv``,
       ``xout_drift_mv``). The 120 % preset run is not done yet.
   * - R2
     - A preset above 95 % of a corner's settled amplitude grows under 0.1/ms, and at some
       corner the envelope decays.
     - serious
     - Each crystal is preset at 90 % of its own settled amplitude at each corner, given as a
       differential pin amplitude in ``benches/preset.inc``. The settled amplitudes are where
       the osc bench's own growth figure changes sign.
     - rows function and ripple_growth at every corner. The settled amplitudes and their runs
       are in ``doc/settled_amplitude.md``.
   * - R3
     - A DC-coupled slicer pair has its tail below VSS once the pin averages fall 150 to
       230 mV at ss_cold, and decides late and differently for each edge.
     - serious
     - The slicer takes XIN and XOUT through 0.3 pF cap_cmim onto its own common mode from a
       replica, so the pin averages no longer set its tail voltage.
     - osc prints the pin cycle averages against ``.op`` (``xin_shift_mv``,
       ``xout_shift_mv``) and the slicer tail's lowest voltage over the last three cycles
       (``tail_vds_min_mv``), which is stricter than near the crossings alone.
   * - R4
     - At the ss and ff corners the inverter threshold moves the whole 50 mV of ripple, and a
       slow slicer node turns that into 50 to 180 ps.
     - serious
     - The slicer drives its output stage in current mode from a small pair, and the ripple
       budget is split per path (core 10 ps, slicer 20 ps, inverter 10 ps).
     - ripple prints ``shift_ps`` at every corner, and osc prints the slew of DEC where it
       meets the buffer's VDD-referenced threshold (``dec_slew_rise_v_per_ns``,
       ``dec_slew_fall_v_per_ns``). DEC's capacitance (5 to 8 fF) is in the slicer notes,
       from small-signal runs, and is not printed by a bench.
   * - R5
     - With the slicer balanced in the operating point, its pair's Miller conductance cuts -R
       to 115 to 127 ohm in H at ss_hot, and which DC state ngspice finds decides the figure.
     - serious
     - AC coupling scales the pair's loading by (Cc/(Cc + Cin))^2, and -R is budgeted with it.
       The latch is bistable (its cross-coupled devices are twice the diodes), and the
       operating point settles in the balanced state from any ``.nodeset``, so the latched
       case also pulls 50 nA out of one pair gate.
     - negr at every corner in both ranges, balanced and latched; it prints both -R values,
       the latch split each operating point found (``balanced_split_v`` about 0 V,
       ``latched_split_v`` 0.48 to 0.63 V at tt) and their difference
       (``balanced_latched_pct``, 0.05 % at tt).
   * - R6
     - Duty only at each range's top frequency misses the hard clipping at 4 and 16 MHz,
       where the margin is 17 to 19 times the ESR.
     - serious
     - osc runs all four crystals and prints duty for each. ripple runs both H crystals.
     - rows duty and duty_mismatch, row ripple.
   * - R7
     - With EN low a blocking IREF pin fed by an ideal source flies to about 100 V, and a pin
       shorted to VSS leaves 10 µA flowing.
     - serious
     - The bench reference is a cascoded PMOS source of kit devices on VDD (over 40 Mohm), and
       IREF opens through a switch when EN is low.
     - start holds EN low for 20 µs and prints ``iref_above_vdd_mv``, ``idd_off_na`` and
       ``settle_us``.
   * - R8
     - The rippled run restarts step control at each ripple corner and the clean run does not,
       which gives up to 320 ps of false shift over a long window.
     - serious
     - The clean run keeps the ripple source at zero amplitude, so both runs share every
       breakpoint. Both use a 0.25 ns maximum step, held to 50 ps or less from 5.95 µs on by a
       zero-amplitude tick, and the ripple starts at 6 µs. CI runs one ripple delay a crystal.
       A null pair, two clean runs whose ripple sources start 3.125 ns apart so that their
       breakpoints differ, was run once outside CI.
     - The null pair at ss_cold with the present cells and presets gave 0.020 ps (32 MHz) and
       0.044 ps (16 MHz), against 2 ps allowed. ``edges.tcl`` prints ``null_ps_*`` whenever a
       run folder holds two delays. Halving both steps moved the tt figure by 0.02 ps on an
       earlier version of the cells (see the design failures).
   * - R9
     - A 32 µs ripple window at a 20 ps step is 16 to 53 minutes a corner.
     - serious
     - Short windows (0.55 µs of edges), one ripple delay a crystal, and ``minutes`` set
       above each bench's measured time.
     - ``.ci/run`` in a clean clone took 30 minutes with eight jobs on 2026-12-25, and a
       whole ``signoff run`` with six jobs 29 minutes. With the regulation loop, its mismatch
       row and the drawn core the ``.ci/run`` of commit 961e12e took 31.5 minutes and 235
       CPU-minutes on 8 cores, over the aims; the osc bench (26 runs) and the loop bench (21 runs,
       16 of them samples) took 80 and 94 of the run minutes, and the ripple bench about 6.5
       minutes a corner. With osc's range H windows shorter (its pins and FILT preset), the
       mismatch row on the 16 MHz crystal and the own loop rows first, the ``.ci/run`` of commit
       868ffb4 took 29.0 minutes and 223 CPU-minutes (osc 74.3, loop 75.6, ripple 35.0, start
       24.0 run-minutes), inside the 30 minutes and still over 200 CPU-minutes.
   * - R10
     - -R was budgeted at nominal MIM, not at the wcs corner.
     - minor
     - gm budget of 1.8 mS (H) and 0.45 mS (L) at ss_hot.
     - negr at ss_hot (schematic; the extracted core is not drawn yet).
   * - R11
     - Rfb at ff_hot is 0.63 of nominal, which costs phase margin in L with C0 = 0.5 pF.
     - minor
     - Rfb is 1.00 Mohm at tt and 0.62 Mohm at ff_hot (twelve rhigh segments).
     - stab at ff_hot in L, negr at ff_hot.
   * - R12
     - With C0 removed the self-bias loop rings for tens of µs after each VDD step.
     - minor
     - ibias keeps C0 = 3 pF and holds each VDD level for 40 µs.
     - ibias prints ``change_pct`` at 20 and 40 µs into each level and their difference.
   * - C1
     - Ripple and duty are judged at 60 % of the smallest settled amplitude, where the stack
       stays nearly saturated, so the clipping of normal operation is never seen.
     - serious
     - Every crystal is now preset at 90 % of its own settled amplitude at each corner. Finding
       those amplitudes showed that the old preset, which charged Cm, shifted the pin averages
       by a whole amplitude. The preset now circulates the current through Lm, and over the
       last 2 µs before duty is read the averages move by at most 10.6 mV (16 MHz, ff_hot).
       At this amplitude the ripple shift is at most 88.7 ps (16 MHz, ss_cold), inside the
       100 ps limit, and duty stays within 47.3 to 50.3 %. After the loop and slicer changes the
       osc bench also presets the pins and FILT where it ends (``benches/pins.inc``); the
       ``.ci/run`` of commit 868ffb4: drift at most 4.2 mV (4 MHz, ss_cold), ripple at most
       62.5 ps, duty 49.4 to 49.9 %.
     - rows ripple, duty and duty_mismatch at the new presets, and own row pin_settling (at
       most 20 mV of drift).
   * - C2
     - A 20 MHz crystal in range H is pulled by the 20 MHz ripple. The effect builds over
       hundreds of µs and no short ripple window shows it.
     - serious
     - The pull bench finds the VDD to crystal-port transfer at 20 MHz (.ac, motional arm
       open) and turns it into the edge swing of a 20 MHz crystal (8 fF, 7.9 mH) at its own
       settled amplitude, 20 and 100 ppm from the ripple. The first cut let 69 µA per volt of
       VDD into XOUT through the legs' PMOS gate line. Each leg's source gate now has its own
       RC filter to VDD behind its range switch, and the PMOS cascodes are at minimum length.
     - own row ripple_pulling (edge swing at 20 ppm, at most 100 ps) at every corner.
   * - D1
     - ripple_pulling was an ``.ac`` at rest. At the unregulated swing XOUT clipped at both
       rails and the port carried −29.7 dB of the ripple's 20 MHz fundamental at ss_cold
       (−37.2 dB at tt), about 670 ps of pulling on a 20 MHz crystal.
     - serious
     - punkel_agc keeps the PMOS pair saturated. The pull bench now runs the 16 MHz crystal at
       90 % of its regulated swing, clean and rippled, and ``benches/phasor.tcl`` takes the
       20 MHz component of the port voltage over whole periods of both tones. The ``.ac``
       figure at rest is printed beside it. The regulated core still missed (158.2 ps at
       ff_cold): about 40 fF of cascode gate overlap and drain junction couple VDD onto XOUT.
       A canceller in punkel_bias (41 fF from VDD into a quiet 2 µA NMOS diode, mirrored 1:1
       onto XOUT) takes that current back out.
     - own row ripple_pulling (transient) with ``edge_20ppm_rest_ps`` beside it;
       ``tests/phasor.test``. ``signoff sim`` of the pull bench with the canceller (punkel_gm
       extracted, the slicer and loop as they stood then): 8.0 ps (tt) to 77.2 ps (ss_cold),
       against 100.2 to 155.0 ps without it; the README gives the whole run. At the ss and ff corners the bench's 20 MHz sum
       still picked up the pins' drift after the 50 mV mean step and a 16 MHz difference (110.3
       ps at ss_cold in the CI run of 961e12e). ``phasor.tcl`` now fits the 20 MHz tone beside
       a quadratic drift, a 16 MHz tone of quadratic amplitude and the 4 and 36 MHz products,
       and prints the plain sum beside the fitted figure; on that run's waveforms the fit reads
       17.3 to 32.6 ps (``doc/core_design.md``).
   * - D2
     - The ripple row was read at one ripple phase, 50 ns after the ripple's 50 mV mean step,
       while the gate filters still settled.
     - serious
     - The ripple starts 1.1 µs before the edge window (now 0.6 µs, window 1.7 to 2.1 µs).
       ``make ripple-phase CORNER=...`` runs four ripple delays a crystal at a quarter of the
       edge spacing outside CI; CI runs the worst slot found at ss_cold (slot 3 at 32 MHz,
       slot 0 at 16 MHz). Read after the step, the regulated core missed at the ss and ff
       corners, because the step moved XOUT's phase and the pins' averages for microseconds.
       The slicer now compares XIN with a fifth of XOUT through a 1.5 MHz high-pass, and its
       DEC stage is twice as strong (``doc/failures.md``).
     - The sweep at ss_cold on the present design (punkel_gm extracted): 43.3 to 50.4 ps
       (32 MHz) and 35.0 to 63.9 ps (16 MHz); two clean runs of different slots differ by 5.2
       ps (32 MHz) and 1.7 ps (16 MHz), the numerical null. The README gives the whole run's figures.
   * - D3
     - At ss_hot XOUT rested at 0.287 V and the input device had 0.129 V against a vdss of
       0.150 V.
     - serious
     - Legs at 50 µA, input devices 6/0.25 µm (Vgs 0.47 V at ss_hot), NMOS cascodes 60/0.5 µm,
       VCN replica at the new density. Over the cycle only the PMOS pair must stay saturated
       (P1).
     - negr prints each core device's vds from node voltages, and with ``devices=1`` on the
       schematic its vds − vdss; ``benches/headroom.sp`` gives the margins over a cycle. Table
       in ``doc/core_design.md``: at rest at least 46 mV (ss_hot) and 130 mV (ss_cold).
   * - D4
     - The IREF pin sat two Vgs up (0.74 V at ss_cold), leaving the bench source 0.34 V and
       4.3 MΩ.
     - serious
     - The pin feeds the reference self-cascode directly; the mirror's cascode gate GC comes
       from its own half-unit diode branch through a PMOS mirror.
     - ibias prints ``iref_pin_v`` and ``iref_rout_mohm``: 0.22 to 0.41 V and 51 to 89 MΩ over
       the corners (schematic, before the regulation loop).
   * - D5
     - The noise source sat between FB and XIN, so the gates saw about 0.19 of it and the
       figure read about five times high.
     - serious
     - The test source holds XIN at AC ground, and the output noise is referred through the
       amplifier's gain from XIN to XOUT. The series-source figure is printed beside it.
     - stretch row noise at every corner: 3.41 to 5.51 nV/√Hz on commit f20625c, met.
   * - D6
     - Duty was judged at C0 = 3 pF only, where −R is lowest.
     - serious
     - The regulation, and the osc bench's small_c0 case: the 16 and 4 MHz crystals with
       C0 = 1 pF.
     - own row duty_small_c0 at every corner. The ``.ci/run`` of commit 961e12e: 49.7 to 50.1 %;
       that of 868ffb4: 49.7 to 50.1 %.
   * - D7
     - No bench lowered EN while the crystal rang.
     - minor
     - A restart case in the start bench: EN low from 1 to 4 µs on the ringing 32 MHz crystal.
     - start prints ``restart_clk_max_pct`` (CLK while EN is low), ``restart_growth`` and
       ``restart_overshoot_pct``. The ``.ci/run`` of commit 961e12e: CLK stays below 0.001 %
       of VDD while EN is low; after EN rises XOUT reaches 0.85 to 1.06 V before the loop takes
       it back, and the growth 8 µs later is −4.4 to 11.2 /ms. The restart's second growth
       window now sits 4 µs after the first and runs at ``trtol=1``, since it stopped on
       "timestep too small" at ff_cold on the project's runner; the ``.ci/run`` of commit
       868ffb4: CLK below 0.001 % of VDD, XOUT up to 0.85 to 1.06 V, growth −4.4 to 10.8 /ms.
       The millisecond record is the model's.
   * - D8
     - ``edges.tcl`` failed on an edge-count mismatch whenever an edge crossed a window end.
     - minor
     - Each clean edge pairs with the nearest edge of the same direction within half a period,
       and an eighth of a period is dropped at each end of the window. Repeated time points,
       which ngspice writes where breakpoints coincide, are skipped.
     - ``tests/edges.test`` with an edge on each end in both orders, a missing pulse, an
       inverted clock and a glitch.
   * - D9
     - The slicer's latch is bistable, so "one DC state" was wrong, and the idle current came
       from the balanced state.
     - minor
     - Notes corrected; ibias starts the latch set, and negr's latched case pulls 50 nA out of
       one pair gate so that the operating point really is latched.
     - negr prints ``latched_split_v`` (0.48 to 0.63 V at tt) beside the balanced figure.
   * - D10
     - The bias block's units give about 2.0 µA, and VCN is recharged by about 2 µA while
       0.6 pF of cascode gates couple it to swinging nodes.
     - minor
     - The unit currents are as built; the regulated swing leaves the cascode gates a smaller
       swing to couple.
     - osc prints ``vcn_mean``, ``vcn_pp_mv``, ``vcp_mean`` and ``vcp_pp_mv`` at every
       corner. The ``.ci/run`` of commit 961e12e: VCN 0.346 to 0.703 V with 45 to 167 mV peak
       to peak over both ranges; VCP 2.7 to 3.9 mV.
   * - D11
     - The 1 pF pad is an estimate with no ESD diodes, and the drive level is on no line.
     - minor
     - ``benches/padneg.sp`` puts the kit's analog pad cell (sg13g2_IOPadAnalog) on both pins
       in the negr setup, run once at tt outside CI. The drive level goes into the datasheet.
     - rneg_h 258.3 Ω and rneg_l 1032.5 Ω with the pad cell against 238.5 and 953.7 Ω with
       1 pF (schematic, tt). With the macro behind the pad's protection resistor, H loses its
       −R (−99 Ω), which the datasheet must state.
   * - P1
     - No set point keeps every core device saturated over the cycle at ss_cold and also gives
       the slicer 0.25 V a pin.
     - serious
     - Only the legs' PMOS source and cascode must stay saturated over the cycle; the NMOS
       pair may enter triode at XOUT's trough.
     - ``benches/headroom.sp`` at ss_cold and ss_hot on the 16 MHz crystal at its regulated
       swing, table in ``doc/core_design.md``.
   * - P2
     - At a third of the current the replica dividers starve and VCN collapses.
     - serious
     - punkel_agc steers the bias block's IBP sink only; replicas and slicer bias stay on the
       unregulated mirror.
     - osc prints VCN, VCP and the slicer tail at the regulated swing at every corner. The
       ``.ci/run`` of commit 961e12e: VCN and VCP as in D10; the slicer's tail keeps at least
       126 mV (range H).
   * - P3
     - A slow attack lets an overdriven crystal overshoot the set point by 65 to 80 %.
     - serious
     - The detector is a peak follower (attack within a cycle or two) with a 2 µs release.
     - A transistor start from half the set point at tt (32 MHz, 90 µs, outside CI): XOUT
       reaches 98 % of its set point at about 40 µs and approaches it from below with no
       overshoot. The millisecond record is the model's: own rows model_overshoot and
       model_settled on the four bench crystals from 1 mV of motional voltage at every corner.
       The release signoff run of commit a10231f: overshoot at most 0.056 % (ff_cold), the
       settled swing moving by at most 0.032 % over the last fifth of the run, start-up 429 to
       1650 µs. The
       model's testbench also drops EN for 50 µs while the 16 MHz crystal rings and checks the
       overshoot after EN rises again.
   * - P4
     - A plain weak-inversion rectifier settles at a swing proportional to absolute
       temperature.
     - serious
     - Matched source-follower peak detectors, one on XOUT and one at VB plus Vref, with Vref
       made by a copy of IREF through rppd; a PMOS pair amplifies their difference onto the
       steering pair.
     - ``doc/settled_amplitude.md``: regulated swing 0.458 to 0.697 V differential over the
       corners and the four bench crystals, ±21 % about its middle, set mostly by rppd's
       spread (bcs at ff, wcs at ss). At the crossings (``doc/crossings.md``) the swing goes
       below 80 % of the ss recordings with bcs passives and above 120 % of ff_hot's with wcs.
       Under mismatch the detector's reference current and followers dominate the offset
       (``doc/agc_design.md``, Matching); the grids bring it to σ 10.2 mV, and own row
       swing_mismatch read 103.6 to 107.7 % over 16 samples at tt (``signoff sim`` with the
       growth windows at 5 and 9 µs, punkel_gm extracted), and 102.7 to 107.8 % in the
       ``.ci/run`` of commit 961e12e (windows at 5 and 7 µs). The row now runs the 16 MHz
       crystal, range H's largest regulated swing: 104.1 to 110.7 % (``signoff sim``, 16
       samples at tt), and 103.3 to 110.6 % in the release signoff run of commit a10231f.
   * - P5
     - Every transient bench started the loop at full current.
     - serious
     - The filter node FILT is preset with ``.ic`` at its recorded regulated value in osc,
       ripple, pull and loop; each prints FILT's drift.
     - osc prints ``filt_t0_err_mv`` and ``filt_drift_mv``; own rows loop_from_below and
       loop_from_above show growth of opposite signs from 80 % and 120 % of the regulated
       swing at every corner. The ``.ci/run`` of commit 961e12e: FILT starts at its preset and
       drifts by −9.5 to +0.3 mV over the osc runs. The regulated swings and FILT values were
       found again on 2026-12-26 (``doc/settled_amplitude.md``), and osc now presets FILT at the
       value it ends with; other benches keep the recorded values.
   * - P6
     - The top crystal of each range settles barely above the set point, so the loop keeps
       most of the current there.
     - minor
     - Targets 200 µA (H) and 80 µA (L).
     - idd_h and idd_l at the regulated swing. The ``.ci/run`` of commit 868ffb4: idd_h 250 µA
       and idd_l 94.0 µA at tt; that of 961e12e: idd_h 249 µA and idd_l 95.2 µA at tt (the slicer's stronger second stage and the XOUT canceller
       added to the 220 and 86.8 µA before), with the legs at 50 µA each at rest. The osc
       bench reads 1 to 4 µs after its preset, before the loop has settled; the model, settled,
       gives 110 to 200 µA (32 MHz) and 72 to 86 µA (8 MHz) over the corners in the
       release signoff run of commit a10231f, low because its large-signal −R reads high
       (``doc/model.md``).
   * - P7
     - The model had no state for the pin averages and no stated initial swing.
     - minor
     - The model steps the pin averages through Rfb and the pin capacitances with a
       trapezoidal rule, and every start begins at 1 mV of motional voltage, the quantity the
       bench crystal carries on ``mref``.
     - The model bench prints ``pins_settle_NAME_us``, the pin averages within 5 mV after EN,
       as the start bench reads them. The release signoff run of commit a10231f: 10.2 to 28.8 µs
       (model) against 13.1 to 39.9 µs (start bench, punkel_gm extracted), slowest at ss_cold
       in both. Own row model_startup_h and model_startup_l at every corner.
