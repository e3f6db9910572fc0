* punkel noise: amplifier input-referred noise at 32 MHz, range H (an estimate from .noise)
.include split.inc
.include iref.inc

* bench defaults; signoff sets vdd per corner
.param vdd=1.2

* one macro with its supply, reference, pads, C0 and CLK load; XIN, FB and XOUT come out
.subckt noise_setup XIN FB XOUT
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
.ends noise_setup

* amplifier: C0 and the feedback resistor end on XIN, which the test source holds at AC
* ground; Chold blocks DC so the feedback resistor still biases XIN
Xamp XIN XIN XOUT noise_setup
Vin insrc 0 dc 0 ac 1
Chold XIN insrc 1

* series case on its own copy: the test source between XIN and the feedback path, in series
* with the crystal's branch
Xser XINS FBS XOUTS noise_setup
Vser XINS FBS dc 0 ac 1

.control
ac lin 1 32meg 32meg
let amp_gain = abs(v(XOUT)/v(XIN))
echo "amp_gain_32m = $&amp_gain"
set amp_gain = $&amp_gain

noise v(XOUT) Vin lin 1 32meg 32meg
let vn = onoise_spectrum/$amp_gain*1e9
echo "vn_32m = $&vn"

noise v(XOUTS) Vser lin 1 32meg 32meg
let vn_source = inoise_spectrum*1e9
echo "vn_source_32m = $&vn_source"
echo "note: vn_32m is referred to XIN through the amplifier's gain with XIN at AC ground, vn_source_32m to a source in series with the crystal; both are estimates from .noise, since ngspice devices are silent in transient"
.endc
.end
