* punkel osc: whole oscillator on the four bench crystals, motional charge preset
.include ../cells/punkel.spice
.include iref.inc
.include xtal.inc
.include preset.inc
.include pins.inc

* bench defaults; signoff sets vdd per corner
.param vdd=1.2
* small_c0=1 runs the 16 and 4 MHz crystals with 1 pF of shunt capacitance instead of the four
* bench crystals, and prints their duty as duty_c1
.param small_c0=0
Vsmallc0 smallc0flag 0 {small_c0}
Rsmallc0 smallc0flag 0 1k
.param xrange=1 xlm=4.1224m xcm=6f xrm=40 xvx=0.5 xc0=3p xfilt=0.4 xpin_in=0.35 xpin_out=0.35
Vfiltset filtset 0 {xfilt}
Rfiltset filtset 0 1k
Vpinin pinin 0 {xpin_in}
Rpinin pinin 0 1k
Vpinout pinout 0 {xpin_out}
Rpinout pinout 0 1k

* the corner's name, for its presets
.include corner.inc

* supply with its meter, reference and static pins
Vsupply supply 0 {vdd}
Rsupply supply VDD 0.5
Vidd VDD VDDDUT 0
Xref VDD VDDDUT 0 IREF iref_source
Ven endrv 0 {vdd}
Ren endrv EN 1k
Vrange rangedrv 0 {xrange*vdd}
Rrange rangedrv RANGE 1k

Xdut VDDDUT 0 XIN XOUT IREF EN RANGE CLK punkel

* crystal, pads and board, clock load
Xxtal XIN XOUT crystal lm={xlm} cm={xcm} rm={xrm} c0={xc0} vx={xvx}
Cpadin XIN 0 1p
Cpadout XOUT 0 1p
Xclkbuf clkbuf CLK VDD 0 sg13g2_buf_2
Cwclk CLK 0 20f
Cbufload clkbuf 0 5f

* the loop's filter node starts at its regulated value, as the crystal starts near its swing, and
* the pins at their cycle averages with the crystal oscillating (benches/pins.inc), which they
* otherwise reach through the 1 Mohm feedback resistor over tens of us
.ic v(xdut.xagc.filt)={xfilt} v(XIN)={xpin_in} v(XOUT)={xpin_out}

.option method=trap noinit trtol=1
.save v(vsense) v(tsense) v(smallc0flag) v(XIN) v(XOUT) v(CLK) v(VDD) i(Vidd) v(xxtal.m2) v(xxtal.m3) v(xxtal.mref) v(xdut.xslicer.tail) v(xdut.xslicer.dec) v(xdut.vcn) v(xdut.vcp) v(xdut.xagc.filt) v(filtset) v(pinin) v(pinout)

.control
* cases 1 to 4: 32, 16, 8 and 4 MHz; crystal frequency, Lm, Cm, ESR, range, growth window start, end
* cases 5 and 6: the 16 and 4 MHz crystals with 1 pF of shunt capacitance, where -R is highest
* The crystal starts at 90 % of its swing (benches/preset.inc), FILT and the pin averages at the
* values the bench ends with there (benches/pins.inc), so range H reads from 1 us on. In range L FILT
* still jumps by about 20 mV in the first us and XOUT's average dips by up to 0.1 V at ss_cold,
* coming back over about 10 us, so range L keeps its windows at 3 and 9 us. pin_drift_mv shows
* how well the pins have settled.
op
if v(smallc0flag) > 0.5
  set cases = ( 5 6 )
else
  set cases = ( 1 2 3 4 )
end
foreach case $cases
  set c0 = 3e-12
  if $case = 1
    set fx = 32e6
    set xname = h32
    set lm = 4.1224e-3
    set cm = 6e-15
    set rm = 40
    set rg = 1
    set ta = 1e-6
    set tb = 4e-6
  end
  if $case = 2
    set fx = 16e6
    set xname = h16
    set lm = 12.368e-3
    set cm = 8e-15
    set rm = 40
    set rg = 1
    set ta = 1e-6
    set tb = 4e-6
  end
  if $case = 3
    set fx = 8e6
    set xname = l8
    set lm = 32.98e-3
    set cm = 12e-15
    set rm = 150
    set rg = 0
    set ta = 3e-6
    set tb = 9e-6
  end
  if $case = 5
    set fx = 16e6
    set xname = h16c1
    set lm = 12.368e-3
    set cm = 8e-15
    set rm = 40
    set rg = 1
    set ta = 1e-6
    set tb = 4e-6
    set c0 = 1e-12
  end
  if $case = 4
    set fx = 4e6
    set xname = l4
    set lm = 131.9e-3
    set cm = 12e-15
    set rm = 150
    set rg = 0
    set ta = 3e-6
    set tb = 9e-6
  end
  if $case = 6
    set fx = 4e6
    set xname = l4c1
    set lm = 131.9e-3
    set cm = 12e-15
    set rm = 150
    set rg = 0
    set ta = 3e-6
    set tb = 9e-6
    set c0 = 1e-12
  end

  alterparam xlm = $lm
  alterparam xcm = $cm
  alterparam xrm = $rm
  alterparam xrange = $rg
  alterparam xc0 = $c0
  alterparam xvx = 'preset_fraction*vs_{$xname}_{$corner}'
  alterparam xfilt = 'vpf_{$xname}_{$corner}'
  alterparam xpin_in = 'vpi_{$xname}_{$corner}'
  alterparam xpin_out = 'vpo_{$xname}_{$corner}'
  reset

  op
  set xin_op = $&v(XIN)
  set xout_op = $&v(XOUT)

  let tstep = 1/$fx/128
  let tend = $tb + 2/$fx
  tran $&tstep $&tend 0 $&tstep
  let period = 1/$fx

  * the presets hold: pins at t = 0 at their preset averages, motional amplitude as preset
  let vcm = v(xxtal.m2) - v(xxtal.m3)
  let xin_t0_err_mv = (v(XIN)[0] - v(pinin)[0])*1000
  let xout_t0_err_mv = (v(XOUT)[0] - v(pinout)[0])*1000
  let t10 = 10*period
  meas tran vcm_first max vcm from=0 to=$&t10
  let preset_err_pct = (vcm_first/v(xxtal.mref)[0] - 1)*100
  let filt_t0_err_mv = (v(xdut.xagc.filt)[0] - v(filtset)[0])*1000
  print xin_t0_err_mv xout_t0_err_mv preset_err_pct filt_t0_err_mv

  * envelope growth from two windows of two cycles each
  let wa = $ta + 2*period
  let wb = $tb + 2*period
  meas tran amp_a max vcm from=$ta to=$&wa
  meas tran amp_b max vcm from=$tb to=$&wb
  let rate = ln(amp_b/amp_a)/($tb - $ta)/1000
  if $case = 1
    echo "growth = $&rate"
  end
  if $case = 3
    echo "growth = $&rate"
  end
  if $case = 2
    echo "growth_16m = $&rate"
  end
  if $case = 4
    echo "growth_4m = $&rate"
  end
  if $case = 5
    echo "growth_16m_c1 = $&rate"
  end
  if $case = 6
    echo "growth_4m_c1 = $&rate"
  end

  * duty and supply current over three cycles at the end
  let clkmid = v(CLK) - v(VDD)/2
  let tlate = $tb - 4*period
  meas tran rise1 when clkmid=0 rise=1 td=$&tlate
  meas tran fall1 when clkmid=0 fall=1 td=$&rise1
  meas tran rise4 when clkmid=0 rise=4 td=$&tlate
  let duty = (fall1 - rise1)/((rise4 - rise1)/3)*100
  if $case > 4
    echo "duty_c1 = $&duty"
  else
    echo "duty = $&duty"
  end
  meas tran idd_avg avg i(Vidd) from=$&rise1 to=$&rise4
  let idd = idd_avg*1e6
  if $case = 1
    echo "idd_h = $&idd"
  end
  if $case = 3
    echo "idd_l = $&idd"
  end

  * pin cycle averages at the end, and the pin amplitude there
  meas tran xin_avg avg v(XIN) from=$&rise1 to=$&rise4
  meas tran xout_avg avg v(XOUT) from=$&rise1 to=$&rise4
  meas tran xin_pp pp v(XIN) from=$&rise1 to=$&rise4
  meas tran xout_pp pp v(XOUT) from=$&rise1 to=$&rise4
  let xin_shift_mv = (xin_avg - $xin_op)*1000
  let xout_shift_mv = (xout_avg - $xout_op)*1000
  let xin_from_preset_mv = (xin_avg - v(pinin)[0])*1000
  let xout_from_preset_mv = (xout_avg - v(pinout)[0])*1000
  print xin_shift_mv xout_shift_mv xin_from_preset_mv xout_from_preset_mv xin_pp xout_pp

  * drift of the pin averages over the last 2 us, to show they have settled where duty is read
  let tearly = $tb - 2e-6
  let tearly3 = tearly + 3*period
  meas tran xin_avg_early avg v(XIN) from=$&tearly to=$&tearly3
  meas tran xout_avg_early avg v(XOUT) from=$&tearly to=$&tearly3
  let xin_drift_mv = (xin_avg - xin_avg_early)*1000
  let xout_drift_mv = (xout_avg - xout_avg_early)*1000
  print xin_drift_mv xout_drift_mv

  * the loop's filter node at the end against its preset, and the swing XOUT keeps
  meas tran filt_end avg v(xdut.xagc.filt) from=$&rise1 to=$&rise4
  let filt_drift_mv = (filt_end - v(filtset)[0])*1000
  meas tran xout_max max v(XOUT) from=$&rise1 to=$&rise4
  meas tran xin_min min v(XIN) from=$&rise1 to=$&rise4
  print filt_drift_mv xout_max xin_min
  let pin_drift_mv = abs(xin_drift_mv)
  if abs(xout_drift_mv) > pin_drift_mv
    let pin_drift_mv = abs(xout_drift_mv)
  end
  echo "pin_drift_mv = $&pin_drift_mv"

  * slicer: lowest tail Vds, and the slew of DEC over 100 mV about the buffer's threshold
  meas tran tail_min min v(xdut.xslicer.tail) from=$&rise1 to=$&rise4
  let tail_vds_min_mv = tail_min*1000
  let decmid = v(xdut.xslicer.dec) - v(VDD)/2
  meas tran dec_rise_time trig decmid val=-0.05 rise=1 td=$&rise1 targ decmid val=0.05 rise=1 td=$&rise1
  meas tran dec_fall_time trig decmid val=0.05 fall=1 td=$&rise1 targ decmid val=-0.05 fall=1 td=$&rise1
  let dec_slew_rise_v_per_ns = 0.1/dec_rise_time*1e-9
  let dec_slew_fall_v_per_ns = 0.1/dec_fall_time*1e-9
  print tail_vds_min_mv dec_slew_rise_v_per_ns dec_slew_fall_v_per_ns

  * cascode gate lines while the crystal swings
  meas tran vcn_mean avg v(xdut.vcn) from=$&rise1 to=$&rise4
  meas tran vcn_pp pp v(xdut.vcn) from=$&rise1 to=$&rise4
  meas tran vcp_mean avg v(xdut.vcp) from=$&rise1 to=$&rise4
  meas tran vcp_pp pp v(xdut.vcp) from=$&rise1 to=$&rise4
  let vcn_pp_mv = vcn_pp*1000
  let vcp_pp_mv = vcp_pp*1000
  print vcn_mean vcn_pp_mv vcp_mean vcp_pp_mv
end
.endc
.end
