* punkel pull: 20 MHz VDD ripple on the crystal port of a running oscillator, and the pulling of a 20 MHz crystal
.include ../cells/punkel.spice
.include iref.inc
.include xtal.inc
.include preset.inc

* bench defaults; signoff sets vdd per corner
.param vdd=1.2
.param xvx=0.5 xrm=40 amplitude=1 xvs20=1 xfilt=0.4

* the corner's name, for its presets
.include corner.inc

* the ripple bench's 20 MHz square, switched on at 1 us; zero amplitude in the clean run
.param riplow='min(max(vdd - 0.05, 1.08), 1.22) - vdd' riphigh='riplow + 0.1'
.param steplow='amplitude*riplow' stephigh='amplitude*riphigh'
Vsupply supply0 0 dc {vdd} ac 1
Vripple supply supply0 pwl(0 0 1u 0 1.001u {stephigh} 1.025u {stephigh} 1.026u {steplow}
+ 1.05u {steplow} 1.051u {stephigh}) r=1.001u
Rsupply supply VDD 0.5
Xref VDD VDD 0 IREF iref_source
Ven endrv 0 {vdd}
Ren endrv EN 1k
Vrange rangedrv 0 {vdd}
Rrange rangedrv RANGE 1k

Xdut VDD 0 XIN XOUT IREF EN RANGE CLK punkel

* the 16 MHz bench crystal keeps the core at its oscillating swing
Xxtal XIN XOUT crystal lm=12.368m cm=8f rm={xrm} c0=3p vx={xvx}
Cpadin XIN 0 1p
Cpadout XOUT 0 1p
Xclkbuf clkbuf CLK VDD 0 sg13g2_buf_2
Cwclk CLK 0 20f
Cbufload clkbuf 0 5f

* the loop's filter node starts at its regulated value, as the crystal starts near its swing
.ic v(xdut.xagc.filt)={xfilt}
Vfiltset filtset 0 {xfilt}
Rfiltset filtset 0 1k

* the 20 MHz crystal's swing at the corner, carried into .control
Vswing20 swing20 0 {xvs20}
Rswing20 swing20 0 1k

.option method=trap noinit
.save v(vsense) v(tsense) v(XIN) v(XOUT) v(swing20) v(xxtal.m2) v(xxtal.m3) v(xdut.xagc.filt) v(filtset)

.control
alterparam xvs20 = vs_h20_{$corner}
alterparam xvx = 'preset_fraction*vs_h16_{$corner}'
alterparam xfilt = 'vf_h16_{$corner}'

* at rest: the motional arm open, VDD to port at 20 MHz
alterparam xrm = 1e12
alterparam amplitude = 0
reset
op
let swing20_v = v(swing20)
echo "swing20_v = $&swing20_v"
ac lin 1 20e6 20e6
let h_rest = abs(v(XIN) - v(XOUT))
let port_rest_db = 20*log10(h_rest)
let v20_rest_uv = h_rest*(4/pi)*0.05*1e6
echo "port_rest_db = $&port_rest_db"
echo "v20_rest_uv = $&v20_rest_uv"

* oscillating: clean and rippled runs from one preset on one fixed step, for benches/phasor.tcl
set wr_singlescale
set wr_vecnames
alterparam xrm = 40
foreach rippled 0 1
  alterparam amplitude = $rippled
  reset
  tran 0.25n 3.5u 0 0.25n
  let vcm = v(xxtal.m2) - v(xxtal.m3)
  meas tran amp_a max vcm from=0.5u to=0.625u
  meas tran amp_b max vcm from=3.375u to=3.5u
  meas tran filt_end avg v(xdut.xagc.filt) from=2.5u to=3.5u
  let growth = ln(amp_b/amp_a)/2.875e-6/1000
  let filt_drift_mv = (filt_end - v(filtset)[0])*1000
  print growth filt_drift_mv
  linearize v(XIN) v(XOUT)
  let port = v(XIN) - v(XOUT)
  if $rippled = 1
    wrdata pull_ripple.dat port
  else
    wrdata pull_clean.dat port
  end
end
.endc
.end
