* punkel ripple: range H clock edges under a 20 MHz square ripple on VDD
.include ../cells/punkel.spice
.include iref.inc
.include xtal.inc
.include preset.inc

* bench defaults; signoff sets vdd per corner
.param vdd=1.2
.param xlm=4.1224m xcm=6f xvx=0.5 amplitude=1 xcrystal=1 xfilt=0.4

* ripple phase
* The window's edges meet the ripple at phases 3.125 ns apart at 32 MHz and 6.25 ns at 16 MHz,
* so a quarter of that covers the rest. The sweep (benches/phase_sweep.sh) sets phase to 0 to 3.
* Otherwise each crystal runs at its worst slot of the sweep at ss_cold: 3 at 32 MHz, 0 at 16 MHz.
.param phase=-1 phase_f32=3 phase_f16=0
.param slot='phase >= 0 ? phase : (xcrystal > 1.5 ? phase_f16 : phase_f32)'
.param delay='slot*(xcrystal > 1.5 ? 1.5625n : 0.78125n)'

* the corner's name, for its presets
.include corner.inc

* 100 mV pp inside 1.08 to 1.32 V: centred at tt, up only at 1.08 V, down only at 1.32 V
.param riplow='min(max(vdd - 0.05, 1.08), 1.22) - vdd' riphigh='riplow + 0.1'
.param start='0.6u + delay' steplow='amplitude*riplow' stephigh='amplitude*riphigh'

* The clean run keeps this source at zero amplitude, so both runs share its breakpoints. The
* ripple starts at 0.6 us and edges are read from 1.7 to 2.1 us, after the slicer has settled
* from the ripple's 50 mV mean step at the ss and ff corners (within 0.5 us). The crystal and
* the loop start at their regulated state, so the pins need no longer lead-in.
Vsupply supply0 0 {vdd}
Vripple supply supply0 pwl(0 0 {start} 0 {start+1n} {stephigh} {start+25n} {stephigh} {start+26n} {steplow}
+ {start+50n} {steplow} {start+51n} {stephigh}) r={start+1n}
Rsupply supply VDD 0.5

Vslot slotsense 0 {slot}
Rslot slotsense 0 1k
Xref VDD VDD 0 IREF iref_source
Ven endrv 0 {vdd}
Ren endrv EN 1k
Vrange rangedrv 0 {vdd}
Rrange rangedrv RANGE 1k

Xdut VDD 0 XIN XOUT IREF EN RANGE CLK punkel

Xxtal XIN XOUT crystal lm={xlm} cm={xcm} rm=40 c0=3p vx={xvx}
Cpadin XIN 0 1p
Cpadout XOUT 0 1p
Xclkbuf clkbuf CLK VDD 0 sg13g2_buf_2
Cwclk CLK 0 20f
Cbufload clkbuf 0 5f

* the loop's filter node starts at its regulated value, as the crystal starts near its swing
.ic v(xdut.xagc.filt)={xfilt}

.option method=trap noinit
.save v(vsense) v(tsense) v(slotsense) v(CLK) v(VDD) v(xxtal.m2) v(xxtal.m3) v(xdut.xagc.filt)

.control
set wr_singlescale
set wr_vecnames
* crystals 32 and 16 MHz; clean and rippled runs
foreach crystal 1 2
  if $crystal = 1
    set name = f32
    alterparam xlm = 4.1224m
    alterparam xcm = 6f
    alterparam xvx = 'preset_fraction*vs_h32_{$corner}'
    alterparam xfilt = 'vf_h32_{$corner}'
  else
    set name = f16
    alterparam xlm = 12.368m
    alterparam xcm = 8f
    alterparam xvx = 'preset_fraction*vs_h16_{$corner}'
    alterparam xfilt = 'vf_h16_{$corner}'
  end
  alterparam xcrystal = $crystal
  foreach rippled 0 1
    alterparam amplitude = $rippled
    reset
    * One fixed 50 ps maximum step over the whole run. A zero-amplitude tick that held the step
    * only near the window cost more, because every 1 ps edge of it cut the step to a few ps.
    tran 50p 2.1u 0 50p
    let slot = v(slotsense)[0]
    set slot = $&slot
    let delay_ns = slot*(0.78125 + ($crystal - 1)*0.78125)
    echo "ripple_delay_ns_$name = $&delay_ns"
    if $rippled = 1
      wrdata ripple_{$name}_d{$slot}_ripple.dat v(CLK) v(VDD)
    else
      wrdata ripple_{$name}_d{$slot}_clean.dat v(CLK) v(VDD)
    end

    let vcm = v(xxtal.m2) - v(xxtal.m3)
    meas tran amp_a max vcm from=0.5u to=0.5625u
    meas tran amp_b max vcm from=2.0375u to=2.1u
    let rate = ln(amp_b/amp_a)/1.5375e-6/1000
    echo "growth = $&rate"
    meas tran filt_end avg v(xdut.xagc.filt) from=1.7u to=2.1u
    let filt_drift_mv = (filt_end - v(xdut.xagc.filt)[0])*1000
    print filt_drift_mv
  end
end
.endc
.end
