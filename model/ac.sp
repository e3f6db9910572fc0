* punkel model block run: pin impedances, -R and currents of the whole macro at rest

* signoff's header, the cells and the top come first (model.sh)

.param xrange=1 xen=1 drop_a=0.45 drop_b=0.45

Vsupply supply 0 {vdd}
Rsupply supply VDD 0.5
Vidd VDD VDDDUT 0
Xref VDD VDDDUT 0 IREF iref_source
Ven endrv 0 {xen*vdd}
Ren endrv EN 1k
Vrange rangedrv 0 {xrange*vdd}
Rrange rangedrv RANGE 1k

Xdut VDDDUT 0 XIN XOUT IREF EN RANGE CLK punkel

* crystal port as negr: 3 pF shunt, 1 pF pad a pin, slicer balanced
C0 XIN XOUT 3p
Cpadin XIN 0 1p
Cpadout XOUT 0 1p
Iin 0 XIN dc 0 ac 1
Iout 0 XOUT dc 0 ac 0
Xclkbuf clkbuf CLK VDD 0 sg13g2_buf_2
Cwclk CLK 0 20f
Cbufload clkbuf 0 5f
.nodeset v(xdut.xslicer.da)={vdd - drop_a} v(xdut.xslicer.db)={vdd - drop_b}

.control
* open-circuit impedance matrix of the pins with the crystal's C0 and the pads, per range
foreach rg 1 0
  if $rg = 1
    set r = h
    set fx = 32e6
  else
    set r = l
    set fx = 8e6
  end
  alterparam xrange = $rg
  alterparam xen = 1
  reset
  op
  let vin = v(XIN)
  let vout = v(XOUT)
  let idd = i(Vidd)
  echo "rest $r $&vin $&vout $&idd"

  alter @Iin[acmag] = 1
  alter @Iout[acmag] = 0
  ac lin 1 $fx $fx
  let z11r = real(v(XIN))
  let z11i = imag(v(XIN))
  let z21r = real(v(XOUT))
  let z21i = imag(v(XOUT))
  echo "zin $r $fx $&z11r $&z11i $&z21r $&z21i"
  alter @Iin[acmag] = 0
  alter @Iout[acmag] = 1
  ac lin 1 $fx $fx
  let z12r = real(v(XIN))
  let z12i = imag(v(XIN))
  let z22r = real(v(XOUT))
  let z22i = imag(v(XOUT))
  echo "zout $r $fx $&z12r $&z12i $&z22r $&z22i"
end

alterparam xen = 0
reset
op
let idd = i(Vidd)
echo "off $&idd"
.endc
.end
