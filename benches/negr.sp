* punkel negr: small-signal negative resistance at the crystal port
.include ../cells/punkel.spice
.include iref.inc

* bench defaults; signoff sets vdd per corner
.param vdd=1.2
.param xrange=1 drop_a=0.45 drop_b=0.45

Vsupply supply 0 {vdd}
Rsupply supply VDD 0.5
Xref VDD VDD 0 IREF iref_source
Ven endrv 0 {vdd}
Ren endrv EN 1k
Vrange rangedrv 0 {xrange*vdd}
Rrange rangedrv RANGE 1k

Xdut VDD 0 XIN XOUT IREF EN RANGE CLK punkel

* crystal port: shunt capacitance only, test current across it
C0 XIN XOUT 3p
Cpadin XIN 0 1p
Cpadout XOUT 0 1p
Itest XOUT XIN dc 0 ac 1
Xclkbuf clkbuf CLK VDD 0 sg13g2_buf_2
Cwclk CLK 0 20f
Cbufload clkbuf 0 5f

* the slicer's latch, held balanced (its worst loading) or latched
.nodeset v(xdut.xslicer.da)={vdd - drop_a} v(xdut.xslicer.db)={vdd - drop_b}

.control
* cases: range H at 32 MHz, range L at 8 MHz; the slicer balanced, then latched
foreach case 1 2
  if $case = 1
    alterparam xrange = 1
    set fx = 32e6
    set name = rneg_h
  else
    alterparam xrange = 0
    set fx = 8e6
    set name = rneg_l
  end
  foreach latched 0 1
    if $latched = 1
      alterparam drop_a = 0.2
      alterparam drop_b = 0.7
    else
      alterparam drop_a = 0.45
      alterparam drop_b = 0.45
    end
    reset
    op
    let split = v(xdut.xslicer.da) - v(xdut.xslicer.db)
    set split = $&split
    ac lin 1 $fx $fx
    let z = v(XIN) - v(XOUT)
    let rneg = -real(z)
    echo "$name = $&rneg"
    if $latched = 1
      echo "latched_split_v = $split"
      let spread = abs(rneg/$balanced - 1)*100
      echo "balanced_latched_pct = $&spread"
    else
      echo "balanced_split_v = $split"
      set balanced = $&rneg
    end
  end
end
.endc
.end
