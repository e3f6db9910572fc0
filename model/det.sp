* punkel model block run: the loop's filter node and IBP against the swing on XOUT

* signoff's header and the cells come first (model.sh)

.param fx=32e6 ts=1.25u vin=0.45 vout=0.45

* model.sh runs the deck once a table, part = 0 (32 MHz) or 1 (4 MHz)
.csparam part={part}

* supplies, reference and static pins
Vsupply VDD 0 {vdd}
Xref VDD VDD 0 IREF iref_source
Ven EN 0 {vdd}
Vrange RANGE 0 {vdd}

* the loop between the bias block and the transconductor's diode side, IBP on a meter
Xbias VDD 0 IREF EN IBS VCN VCP VBN XOUT punkel_bias
Xagc VDD 0 XOUT EN VBN IBS IBPA punkel_agc
Vibp IBP IBPA 0
Xgm VDD 0 XIN XOUT IBP VCN VCP EN RANGE punkel_gm

* XIN held at rest, a sine on XOUT whose amplitude steps up through the set point, then down to
* 0.2 V and back up to 0.4 V for the release and attack times
Vxin XIN 0 dc {vin}
Bxout XOUT 0 V = {vout} + v(amp)*sin(6.283185307*{fx}*time)
Vamp amp 0 pwl(0 0 {1*ts} 0 {1*ts+20n} 0.1 {2*ts} 0.1 {2*ts+20n} 0.16 {3*ts} 0.16 {3*ts+20n} 0.2
+ {4*ts} 0.2 {4*ts+20n} 0.22 {5*ts} 0.22 {5*ts+20n} 0.24 {6*ts} 0.24 {6*ts+20n} 0.26 {7*ts} 0.26
+ {7*ts+20n} 0.27 {8*ts} 0.27 {8*ts+20n} 0.28 {9*ts} 0.28 {9*ts+20n} 0.29 {10*ts} 0.29
+ {10*ts+20n} 0.3 {11*ts} 0.3 {11*ts+20n} 0.32 {12*ts} 0.32 {12*ts+20n} 0.35 {13*ts} 0.35
+ {13*ts+20n} 0.4 {14*ts} 0.4 {14*ts+20n} 0.20 {16*ts} 0.20 {16*ts+20n} 0.40)

.option method=gear
.save v(amp) v(xagc.filt) i(Vibp)

.control
set amps = ( 0 0.1 0.16 0.2 0.22 0.24 0.26 0.27 0.28 0.29 0.3 0.32 0.35 0.4 )
set j = 0
foreach f 32e6 4e6
  if part = $j
    alterparam fx = $f
    reset
    let tstep = 1/($f*30)
    let tsv = 1.25e-6
    let tstop = 17*tsv
    tran $&tstep $&tstop 0 $&tstep
    * settled values over the last fifth of each step
    set k = 0
    foreach a $amps
      let t1 = ($k + 0.8)*tsv
      let t2 = ($k + 1)*tsv
      meas tran filt_k avg v(xagc.filt) from=$&t1 to=$&t2
      meas tran ibp_k avg i(Vibp) from=$&t1 to=$&t2
      echo "det $j $f $a $&filt_k $&ibp_k"
      let k1 = $k + 1
      set k = $&k1
    end
    * release: fall rate over the first half us after the drop to 0.2 V
    let tr1 = 14*tsv + 0.1e-6
    let tr2 = 14*tsv + 0.6e-6
    meas tran fr1 find v(xagc.filt) at=$&tr1
    meas tran fr2 find v(xagc.filt) at=$&tr2
    let rate = (fr1 - fr2)/0.5e-6
    echo "release $j $&rate"
    * attack: 63 % of the rise after the step back to 0.4 V
    let ta = 16*tsv
    let tb = 17*tsv
    meas tran fa0 find v(xagc.filt) at=$&ta
    let tb0 = tb - 0.5e-6
    meas tran fa1 avg v(xagc.filt) from=$&tb0 to=$&tb
    let f63 = fa0 + 0.632*(fa1 - fa0)
    meas tran t63 when v(xagc.filt)=$&f63 rise=1 td=$&ta
    let tau = t63 - ta
    echo "attack $j $&tau"
  end
  let j1 = $j + 1
  set j = $&j1
end
.endc
.end
