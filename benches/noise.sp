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

* test source in series with the feedback resistor; the feedback path stays closed at DC
Vin XIN FB dc 0 ac 1

.control
* Only part of Vin reaches XIN, because C1 and the gates load it against C0 and Rfb. The output
* noise is therefore referred through the gain from XIN itself to XOUT, taken from an .ac of
* the same source.
ac lin 1 32meg 32meg
let gate_gain = abs(v(XOUT)/v(XIN))
let gate_share = abs(v(XIN))
echo "gate_gain_32m = $&gate_gain"
echo "gate_share_32m = $&gate_share"
set gate_gain = $&gate_gain

noise v(XOUT) Vin lin 1 32meg 32meg
setplot noise1
let vn = onoise_spectrum/$gate_gain*1e9
let vn_source = inoise_spectrum*1e9
echo "vn_32m = $&vn"
echo "vn_source_32m = $&vn_source"
echo "note: vn_32m is referred to the gate node XIN, vn_source_32m to the series source; both are estimates from .noise, since ngspice devices are silent in transient"
.endc
.end
