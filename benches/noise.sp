* punkel noise: amplifier input-referred noise at 32 MHz, range H (an estimate from .noise)
.include split.inc
.include iref.inc

* bench defaults; signoff sets vdd per corner
.param vdd=1.2

Vsupply supply 0 {vdd}
Rsupply supply VDD 0.5
Xref VDD VDD 0 IREF iref_source
Ven endrv 0 {vdd}
Ren endrv EN 1k
Vrange rangedrv 0 {vdd}
Rrange rangedrv RANGE 1k

Xdut VDD VDD 0 XIN FB XOUT IREF EN RANGE CLK punkel_split
C0 XOUT FB 3p
Cpadin XIN 0 1p
Cpadout XOUT 0 1p
Xclkbuf clkbuf CLK VDD 0 sg13g2_buf_2
Cwclk CLK 0 20f
Cbufload clkbuf 0 5f

* input source in series with the gate; the feedback path stays closed at DC
Vin XIN FB dc 0 ac 1

.control
noise v(XOUT) Vin lin 1 32meg 32meg
setplot noise1
let vn = inoise_spectrum*1e9
echo "vn_32m = $&vn"
echo "note: estimate from .noise; ngspice devices are silent in transient"
.endc
.end
