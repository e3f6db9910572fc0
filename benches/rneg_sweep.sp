* punkel rneg_sweep: negative resistance at the crystal port against frequency, each range
.include ../cells/punkel.spice
.include iref.inc

* bench defaults; signoff sets vdd per corner
.param vdd=1.2
.param xrange=1

Vsupply supply 0 {vdd}
Rsupply supply VDD 0.5
Xref VDD VDD 0 IREF iref_source
Ven endrv 0 {vdd}
Ren endrv EN 1k
Vrange rangedrv 0 {xrange*vdd}
Rrange rangedrv RANGE 1k

Xdut VDD 0 XIN XOUT IREF EN RANGE CLK punkel

* crystal port as in the negr bench
C0 XIN XOUT 3p
Cpadin XIN 0 1p
Cpadout XOUT 0 1p
Itest XOUT XIN dc 0 ac 1
Xclkbuf clkbuf CLK VDD 0 sg13g2_buf_2
Cwclk CLK 0 20f
Cbufload clkbuf 0 5f

* slicer latch held balanced, its worst loading in the negr bench
.nodeset v(xdut.xslicer.da)={vdd - 0.45} v(xdut.xslicer.db)={vdd - 0.45}

.save v(XIN) v(XOUT)

.control
set wr_singlescale
set wr_vecnames
* range H from 1 to 60 MHz in 0.5 MHz steps, range L from 1 to 20 MHz in 0.25 MHz steps;
* floor is three times the range's worst ESR
foreach case 1 2
  if $case = 1
    alterparam xrange = 1
    set name = h
    set points = 119
    set stop = 60e6
    set floor = 120
  else
    alterparam xrange = 0
    set name = l
    set points = 77
    set stop = 20e6
    set floor = 450
  end
  reset
  ac lin $points 1e6 $stop
  let rneg = -real(v(XIN) - v(XOUT))
  wrdata rneg_{$name}.dat rneg

  * In range L the peak lies within 0.25 MHz of the sweep's start, so peak_hz_l can read the start itself.
  meas ac rneg_peak_$name max rneg
  meas ac peak_hz_$name max_at rneg

  * highest swept frequency at which -R still reaches the floor
  let reach = vecmax((rneg ge $floor)*real(frequency))
  echo "reach_hz_$name = $&reach"
end
.endc
.end
