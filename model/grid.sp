* punkel model block run: transconductor currents over a grid of pin voltages and IBP

* signoff's header and the cells come first (model.sh)

.param xrange=1 ibp=10u

* model.sh runs the deck once a range, part = 1 (H) or 0 (L)
.csparam part={part}

* the bias block's own supply, the transconductor's on a meter
Vsupply VDD 0 {vdd}
Vgm VDD VDDGM 0
Xref VDD VDD 0 IREF iref_source
Ven EN 0 {vdd}
Vrange RANGE 0 {xrange*vdd}

* The bias block's sink feeds straight from VDD, and IBP is forced, so the meter sees the legs and
* the diode side only.
Xbias VDD 0 IREF EN IBS VCN VCP VBN XOUT punkel_bias
Rsink VDD IBS 1k
Xgm VDDGM 0 XIN XOUT IBP VCN VCP EN RANGE punkel_gm
Iibp IBP 0 dc {ibp}
Vxin XIN 0 dc 0.45
Vxout XOUT 0 dc 0.45

* feedback resistor on its own, 0.1 V across it about the pins' rest
Xrfb RFA RFB 0 punkel_rfb
Vrfa RFA 0 0.5
Vrfb RFB 0 0.4

.control
* XIN 0.1 V beyond each rail in 20 mV (inner), XOUT 0.12 V beyond in 40 mV, six IBP values; the
* pins swing past the rails for a moment when EN rises on a ringing crystal
* i(Vxout) is the current that the circuit pushes into XOUT
op
let vlow = -0.1
let vhigh = v(VDD) + 0.1
let olow = -0.12
let ohigh = v(VDD) + 0.12
set vlow = $&vlow
set vhigh = $&vhigh
set olow = $&olow
set ohigh = $&ohigh
if part = 1
  let rfb = 0.1/i(Vrfb)
  echo "rfb $&rfb"
end
foreach rg 1 0
  if part = $rg
    alterparam xrange = $rg
    set k = 0
    foreach ib 0 2.5e-6 5e-6 7.5e-6 10e-6 11e-6
      alterparam ibp = $ib
      reset
      dc Vxin $vlow $vhigh 0.02 Vxout $olow $ohigh 0.04
      wrdata grid_{$rg}_{$k}.dat i(Vxout) i(Vgm) v(XOUT)
      echo "plane $rg $k $ib"
      let k1 = $k + 1
      set k = $&k1
    end
  end
end
.endc
.end
