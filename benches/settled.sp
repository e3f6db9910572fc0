* punkel settled: envelope growth against the motional preset, to find the regulated swing
* Outside CI. Run by benches/settled.sh CORNER CASE, which gives the corner's models and sets
* the control variable case (1 to 7: 32, 16, 8, 4 and 20 MHz, then 16 and 4 MHz with 1 pF of
* shunt capacitance) and the list vxs of presets to try. The regulated differential pin swing is
* where the growth changes sign. The loop's filter node starts at its no-swing value and its fast
* attack brings it to the swing's own value within the first microsecond, so its value at the end
* of the run is the one the benches preset.
.include ../cells/punkel.spice
.include iref.inc
.include xtal.inc

* bench defaults; the runner sets vdd per corner
.param vdd=1.2
.param xrange=1 xlm=4.1224m xcm=6f xrm=40 xvx=0.5 xc0=3p

Vsupply supply 0 {vdd}
Rsupply supply VDD 0.5
Xref VDD VDD 0 IREF iref_source
Ven endrv 0 {vdd}
Ren endrv EN 1k
Vrange rangedrv 0 {xrange*vdd}
Rrange rangedrv RANGE 1k

Xdut VDD 0 XIN XOUT IREF EN RANGE CLK punkel

* the osc bench's crystal, pads and clock load
Xxtal XIN XOUT crystal lm={xlm} cm={xcm} rm={xrm} c0={xc0} vx={xvx}
Cpadin XIN 0 1p
Cpadout XOUT 0 1p
Xclkbuf clkbuf CLK VDD 0 sg13g2_buf_2
Cwclk CLK 0 20f
Cbufload clkbuf 0 5f

.option method=trap noinit trtol=1
.save v(XIN) v(XOUT) v(xxtal.m2) v(xxtal.m3) v(xdut.xagc.filt)

.control
if $?case = 0
  echo "settled: set the control variable case (1 to 7)"
  quit 2
end
if $?vxs = 0
  echo "settled: set the control variable vxs, a list of presets in V"
  quit 2
end
set fx = 0
if $case = 1
  set fx = 32e6
  alterparam xlm = 4.1224e-3
  alterparam xcm = 6e-15
  alterparam xrm = 40
  alterparam xrange = 1
end
if $case = 2
  set fx = 16e6
  alterparam xlm = 12.368e-3
  alterparam xcm = 8e-15
  alterparam xrm = 40
  alterparam xrange = 1
end
if $case = 5
  set fx = 20e6
  alterparam xlm = 7.916e-3
  alterparam xcm = 8e-15
  alterparam xrm = 40
  alterparam xrange = 1
end
if $case = 3
  set fx = 8e6
  alterparam xlm = 32.98e-3
  alterparam xcm = 12e-15
  alterparam xrm = 150
  alterparam xrange = 0
end
if $case = 4
  set fx = 4e6
  alterparam xlm = 131.9e-3
  alterparam xcm = 12e-15
  alterparam xrm = 150
  alterparam xrange = 0
end
if $case = 6
  set fx = 16e6
  alterparam xlm = 12.368e-3
  alterparam xcm = 8e-15
  alterparam xrm = 40
  alterparam xrange = 1
  alterparam xc0 = 1p
end
if $case = 7
  set fx = 4e6
  alterparam xlm = 131.9e-3
  alterparam xcm = 12e-15
  alterparam xrm = 150
  alterparam xrange = 0
  alterparam xc0 = 1p
end
if $fx = 0
  echo "settled: unknown case $case (1 to 7)"
  quit 2
end

* growth between two windows of two cycles at 5 and 7 us, as the loop bench reads it, at the
* benches' step, so that the settled amplitude is where the loop bench's growth changes sign
let period = 1/$fx
let tstep = period/128
let ta = 5e-6
let tb = 7e-6
let tend = tb + 2*period
foreach vx $vxs
  alterparam xvx = $vx
  reset
  tran $&tstep $&tend 0 $&tstep
  let tlast = time[length(time) - 1]
  if tlast < tend*0.999
    echo "settled: case $case vx $vx stopped at $&tlast s"
    quit 1
  end
  let vcm = v(xxtal.m2) - v(xxtal.m3)
  let wa = ta + 2*period
  let wb = tb + 2*period
  meas tran amp_a max vcm from=$&ta to=$&wa
  meas tran amp_b max vcm from=$&tb to=$&wb
  meas tran xin_pp pp v(XIN) from=$&tb to=$&wb
  meas tran xout_pp pp v(XOUT) from=$&tb to=$&wb
  meas tran xout_max max v(XOUT) from=$&tb to=$&wb
  meas tran xin_min min v(XIN) from=$&tb to=$&wb
  meas tran filt_end avg v(xdut.xagc.filt) from=$&tb to=$&wb
  let rate = ln(amp_b/amp_a)/(tb - ta)/1000
  let vpins = xin_pp/2 + xout_pp/2
  echo "case = $case vx = $vx growth = $&rate pins_end = $&vpins filt_end = $&filt_end xout_max = $&xout_max xin_min = $&xin_min"
end
quit 0
.endc
.end
