* punkel start: enable after 20 us low with the crystal at rest, and a restart while it rings
.include ../cells/punkel.spice
.include iref.inc
.include xtal.inc
.include preset.inc

* bench defaults; signoff sets vdd per corner
.param vdd=1.2
.param xrange=1 xlm=4.1224m xcm=6f xrm=40 xvx=0
.param enstart=0 tfall=1u trise=20u

* the corner's name, for the restart case's preset
.include corner.inc

Vsupply supply 0 {vdd}
Rsupply supply VDD 0.5
Vidd VDD VDDDUT 0
Xref VDD VDDDUT 0 IREF iref_source
Ven endrv 0 pwl(0 {enstart*vdd} {tfall} {enstart*vdd} {tfall+1n} 0 {trise} 0 {trise+1n} {vdd})
Ren endrv EN 1k
Vrange rangedrv 0 {xrange*vdd}
Rrange rangedrv RANGE 1k

Xdut VDDDUT 0 XIN XOUT IREF EN RANGE CLK punkel

Xxtal XIN XOUT crystal lm={xlm} cm={xcm} rm={xrm} c0=3p vx={xvx}
Cpadin XIN 0 1p
Cpadout XOUT 0 1p
Xclkbuf clkbuf CLK VDD 0 sg13g2_buf_2
Cwclk CLK 0 20f
Cbufload clkbuf 0 5f

.option method=trap noinit
.save v(vsense) v(tsense) v(XIN) v(XOUT) v(IREF) v(VDD) i(Vidd) v(CLK) v(xxtal.m2) v(xxtal.m3) v(xxtal.mref)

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

* restart: range H, 32 MHz crystal ringing from its preset; EN low from 1 to 4 us
* A 64th of the period is the step here, to keep the bench near its time budget.
alterparam xlm = 4.1224m
alterparam xcm = 6f
alterparam xrm = 40
alterparam xrange = 1
alterparam xvx = 'preset_fraction*vs_h32_{$corner}'
alterparam enstart = 1
alterparam tfall = 1u
alterparam trise = 4u
reset
* with the default trtol the restart stopped on "timestep too small" at ff_cold for some steps
option trtol=1
tran 0.5n 16.07u 0 0.5n
let vcm = v(xxtal.m2) - v(xxtal.m3)

* the preset holds, and the arm still rings when EN rises
meas tran vcm_first max vcm from=0 to=312.5n
let preset_err_pct = (vcm_first/v(xxtal.mref)[0] - 1)*100
meas tran vcm_at_rise max vcm from=3.9375u to=4u
let ringing_pct = vcm_at_rise/v(xxtal.mref)[0]*100
print preset_err_pct ringing_pct

* CLK while EN is low, after the fall has passed the slicer
meas tran clk_low_max max v(CLK) from=1.05u to=4u
meas tran vdd_low_min min v(VDD) from=1.05u to=4u
let clk_low_pct = clk_low_max/vdd_low_min*100
echo "restart_clk_max_pct = $&clk_low_pct"

* envelope growth after EN rises, from two windows of two cycles 4 us apart
* The first window opens 8 us after EN rises, because the bias and the pins take 3 to 6 us
* to come back.
meas tran amp_a max vcm from=12u to=12.0625u
meas tran amp_b max vcm from=16u to=16.0625u
let rate = ln(amp_b/amp_a)/4e-6/1000
echo "restart_growth = $&rate"

* overshoot of XOUT's peak after EN rises, against its swing at the end
meas tran xout_restart_max max v(XOUT) from=4u to=16.07u
meas tran xout_end_max max v(XOUT) from=15u to=16.07u
meas tran xout_end_pp pp v(XOUT) from=15u to=16.07u
let restart_overshoot_pct = (xout_restart_max - xout_end_max)/(xout_end_pp/2)*100
print xout_restart_max xout_end_max restart_overshoot_pct
.endc
.end
