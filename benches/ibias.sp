* punkel ibias: quiescent core bias current against VDD, motional arm removed
.include split.inc
.include iref.inc

* bench defaults
.param vdd=1.2
.param xrange=1 vprobe=0.4

* 1.08 V held 40 us, ramped in 1 us, 1.32 V held 40 us; read at 20 and 40 us into each level
Vsupply supply 0 pwl(0 1.08 40u 1.08 41u 1.32 81u 1.32)
Rsupply supply VDD 0.5
* the core (bias and transconductor, with the reference it draws) and the slicer on own meters
Vidd VDD VDDDUT 0
Vislicer VDD VDDSLICER 0
Xref VDD VDDDUT 0 IREF iref_source
* static pins tied to the swept supply through 1 kohm
Ren VDD EN 1k
Rrangehigh VDD RANGE {xrange > 0.5 ? 1k : 1t}
Rrangelow RANGE 0 {xrange > 0.5 ? 1t : 1k}

Xdut VDDDUT VDDSLICER 0 XIN XIN XOUT IREF EN RANGE CLK punkel_split

* crystal with its motional arm removed: C0 stays, so the bias loop sees its real load
C0 XIN XOUT 3p
Cpadin XIN 0 1p
Cpadout XOUT 0 1p
Xclkbuf clkbuf CLK VDD 0 sg13g2_buf_2
Cwclk CLK 0 20f
Cbufload clkbuf 0 5f

* a second reference source held at the pin's voltage, for its output resistance
Xprobe VDD VDD 0 probe iref_source
Vprobe probe 0 dc {vprobe} ac 1

* The slicer's latch is bistable, and a symmetric operating point leaves it balanced with a
* crowbar current that no real part carries. It starts latched (DA high) instead.
.ic v(xdut.xslicer.da)=0.93 v(xdut.xslicer.db)=0.43

.option method=trap noinit
.save i(Vidd) i(Vislicer) v(XIN) v(IREF) i(Vprobe) v(xdut.xslicer.da) v(xdut.xslicer.db)

.control
* pin voltage at 1.08 V, range H, and the reference's output resistance there
op
let pin = v(IREF)
echo "iref_pin_v = $&pin"
set pin = $&pin
alterparam vprobe = $pin
reset
ac lin 1 10 10
let rout = -1/real(i(Vprobe))/1e6
echo "iref_rout_mohm = $&rout"

foreach range 1 0
  alterparam xrange = $range
  reset
  tran 10n 81u 0 10n
  meas tran low_short avg i(Vidd) from=19u to=20u
  meas tran low_long avg i(Vidd) from=39u to=40u
  meas tran high_short avg i(Vidd) from=60u to=61u
  meas tran high_long avg i(Vidd) from=80u to=81u
  let change_short = abs(high_short/low_short - 1)*100
  let change_long = abs(high_long/low_long - 1)*100
  echo "change_pct = $&change_short"
  echo "change_pct = $&change_long"
  let agree = abs(change_long - change_short)
  let idle_ua = low_long*1e6
  echo "change_agree_pct_$range = $&agree"
  echo "idle_ua_$range = $&idle_ua"

  * the slicer's own idle current, printed beside the row
  meas tran slicer_low avg i(Vislicer) from=39u to=40u
  meas tran slicer_high avg i(Vislicer) from=80u to=81u
  let slicer_ua = slicer_low*1e6
  let slicer_change_ua = (slicer_high - slicer_low)*1e6
  meas tran split_low avg v(xdut.xslicer.da) from=39u to=40u
  meas tran split_high avg v(xdut.xslicer.da) from=80u to=81u
  meas tran split_low_b avg v(xdut.xslicer.db) from=39u to=40u
  meas tran split_high_b avg v(xdut.xslicer.db) from=80u to=81u
  let split_mv = min(split_low - split_low_b, split_high - split_high_b)*1000
  echo "slicer_split_mv_$range = $&split_mv"
  echo "slicer_idle_ua_$range = $&slicer_ua"
  echo "slicer_change_ua_$range = $&slicer_change_ua"
end
.endc
.end
