* punkel start: enable after 20 us low, crystal at rest
.include ../cells/punkel.spice
.include iref.inc
.include xtal.inc

* bench defaults; signoff sets vdd per corner
.param vdd=1.2
.param xrange=1 xlm=4.1224m xcm=6f xrm=40

Vsupply supply 0 {vdd}
Rsupply supply VDD 0.5
Vidd VDD VDDDUT 0
Xref VDD VDDDUT 0 IREF iref_source
Ven endrv 0 pwl(0 0 20u 0 20.001u {vdd})
Ren endrv EN 1k
Vrange rangedrv 0 {xrange*vdd}
Rrange rangedrv RANGE 1k

Xdut VDDDUT 0 XIN XOUT IREF EN RANGE CLK punkel

Xxtal XIN XOUT crystal lm={xlm} cm={xcm} rm={xrm} c0=3p vx=0
Cpadin XIN 0 1p
Cpadout XOUT 0 1p
Xclkbuf clkbuf CLK VDD 0 sg13g2_buf_2
Cwclk CLK 0 20f
Cbufload clkbuf 0 5f

.option method=trap noinit
.save v(XIN) v(XOUT) v(IREF) v(VDD) i(Vidd) v(CLK)

.control
* range H on the 32 MHz crystal, range L on the 8 MHz one
foreach range 1 0
  if $range = 1
    alterparam xlm = 4.1224m
    alterparam xcm = 6f
    alterparam xrm = 40
    set period = 31.25n
  else
    alterparam xlm = 32.98m
    alterparam xcm = 12f
    alterparam xrm = 150
    set period = 125n
  end
  alterparam xrange = $range
  reset
  tran 5n 100u 0 5n

  * EN low: the pin stays at or below VDD, leakage only
  meas tran iref_low_max max v(IREF) from=1u to=20u
  meas tran vdd_low min v(VDD) from=1u to=20u
  let iref_above_vdd_mv = (iref_low_max - vdd_low)*1000
  meas tran idd_off avg i(Vidd) from=10u to=20u
  let idd_off_na = idd_off*1e9
  print iref_above_vdd_mv idd_off_na
  meas tran clk_off max v(CLK) from=1u to=20u

  * settling: cycle averages within 5 mV of their final values
  meas tran xin_final avg v(XIN) from=95u to=100u
  meas tran xout_final avg v(XOUT) from=95u to=100u
  let xin_dev = abs(v(XIN) - xin_final)
  let xout_dev = abs(v(XOUT) - xout_final)
  meas tran xin_settled when xin_dev=5m fall=last
  meas tran xout_settled when xout_dev=5m fall=last
  let settle = (max(xin_settled, xout_settled) - 20u)*1e6
  echo "settle_us = $&settle"
  meas tran xin_ripple pp v(XIN) from=95u to=100u
end
.endc
.end
