* punkel model block run: the slicer's threshold and its supply current at rest and toggling

* signoff's header, the cells and the standard cells come first (model.sh)

.param xrange=1 fx=32e6 tramp=1.25u vpin=0.45 drop_a=0.45 drop_b=0.45

* supplies, reference and static pins; the slicer on its own meter
Vsupply VDD 0 {vdd}
Vsl VDD VDDSL 0
Xref VDD VDD 0 IREF iref_source
Ven EN 0 {vdd}
Vrange RANGE 0 {xrange*vdd}
Xbias VDD 0 IREF EN IBS VCN VCP VBN XOUTB punkel_bias
Rsink VDD IBS 1k
Vxoutb XOUTB 0 {vpin}
Xslicer VDDSL 0 XIN XOUT VBN EN RANGE CLK punkel_slicer
Xclkbuf clkbuf CLK VDD 0 sg13g2_buf_2
Cwclk CLK 0 20f
Cbufload clkbuf 0 5f

* pins in antiphase, half the differential amplitude each: a ramp from 0 to 80 mV over tramp,
* then 0.55 V for 40 cycles, then nothing for 40 cycles (the slicer holds its last state)
Vamp amp 0 pwl(0 0 {tramp} 0.08 {tramp+1n} 0.55 {tramp+40/fx} 0.55 {tramp+40/fx+1n} 0)
Bxin XIN 0 V = {vpin} + 0.5*v(amp)*sin(6.283185307*{fx}*time)
Bxout XOUT 0 V = {vpin} - 0.5*v(amp)*sin(6.283185307*{fx}*time)
.nodeset v(xslicer.da)={vdd - drop_a} v(xslicer.db)={vdd - drop_b}

.option method=gear
.save v(amp) v(CLK) i(Vsl) v(VDD)

.control
* vectors made by let belong to the plot they were made in, so values that cross from the
* operating point to the transient are carried as variables
foreach rg 1 0
  if $rg = 1
    set r = h
    set f = 32e6
  else
    set r = l
    set f = 8e6
  end
  alterparam xrange = $rg
  alterparam fx = $f
  let tr = 40/$f
  alterparam tramp = $&tr
  reset
  op
  let ibal = i(Vsl)
  let vhalf = v(VDD)/2
  set ibal = $&ibal
  set vhalf = $&vhalf
  let tstep = 1/($f*50)
  let tend = 120/$f
  tran $&tstep $&tend 0 $&tstep
  meas tran tfirst when v(CLK)=$vhalf rise=1
  meas tran athr find v(amp) at=$&tfirst
  let tg1 = 60/$f
  let tg2 = 80/$f
  meas tran itog avg i(Vsl) from=$&tg1 to=$&tg2
  let tl1 = 100/$f
  let tl2 = 120/$f
  meas tran ilat avg i(Vsl) from=$&tl1 to=$&tl2
  meas tran clk_late pp v(CLK) from=$&tl1 to=$&tl2
  echo "slicer $r $f $&athr $ibal $&itog $&ilat $&clk_late"
end
.endc
.end
