* punkel padneg: negative resistance with the kit's analog pad cell on XIN and XOUT
.include ../cells/punkel.spice
.include iref.inc

* bench defaults; signoff sets vdd per corner
.param vdd=1.2
.param xrange=1 onres=0

* The pad cell ties its substrate terminals to the global node sub!. Its clamps and diodes go to
* an I/O ring of 3.3 V, and its metal plate is not in the kit's netlist.
.global sub!
Vsub sub! 0 0
Viovdd IOVDD 0 3.3

Vsupply supply 0 {vdd}
Rsupply supply VDD 0.5
Xref VDD VDD 0 IREF iref_source
Ven endrv 0 {vdd}
Ren endrv EN 1k
Vrange rangedrv 0 {xrange*vdd}
Rrange rangedrv RANGE 1k

Xdut VDD 0 XIN XOUT IREF EN RANGE CLK punkel

* analog pads: the macro on the bond node, or behind the pad's protection resistor
Xpadin 0 VDD 0 IOVDD PIN PINRES sg13g2_IOPadAnalog
Xpadout 0 VDD 0 IOVDD POUT POUTRES sg13g2_IOPadAnalog
Rinbond PIN XIN {onres > 0.5 ? 1t : 1m}
Rinres PINRES XIN {onres > 0.5 ? 1m : 1t}
Routbond POUT XOUT {onres > 0.5 ? 1t : 1m}
Routres POUTRES XOUT {onres > 0.5 ? 1m : 1t}

* crystal port on the bond nodes: shunt capacitance only, test current across it
C0 PIN POUT 3p
Itest POUT PIN dc 0 ac 1
Xclkbuf clkbuf CLK VDD 0 sg13g2_buf_2
Cwclk CLK 0 20f
Cbufload clkbuf 0 5f

* a third pad, alone at the pins' rest voltage, for its capacitance
Xpadprobe 0 VDD 0 IOVDD PROBE PROBERES sg13g2_IOPadAnalog
Vprobe PROBE 0 dc 0.45 ac 1

* the slicer's latch held balanced, its worst loading, as in negr
.nodeset v(xdut.xslicer.da)={vdd - 0.45} v(xdut.xslicer.db)={vdd - 0.45}

.control
* range H at 32 MHz, range L at 8 MHz; macro on the bond nodes, then behind the resistors
foreach placement 0 1
  alterparam onres = $placement
  foreach case 1 2
    if $case = 1
      alterparam xrange = 1
      set fx = 32e6
      set name = rneg_h
      set tag = h
    else
      alterparam xrange = 0
      set fx = 8e6
      set name = rneg_l
      set tag = l
    end
    reset
    ac lin 1 $fx $fx
    let z = v(PIN) - v(POUT)
    let rneg = -real(z)
    if $placement = 0
      echo "$name = $&rneg"
      let cpad = -imag(i(Vprobe))/(2*3.14159265*$fx)*1e12
      echo "pad_cap_pf_$tag = $&cpad"
    else
      echo "{$name}_behind_resistor = $&rneg"
    end
  end
end
.endc
.end
