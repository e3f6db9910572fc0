* punkel negr: small-signal negative resistance at the crystal port
.include ../cells/punkel.spice
.include iref.inc

* bench defaults; signoff sets vdd per corner
.param vdd=1.2
.param xrange=1 drop_a=0.45 drop_b=0.45 ilatch=0
* devices=1 adds each core device's vds - vdss, which needs the schematic (signoff sim --schematic)
.param devices=0
Vdevices devflag 0 {devices}
Rdevices devflag 0 1k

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
* The latch is bistable and the operating point finds its balanced state from any .nodeset, so
* the latched case also pulls 50 nA out of one pair gate, which offsets it by about 75 mV
* through its bias resistor.
.nodeset v(xdut.xslicer.da)={vdd - drop_a} v(xdut.xslicer.db)={vdd - drop_b}
Ilatch xdut.xslicer.gout 0 dc {ilatch}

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
      alterparam ilatch = 50n
    else
      alterparam drop_a = 0.45
      alterparam drop_b = 0.45
      alterparam ilatch = 0
    end
    reset
    op
    let split = v(xdut.xslicer.da) - v(xdut.xslicer.db)
    set split = $&split
    * headroom of leg 1 and the diode side at rest, range H, from node voltages
    if $case = 1
      if $latched = 0
        let vds_xn1 = v(xdut.xgm.sn1)
        let vds_xnc1 = v(XOUT) - v(xdut.xgm.sn1)
        let vds_xpc1 = v(xdut.xgm.sp1) - v(XOUT)
        let vds_xp1 = v(VDD) - v(xdut.xgm.sp1)
        let vds_xpd = v(VDD) - v(xdut.xgm.pd)
        let vds_xpcd = v(xdut.xgm.pd) - v(xdut.ibp)
        print v(XOUT) vds_xn1 vds_xnc1 vds_xpc1 vds_xp1 vds_xpd vds_xpcd
        if v(devflag) > 0.5
          foreach dev xn1.nsg13_lv_nmos xnc1.nsg13_lv_nmos xpc1.nsg13_lv_pmos xp1.nsg13_lv_pmos xpd.nsg13_lv_pmos xpcd.nsg13_lv_pmos
            let margin = (abs(@n.xdut.xgm.{$dev}[vds]) - abs(@n.xdut.xgm.{$dev}[vdss]))*1000
            echo "margin_mv $dev $&margin"
          end
        end
      end
    end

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
