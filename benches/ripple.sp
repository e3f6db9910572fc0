* punkel ripple: range H clock edges under a 20 MHz square ripple on VDD
.include ../cells/punkel.spice
.include iref.inc
.include xtal.inc
.include preset.inc

* bench defaults; signoff sets vdd per corner
.param vdd=1.2
.param xlm=4.1224m xcm=6f xvx=0.5 amplitude=1 delay=0

* the corner's name, for its presets
.include corner.inc

* 100 mV pp inside 1.08 to 1.32 V: centred at tt, up only at 1.08 V, down only at 1.32 V
.param riplow='min(max(vdd - 0.05, 1.08), 1.22) - vdd' riphigh='riplow + 0.1'
.param start='6u + delay' steplow='amplitude*riplow' stephigh='amplitude*riphigh'

* The clean run keeps this source at zero amplitude, so both runs share its breakpoints. The
* ripple starts once the pin averages have mostly settled from the preset, at 6 us.
Vsupply supply0 0 {vdd}
Vripple supply supply0 pwl(0 0 {start} 0 {start+1n} {stephigh} {start+25n} {stephigh} {start+26n} {steplow}
+ {start+50n} {steplow} {start+51n} {stephigh}) r={start+1n}
Rsupply supply VDD 0.5

* a zero-amplitude tick whose breakpoints hold the step at 50 ps or less from the ripple on
Vtick tick 0 pulse(0 0 5.95u 1p 1p 48p 100p)
Rtick tick 0 1k
Xref VDD VDD 0 IREF iref_source
Ven endrv 0 {vdd}
Ren endrv EN 1k
Vrange rangedrv 0 {vdd}
Rrange rangedrv RANGE 1k

Xdut VDD 0 XIN XOUT IREF EN RANGE CLK punkel

Xxtal XIN XOUT crystal lm={xlm} cm={xcm} rm=40 c0=3p vx={xvx}
Cpadin XIN 0 1p
Cpadout XOUT 0 1p
Xclkbuf clkbuf CLK VDD 0 sg13g2_buf_2
Cwclk CLK 0 20f
Cbufload clkbuf 0 5f

.option method=trap noinit
.save v(vsense) v(tsense) v(CLK) v(VDD) v(xxtal.m2) v(xxtal.m3)

.control
set wr_singlescale
set wr_vecnames
* crystals 32 and 16 MHz; clean and rippled runs
foreach crystal 1 2
  if $crystal = 1
    set name = f32
    alterparam xlm = 4.1224m
    alterparam xcm = 6f
    alterparam xvx = 'preset_fraction*vs_h32_{$corner}'
  else
    set name = f16
    alterparam xlm = 12.368m
    alterparam xcm = 8f
    alterparam xvx = 'preset_fraction*vs_h16_{$corner}'
  end
  foreach delay 0
    alterparam delay = '$delay*3.125n'
    foreach rippled 0 1
      alterparam amplitude = $rippled
      reset
      tran 0.25n 6.6u 0 0.25n
      if $rippled = 1
        wrdata ripple_{$name}_d{$delay}_ripple.dat v(CLK) v(VDD)
      else
        wrdata ripple_{$name}_d{$delay}_clean.dat v(CLK) v(VDD)
      end

      let vcm = v(xxtal.m2) - v(xxtal.m3)
      meas tran amp_a max vcm from=2u to=2.0625u
      meas tran amp_b max vcm from=6.5375u to=6.6u
      let rate = ln(amp_b/amp_a)/4.5375e-6/1000
      echo "growth = $&rate"
    end
  end
end
.endc
.end
