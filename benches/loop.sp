* punkel loop: the amplitude regulation converging from both sides of the regulated swing
.include ../cells/punkel.spice
.include iref.inc
.include xtal.inc
.include preset.inc

* bench defaults; signoff sets vdd per corner. cases: 1 runs the 32 MHz crystal, 2 the 8 MHz
* one, 3 both, 4 the 16 MHz one (range H's largest regulated swing, for the mismatch row)
.param vdd=1.2
.param cases=3
.param xrange=1 xlm=4.1224m xcm=6f xrm=40 xvx=0.5 xfilt=0.5
Vcases caseflag 0 {cases}
Rcases caseflag 0 1k
Vfiltset filtset 0 {xfilt}
Rfiltset filtset 0 1k

* the corner's name, for its presets
.include corner.inc

Vsupply supply 0 {vdd}
Rsupply supply VDD 0.5
Xref VDD VDD 0 IREF iref_source
Ven endrv 0 {vdd}
Ren endrv EN 1k
Vrange rangedrv 0 {xrange*vdd}
Rrange rangedrv RANGE 1k

Xdut VDD 0 XIN XOUT IREF EN RANGE CLK punkel

Xxtal XIN XOUT crystal lm={xlm} cm={xcm} rm={xrm} c0=3p vx={xvx}
Cpadin XIN 0 1p
Cpadout XOUT 0 1p
Xclkbuf clkbuf CLK VDD 0 sg13g2_buf_2
Cwclk CLK 0 20f
Cbufload clkbuf 0 5f

* the loop's filter node starts at its regulated value, as the crystal starts near its swing
.ic v(xdut.xagc.filt)={xfilt}

* The envelope's peaks are read on steps of at most a 128th of the period, which sets the growth
* figures' grain near 0.15/ms; the default truncation tolerance reads as close to a run at a
* 512th as trtol=1 did, at two thirds of its time (doc/failures.md, CI ran over its half hour).
.option method=trap noinit

.save v(vsense) v(tsense) v(caseflag) v(filtset) v(xxtal.m2) v(xxtal.m3) v(xdut.xagc.filt)

.control
op
set selected = $&v(caseflag)
if $selected < 1 or $selected > 4
  echo "loop: cases = $selected is none of 1 (32 MHz), 2 (8 MHz), 3 (both), 4 (16 MHz)"
  quit 1
end

* the 32 and 16 MHz crystals in range H, the 8 MHz one in range L; growth windows start at ta and tb
* The windows open after 5 us, because a sample whose filter balance lies off the nominal preset
* takes 5 to 10 us to settle its legs' current and pin averages, and earlier windows read that.
foreach case 1 2 4
  set run = 0
  if $case = 4
    if $selected = 4
      set run = 1
    end
    set xname = h16
    set fx = 16e6
    alterparam xlm = 12.368m
    alterparam xcm = 8f
    alterparam xrm = 40
    alterparam xrange = 1
    set ta = 5e-6
    set tb = 7e-6
  end
  if $case = 1
    if $selected = 1
      set run = 1
    end
    if $selected = 3
      set run = 1
    end
    set xname = h32
    set fx = 32e6
    alterparam xlm = 4.1224m
    alterparam xcm = 6f
    alterparam xrm = 40
    alterparam xrange = 1
    set ta = 5e-6
    set tb = 7e-6
  end
  if $case = 2
    if $selected = 2
      set run = 1
    end
    if $selected = 3
      set run = 1
    end
    set xname = l8
    set fx = 8e6
    alterparam xlm = 32.98m
    alterparam xcm = 12f
    alterparam xrm = 150
    alterparam xrange = 0
    set ta = 5e-6
    set tb = 7e-6
  end
  if $run = 1
    alterparam xfilt = 'vf_{$xname}_{$corner}'
    foreach fraction 0.8 1.2
      alterparam xvx = '$fraction*vs_{$xname}_{$corner}'
      reset
      let tstep = 1/$fx/128
      let tend = $tb + 2/$fx
      tran $&tstep $&tend 0 $&tstep
      let period = 1/$fx
      let vcm = v(xxtal.m2) - v(xxtal.m3)
      let wa = $ta + 2*period
      let wb = $tb + 2*period
      meas tran amp_a max vcm from=$ta to=$&wa
      meas tran amp_b max vcm from=$tb to=$&wb
      meas tran filt_a avg v(xdut.xagc.filt) from=$ta to=$&wa
      meas tran filt_b avg v(xdut.xagc.filt) from=$tb to=$&wb
      let rate = ln(amp_b/amp_a)/($tb - $ta)/1000
      let filt_start_mv = (v(xdut.xagc.filt)[0] - v(filtset)[0])*1000
      print filt_start_mv filt_a filt_b
      if $fraction = 0.8
        set rise = $&rate
        echo "rise_80 = $&rate"
      else
        let fall = -rate
        echo "fall_120 = $&fall"
        set fall = $&rate
      end
    end

    * regulated swing against the recorded one, where growth crosses zero between the presets
    * Outside the bracket a line through the two points says nothing, so the bracket's end is
    * printed as the bound it is.
    if $rise <= 0
      echo "loop: the envelope decays from 80 %, so the regulated swing is below 80 %"
      let swing_pct = 80
    else
      if $fall >= 0
        echo "loop: the envelope grows from 120 %, so the regulated swing is above 120 %"
        let swing_pct = 120
      else
        let swing_pct = (0.8 + 0.4*$rise/($rise - $fall))*100
      end
    end
    echo "swing_pct = $&swing_pct"
  end
end
.endc
.end
