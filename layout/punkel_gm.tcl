# punkel_gm drawn in Magic from the kit's device generators; run headless from the project root
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/punkel_gm.tcl

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out

drc off
cellname create punkel_gm
load punkel_gm
units microns

# drawing helpers; coordinates carry their unit, because the generators
# change Magic's units while they draw
proc setbox {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc rect {layer x1 y1 x2 y2} {
    setbox [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc hwire {layer x1 x2 y {w 0.3}} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

proc via {n x y} {
    rect via$n [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# vias from metal $from up to metal $to at one point, with pads of the
# minimum area on the metals in between
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {
        via $n $x $y
        if {$n > $from} {
            vwire metal$n $x [expr {$y - 0.26}] [expr {$y + 0.26}] 0.29
        }
    }
}

proc tag {name layer x y} {
    setbox [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
}

# The generators draw at the origin of the edit cell, so every device is drawn
# once into a cell of its own and placed by its origin
proc device {type params x y} {
    global devices
    set key "$type $params"
    if {![info exists devices($key)]} {
        set devices($key) ${type}_[array size devices]
        load $devices($key)
        sg13g2::${type}_draw $params
        load punkel_gm
    }
    getcell $devices($key) child 0 0 parent ${x}um ${y}um
}

# MOS at the centre (x, y) of its active area; the origin sits in the middle
# of the gate contacts' span, 0.095 um off when the contact is on one side only.
# Returns the x of each source/drain column and the y of the gate contact bar.
proc mos {type x y w l nf args} {
    set p [dict merge [sg13g2::${type}_defaults] [dict create w $w l $l nf $nf topc 1 botc 0 conn_gates 0 doports 0 viasrc 0 viadrn 0 viagate 0] $args]
    set top [dict get $p topc]
    set bot [dict get $p botc]
    set oy $y
    if {$top && !$bot} {set oy [expr {$y + 0.095}]}
    if {$bot && !$top} {set oy [expr {$y - 0.095}]}
    device $type $p $x $oy
    set pitch [expr {$l + 0.38}]
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend cols [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    set bar [expr {$top ? $y + $w / 2.0 + 0.22 : $y - $w / 2.0 - 0.22}]
    return [list $cols $bar]
}

# one-finger switch: its source/drain strips get metal1 stubs out to the sides,
# ending in via1 pads; returns the left pad x, the right pad x and the gate bar y
proc onefinger {type x y w l args} {
    lassign [mos $type $x $y $w $l 1 {*}$args] cols bar
    lassign $cols left right
    set h [expr {max(0.26, $w - 0.14)}]
    set lp [expr {$left - 0.55}]
    set rp [expr {$right + 0.55}]
    hwire metal1 $lp $left $y $h
    hwire metal1 $right $rp $y $h
    return [list $lp $rp $bar]
}

# gate contact bar taken out on metal1, away from the strips: by 0.5 um, or to a track
proc gatetap {x bar dir {end {}}} {
    if {$end eq ""} {set end [expr {$bar + $dir * 0.5}]}
    vwire metal1 $x $bar $end 0.3
    return $end
}

proc ptie {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
    rect psc [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
    hwire metal1 $x1 $x2 $y 1.0
}

proc ntie {x1 x2 y} {
    rect nsd $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
    rect nsc [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
    hwire metal1 $x1 $x2 $y 1.0
}

proc ntievert {x y1 y2} {
    rect nsd [expr {$x - 0.35}] $y1 [expr {$x + 0.35}] $y2
    rect nsc [expr {$x - 0.15}] [expr {$y1 + 0.1}] [expr {$x + 0.15}] [expr {$y2 - 0.1}]
    vwire metal1 $x $y1 $y2 0.5
}

# floorplan
set legs {1 2 3 4}
set colx {1 -24.0 2 -8.0 3 8.0 4 24.0}
set left -36.0
set right 62.0

# tie rows and rails (y)
set yT0 1.0
set yT1 17.0
set yNtapFoot 14.4
set yNtapUp 46.5
set yTop 150.0

# foot tracks on metal3
set trIBP 2.5
set trVCN 3.2
set trCN 3.9
set trGL 4.6
set trRANGE 7.2
set trRANGEB 7.9
set trEN 8.6
set trENB 9.3

# device rows (active centres)
set yFootN 6.3
set yFootP 11.7
set yXN 20.1
set yXNC 27.75
set yXOUT 32.1
set yXPC 39.215
set yXP 50.855
set yPullUp 56.3
set trUpEN 58.8
set trUpRANGE 59.5
set yCapBase 61.0
set capPitch 10.94

# vertical metal4 lines
set xVDD -34.0
set xENB -33.0
set xVSS -35.3
proc riserx {k} {expr {[dict get $::colx $k] + 4.3}}
proc resx {k} {expr {[dict get $::colx $k] + 7.6}}
set xEN -18.8
set xRANGE -17.8

# substrate ties and VSS
ptie $left 60.0 $yT0
ptie $left 34.0 $yT1
vwire metal1 $xVSS [expr {$yT0 - 0.5}] 33.0 0.6

# foot NWell with its ties
rect nwell -35.0 9.6 34.0 15.6
ntie -34.4 33.5 $yNtapFoot

# foot tracks: global ones span the cell, local ones their column
foreach y [list $trIBP $trVCN $trRANGE $trRANGEB $trEN] {
    hwire metal3 -34.0 $right $y
}
hwire metal3 $xENB -18.0 $trENB

# foot of leg 1: EN and RANGE inverters
set x1 [dict get $colx 1]
lassign [onefinger sg13_lv_nmos [expr {$x1 - 3.6}] $yFootN 0.5 0.13] lp rp bar
vwire metal2 $lp $yFootN $trENB
via 1 $lp $yFootN
via 2 $lp $trENB
vwire metal1 $rp $yFootN $yT0 0.26
gatetap [expr {$x1 - 3.6}] $bar 1 $trEN
stack [expr {$x1 - 3.6}] $trEN 1 3

lassign [onefinger sg13_lv_nmos [expr {$x1 - 1.2}] $yFootN 0.5 0.13] lp rp bar
vwire metal2 $lp $yFootN $trRANGEB
via 1 $lp $yFootN
via 2 $lp $trRANGEB
vwire metal1 $rp $yFootN $yT0 0.26
gatetap [expr {$x1 - 1.2}] $bar 1 $trRANGE
stack [expr {$x1 - 1.2}] $trRANGE 1 3

lassign [onefinger sg13_lv_pmos [expr {$x1 + 4.0}] $yFootP 1.0 0.13 topc 0 botc 1] lp rp bar
vwire metal2 $lp $yFootP $trENB
via 1 $lp $yFootP
via 2 $lp $trENB
vwire metal1 $rp $yFootP $yNtapFoot 0.26
gatetap [expr {$x1 + 4.0}] $bar -1 $trEN
stack [expr {$x1 + 4.0}] $trEN 1 3

lassign [onefinger sg13_lv_pmos [expr {$x1 + 6.5}] $yFootP 1.0 0.13 topc 0 botc 1] lp rp bar
vwire metal2 $lp $yFootP $trRANGEB
via 1 $lp $yFootP
via 2 $lp $trRANGEB
vwire metal1 $rp $yFootP $yNtapFoot 0.26
gatetap [expr {$x1 + 6.5}] $bar -1 $trRANGE
stack [expr {$x1 + 6.5}] $trRANGE 1 3

# foot of legs 2 to 4: range switches of the cascode gate and the gate line
foreach k {2 3 4} {
    set x [dict get $colx $k]
    hwire metal3 [expr {$x - 3.0}] [expr {$x + 5.0}] $trCN
    hwire metal3 [expr {$x + 2.0}] [expr {$x + 7.8}] $trGL

    # XTN: CN to VCN with RANGE
    lassign [onefinger sg13_lv_nmos [expr {$x - 3.6}] $yFootN 0.5 0.13] lp rp bar
    vwire metal2 $lp $yFootN $trVCN
    via 1 $lp $yFootN
    via 2 $lp $trVCN
    vwire metal2 $rp $yFootN $trCN
    via 1 $rp $yFootN
    via 2 $rp $trCN
    gatetap [expr {$x - 3.6}] $bar 1 $trRANGE
    stack [expr {$x - 3.6}] $trRANGE 1 3

    # XDN: CN to VSS with RANGEB
    lassign [onefinger sg13_lv_nmos [expr {$x - 1.2}] $yFootN 0.5 0.13] lp rp bar
    vwire metal2 $lp $yFootN $trCN
    via 1 $lp $yFootN
    via 2 $lp $trCN
    vwire metal1 $rp $yFootN $yT0 0.26
    gatetap [expr {$x - 1.2}] $bar 1 $trRANGEB
    stack [expr {$x - 1.2}] $trRANGEB 1 3

    # XSN: IBP to GL with RANGE
    lassign [onefinger sg13_lv_nmos [expr {$x + 1.5}] $yFootN 0.5 0.13] lp rp bar
    vwire metal2 $lp $yFootN $trIBP
    via 1 $lp $yFootN
    via 2 $lp $trIBP
    vwire metal2 $rp $yFootN $trGL
    via 1 $rp $yFootN
    via 2 $rp $trGL
    gatetap [expr {$x + 1.5}] $bar 1 $trRANGE
    stack [expr {$x + 1.5}] $trRANGE 1 3

    # XTP: CN to VCN with RANGEB
    lassign [onefinger sg13_lv_pmos [expr {$x + 4.0}] $yFootP 1.0 0.13 topc 0 botc 1] lp rp bar
    vwire metal2 $lp $yFootP $trVCN
    via 1 $lp $yFootP
    via 2 $lp $trVCN
    vwire metal2 $rp $yFootP $trCN
    via 1 $rp $yFootP
    via 2 $rp $trCN
    gatetap [expr {$x + 4.0}] $bar -1 $trRANGEB
    stack [expr {$x + 4.0}] $trRANGEB 1 3

    # XSP: IBP to GL with RANGEB
    lassign [onefinger sg13_lv_pmos [expr {$x + 6.5}] $yFootP 1.0 0.13 topc 0 botc 1] lp rp bar
    vwire metal2 $lp $yFootP $trIBP
    via 1 $lp $yFootP
    via 2 $lp $trIBP
    vwire metal2 $rp $yFootP $trGL
    via 1 $rp $yFootP
    via 2 $rp $trGL
    gatetap [expr {$x + 6.5}] $bar -1 $trRANGEB
    stack [expr {$x + 6.5}] $trRANGEB 1 3

    # CN rises to the cascode gate, GL to the top of the gate filter
    via 3 [riserx $k] $trCN
    via 3 [resx $k] $trGL
}

# leg 1 takes VCN straight, the IBP trunk runs beside it
via 3 [riserx 1] $trVCN
via 3 [resx 1] $trIBP
via 3 $xEN $trEN
via 3 $xRANGE $trRANGE
via 3 $xENB $trENB

# input devices and cascodes, one column a leg
hwire metal1 -32.0 [expr {[dict get $colx 4] + 0.63}] [expr {$yXN + 1.72}] 0.21
rect metal1 -32.3 [expr {$yXN + 1.45}] -31.3 [expr {$yXN + 2.0}]
foreach k $legs {
    set x [dict get $colx $k]

    # XN: drain SN in the middle, sources to the tie row below
    lassign [mos sg13_lv_nmos $x $yXN 3.0 0.25 2 conn_gates 1] cols bar
    foreach c [list [lindex $cols 0] [lindex $cols 2]] {
        vwire metal1 $c $yXN $yT1 0.26
    }
    via 1 $x [expr {$yXN + 1.1}]
    vwire metal2 $x [expr {$yXN + 1.1}] [expr {$yXNC - 3.15}]

    # XNC: sources SN on the even columns, drains XOUT on the odd ones, gate at the bottom
    lassign [mos sg13_lv_nmos $x $yXNC 7.5 0.5 8 topc 0 botc 1 conn_gates 1] cols bar
    set ySN [expr {$yXNC - 3.15}]
    hwire metal2 [lindex $cols 0] [lindex $cols 8] $ySN 0.4
    foreach i {0 2 4 6 8} {
        via 1 [lindex $cols $i] $ySN
    }
    foreach i {1 3 5 7} {
        vwire metal1 [lindex $cols $i] $yXNC [expr {$yXOUT + 0.2}] 0.3
    }
    hwire metal1 [expr {[lindex $cols 1] - 0.15}] [expr {[lindex $cols 7] + 0.15}] $yXOUT 0.4
    via 1 $x $yXOUT
    tag SN$k metal2 [expr {$x + 0.44}] $ySN
    hwire metal1 [lindex $cols 8] [riserx $k] $bar 0.21
    stack [riserx $k] $bar 1 4
    vwire metal4 [riserx $k] [expr {$k == 1 ? $trVCN : $trCN}] $bar
}

# XOUT across the legs and out to the left edge
hwire metal2 $left [expr {[dict get $colx 4] + 0.5}] $yXOUT 0.4

# pin pull-downs, left of leg 1
lassign [onefinger sg13_lv_nmos -33.0 $yXN 0.3 0.5] lp rp bar
hwire metal1 $xVSS $lp $yXN 0.26
vwire metal1 $rp $yXN [expr {$yXN + 1.72}] 0.26
set g [gatetap -33.0 $bar 1]
stack -33.0 $g 1 4
via 1 -31.6 [expr {$yXN + 1.72}]
hwire metal2 $left -31.6 [expr {$yXN + 1.72}] 0.3

lassign [onefinger sg13_lv_nmos -33.0 30.0 0.3 0.5 topc 0 botc 1] lp rp bar
hwire metal1 $xVSS $lp 30.0 0.26
vwire metal1 $rp 30.0 $yXOUT 0.26
via 1 $rp $yXOUT
set g [gatetap -33.0 $bar -1]
stack -33.0 $g 1 4
vwire metal4 $xENB $trENB [expr {30.0 - 0.2}]

# upper NWell: cascodes, mirror, filters; notches leave the rhigh on the substrate
rect nwell -35.0 34.0 56.0 [expr {$yTop + 1.2}]
foreach k $legs {
    rect nwell [expr {[resx $k] - 1.3}] [expr {$yCapBase - 2.0}] [expr {[resx $k] + 1.3}] [expr {$yCapBase + 34.5}]
    setbox [expr {[resx $k] - 1.3}] [expr {$yCapBase - 2.0}] [expr {[resx $k] + 1.3}] [expr {$yCapBase + 34.5}]
    erase nwell
}
ntie -34.4 31.5 $yNtapUp
ntie -34.4 55.5 $yTop

# PMOS cascodes: drain XOUT in the middle, sources SP outside, gates on the VCP line
set yVCP [expr {$yXPC + 7.43 / 2.0 + 0.22}]
hwire metal1 [expr {[dict get $colx 1] - 0.3}] $right $yVCP 0.21
foreach k $legs {
    set x [dict get $colx $k]
    lassign [mos sg13_lv_pmos $x $yXPC 7.43 0.13 2 conn_gates 1] cols bar
    vwire metal1 $x $yXPC $yXOUT 0.26
    set ySP [expr {$yXPC + 3.2}]
    hwire metal2 [lindex $cols 0] [lindex $cols 2] $ySP 0.3
    via 1 [lindex $cols 0] $ySP
    via 1 [lindex $cols 2] $ySP
    vwire metal2 $x $ySP [expr {$yXP - 2.4}]
}

# diode-side cascode: drain IBP, source PD
set yPCD [expr {$yVCP - 0.22 - 2.972 / 2.0}]
lassign [mos sg13_lv_pmos -0.255 $yPCD 2.972 0.13 1] cols bar
set ySP [expr {$yPCD + 1.0}]
via 1 0.0 $ySP
vwire metal2 0.0 $ySP [expr {$yXP - 2.4}]
tag PD metal2 0.0 [expr {$ySP + 1.0}]

# IBP pull-up beside it, drain to the cascode's drain
lassign [onefinger sg13_lv_pmos -2.2 41.0 1.0 0.13] lp rp bar
hwire metal1 $rp -0.51 41.0 0.3
set g [gatetap -2.2 $bar 1]
via 1 -2.2 $g
vwire metal2 -2.2 $g 45.5
via 2 -2.2 45.5
hwire metal3 $xEN -2.2 45.5
via 3 $xEN 45.5
vwire metal2 $lp 41.0 $yNtapUp
via 1 $lp 41.0
via 1 $lp $yNtapUp
stack -0.9 41.0 1 3
hwire metal3 [resx 1] -0.9 41.0
via 3 [resx 1] 41.0
vwire metal3 -0.9 41.0 [expr {$yXP + 2.855 + 0.22}]
stack -0.9 [expr {$yXP + 2.855 + 0.22}] 1 3

# mirror row: 44 unit fingers, dummy, leg 1, leg 2, diode side, leg 3, leg 4, dummy
set groups {VDD 1 PG1 10 PG2 10 IBP 2 PG3 10 PG4 10 VDD 1}
lassign [mos sg13_lv_pmos 0.0 $yXP 5.71 1.0 44] cols bar
set yBar [expr {$yXP + 2.855 + 0.22}]
set ySD [expr {$yXP - 2.4}]
for {set i 0} {$i <= 44} {incr i} {
    set c [lindex $cols $i]
    if {$i % 2 == 1 || $i == 0 || $i == 44} {
        vwire metal1 $c $yXP $yNtapUp 0.3
    } else {
        via 1 $c $ySD
    }
}
set first 0
foreach {net n} $groups {
    set last [expr {$first + $n}]
    set x1 [expr {[lindex $cols $first] + 0.25}]
    set x2 [expr {[lindex $cols $last] - 0.25}]
    if {$net eq "VDD"} {
        set c [lindex $cols [expr {$first == 0 ? 0 : 44}]]
        hwire metal1 [expr {min($x1, $c - 0.15)}] [expr {max($x2, $c + 0.15)}] $yBar 0.21
        vwire metal1 $c $yXP [expr {$yBar + 0.105}] 0.3
    } else {
        hwire metal1 $x1 $x2 $yBar 0.21
    }
    if {[string match PG* $net]} {
        hwire metal2 [lindex $cols [expr {$first + 1}]] [lindex $cols [expr {$last - 1}]] $ySD 0.3
        set k [string index $net 2]
        tag SP$k metal2 [lindex $cols [expr {$first + 1}]] $ySD
    }
    set first $last
}

# leg gate filters: PMOS gate capacitor, rhigh and the pull-up of each gate line
set capRows 8
set resY [expr {$yCapBase - 0.18 + 15.69}]
foreach k $legs {
    set x [dict get $colx $k]
    set yc [expr {$yCapBase + 5.0 + ($capRows - 1) / 2.0 * $capPitch}]
    mos sg13_lv_pmos $x $yc 10.0 10.0 1 m $capRows topc 1 botc 1
    set yLow [expr {$yCapBase - 0.18}]
    set yHigh [expr {$yCapBase + ($capRows - 1) * $capPitch + 10.22}]
    vwire metal1 $x $yBar $yHigh 1.0
    tag PG$k metal1 $x [expr {$yBar + 2.0}]
    foreach side {-5.19 5.19} {
        set sx [expr {$x + $side}]
        for {set r 0} {$r < $capRows} {incr r} {
            via 1 $sx [expr {$yCapBase + 5.0 + $r * $capPitch}]
        }
        vwire metal2 $sx [expr {$yCapBase + 5.0}] $yTop
        via 1 $sx $yTop
    }
    ntievert [expr {$x - 6.3}] [expr {$yPullUp - 0.5}] $yTop

    # rhigh: bottom head on the capacitor's gate bar, top head on its feed
    device rhigh [dict merge [sg13g2::rhigh_defaults] {w 0.5 l 30.9 bar 0 guard 0 doports 0}] [resx $k] $resY
    hwire metal1 [expr {$x + 4.94}] [resx $k] $yLow 0.21
    set yHead [expr {$resY + 15.69}]
    foreach y [list $yLow $yHead] {
        vwire metal2 [resx $k] [expr {$y - 0.25}] [expr {$y + 0.25}] 0.36
    }
    stack [resx $k] $yHead 2 4
    vwire metal4 [resx $k] [expr {$k == 1 ? $trIBP : $trGL}] $yHead

    # pull-up: PG1 with EN, the others with RANGE
    set px [expr {$x - 3.0}]
    lassign [onefinger sg13_lv_pmos $px $yPullUp 1.0 0.13] lp rp bar
    hwire metal1 $rp $x $yPullUp 0.26
    via 1 $lp $yPullUp
    vwire metal2 $lp $yPullUp 58.2
    hwire metal2 [expr {$x - 5.19}] $lp 58.2
    vwire metal2 [expr {$x - 5.19}] 58.2 [expr {$yCapBase + 5.0}]
    set track [expr {$k == 1 ? $trUpEN : $trUpRANGE}]
    gatetap $px $bar 1 $track
    stack $px $track 1 3
}
hwire metal3 [expr {[dict get $colx 1] - 3.0}] $xEN $trUpEN
via 3 $xEN $trUpEN
vwire metal4 $xEN $trEN $trUpEN
hwire metal3 $xRANGE [expr {[dict get $colx 4] - 3.0}] $trUpRANGE
via 3 $xRANGE $trUpRANGE
vwire metal4 $xRANGE $trRANGE $trUpRANGE

# VCP filter capacitor, right of the legs
set xCVCP 44.0
set vcpRows 4
mos sg13_lv_pmos $xCVCP [expr {$yCapBase + 5.0 + ($vcpRows - 1) / 2.0 * $capPitch}] 10.0 10.0 1 m $vcpRows topc 1 botc 1
vwire metal1 $xCVCP $yVCP [expr {$yCapBase + ($vcpRows - 1) * $capPitch + 10.22}] 1.0
foreach side {-5.19 5.19} {
    set sx [expr {$xCVCP + $side}]
    for {set r 0} {$r < $vcpRows} {incr r} {
        via 1 $sx [expr {$yCapBase + 5.0 + $r * $capPitch}]
    }
    vwire metal2 $sx [expr {$yCapBase + 5.0}] $yTop
    via 1 $sx $yTop
}
ntievert [expr {$xCVCP - 6.3}] [expr {$yCapBase - 1.0}] $yTop

# MIM filters: XCVCN (top VCN, bottom VSS) low, XCIBP (top VDD, bottom IBP) above it
set mim [dict merge [sg13g2::cap_cmim_defaults] {w 20.0 l 20.0 doports 0}]
device cap_cmim $mim 48.0 14.5
rect metal5 46.8 0.5 49.2 4.0
stack 48.0 $yT0 1 5
rect metal6 33.6 5.0 39.0 6.8
rect via5 34.15 5.45 35.05 6.35
stack 34.6 5.9 4 5
vwire metal4 34.6 $trVCN 5.9
via 3 34.6 $trVCN

device cap_cmim $mim 48.0 38.0
rect metal5 35.5 27.6 37.6 29.0
via 4 36.0 28.3
vwire metal4 36.0 $trIBP 28.3
via 3 36.0 $trIBP
rect metal6 47.0 45.0 49.0 [expr {$yTop + 1.2}]
rect via5 47.55 [expr {$yTop - 0.45}] 48.45 [expr {$yTop + 0.45}]
stack 48.0 $yTop 1 5

# VDD trunk down the left side
vwire metal4 $xVDD $yNtapFoot $yTop
foreach y [list $yNtapFoot $yNtapUp $yTop] {
    stack $xVDD $y 1 4
}

# ports, in the subcircuit's order
set ports [list \
    VDD metal1 -32.0 $yTop \
    VSS metal1 [expr {$left + 0.3}] $yT0 \
    XIN metal2 [expr {$left + 0.2}] [expr {$yXN + 1.72}] \
    XOUT metal2 [expr {$left + 0.2}] $yXOUT \
    IBP metal3 [expr {$right - 0.2}] $trIBP \
    VCN metal3 [expr {$right - 0.2}] $trVCN \
    VCP metal1 [expr {$right - 0.2}] $yVCP \
    EN metal3 [expr {$right - 0.2}] $trEN \
    RANGE metal3 [expr {$right - 0.2}] $trRANGE]
set index 1
foreach {name layer x y} $ports {
    tag $name $layer $x $y
    port make $index
    incr index
}

load punkel_gm
select top cell
gds write $out/punkel_gm.gds

# Magic writes rhigh without nSD and EXTBlock, so they are added to the GDS
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
if {[catch {exec $python [file join [file dirname [info script]] fix_rhigh.py] $out/punkel_gm.gds} result]} {
    puts stderr $result
    exit 1
}
puts $result
quit -noprompt
