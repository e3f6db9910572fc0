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
       whole ``signoff run`` with six jobs 29 minutes. The ripple bench at one corner takes 17
       to 25 minutes of it.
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
       100 ps limit, and duty stays within 47.3 to 50.3 %.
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
