* punkel stab: phase margin of the self-bias loop, motional arm open
.include split.inc
.include iref.inc

* bench defaults; signoff sets vdd per corner
.param vdd=1.2
.param xrange=1 c0=3p av=1 ai=0

Vsupply supply 0 {vdd}
Rsupply supply VDD 0.5
Xref VDD VDD 0 IREF iref_source
Ven endrv 0 {vdd}
Ren endrv EN 1k
Vrange rangedrv 0 {xrange*vdd}
Rrange rangedrv RANGE 1k

Xdut VDD VDD 0 XIN FB XOUT IREF EN RANGE CLK punkel_split

* the crystal's shunt capacitance closes the loop with the feedback resistor
C0 XOUT FB {c0}
Cpadin XIN 0 1p
Cpadout XOUT 0 1p
Xclkbuf clkbuf CLK VDD 0 sg13g2_buf_2
Cwclk CLK 0 20f
Cbufload clkbuf 0 5f

* Middlebrook's double injection at the break, voltage then current
Vinj XIN FB dc 0 ac {av}
Iinj 0 XIN dc 0 ac {ai}

.control
foreach range 1 0
  foreach shunt 3p 0.5p
    alterparam xrange = $range
    alterparam c0 = $shunt
    alterparam av = 1
    alterparam ai = 0
    reset
    ac dec 40 1k 1g
    let tv = -v(FB)/v(XIN)
    set voltage_plot = $curplot
    alterparam av = 0
    alterparam ai = 1
    reset
    ac dec 40 1k 1g
    let ti = i(Vinj)/(1 - i(Vinj))
    let tv = {$voltage_plot}.tv
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loop_mag = mag(loop)
    let loop_phase = cph(loop)*180/pi
    meas ac f_unity when loop_mag=1 fall=1
    meas ac phase_unity find loop_phase at=f_unity
    let pm = 180 + phase_unity
    echo "pm_deg = $&pm"
    meas ac dc_gain find loop_mag at=1k
  end
end
.endc
.end
