* punkel pull: VDD to crystal-port transfer at 20 MHz, and the pulling of a 20 MHz crystal
.include ../cells/punkel.spice
.include iref.inc
.include preset.inc

* bench defaults; signoff sets vdd per corner
.param vdd=1.2

Vsupply supply 0 dc {vdd} ac 1
Rsupply supply VDD 0.5
Xref VDD VDD 0 IREF iref_source
Ven endrv 0 {vdd}
Ren endrv EN 1k
Vrange rangedrv 0 {vdd}
Rrange rangedrv RANGE 1k

Xdut VDD 0 XIN XOUT IREF EN RANGE CLK punkel

* crystal port with the motional arm open: what the arm sees is the Thevenin source
C0 XIN XOUT 3p
Cpadin XIN 0 1p
Cpadout XOUT 0 1p
Xclkbuf clkbuf CLK VDD 0 sg13g2_buf_2
Cwclk CLK 0 20f
Cbufload clkbuf 0 5f

* the 20 MHz crystal's settled amplitude at the corner, carried into .control
.param xvs=1
Vsettled settled 0 {xvs}
Rsettled settled 0 1k

* the corner's name, for its presets
.include corner.inc

.control
alterparam xvs = vs_h20_{$corner}
reset
op
set vxval = $&v(settled)
ac lin 1 20e6 20e6
let h = abs(v(XIN) - v(XOUT))
let port_db = 20*log10(h)

* the 20 MHz fundamental of a 100 mV pp square, on the crystal port
let vth_uv = h*(4/pi)*0.05*1e6
print port_db vth_uv

* A voltage V near the resonance moves the motional phase at K = V/(2 Lm Im) rad/s, with
* Im = w Cl vx, so K = w Cm V/(2 Cl vx). Beating at dw from the crystal, the phase swings by
* 2K/dw peak to peak, and the edges by that over w. The 20 MHz crystal has 8 fF, 7.9 mH and
* 40 ohm, and runs at its own settled amplitude.
let cm = 8e-15
let cl = 7.75e-12
let w = 2*pi*20e6
let k = w*cm*vth_uv*1e-6/(2*cl*$vxval)
let dw20 = w*20e-6
let dw100 = w*100e-6
let edge_20ppm_ps = 2*k/dw20/w*1e12
let edge_100ppm_ps = 2*k/dw100/w*1e12
print k edge_20ppm_ps edge_100ppm_ps
.endc
.end
