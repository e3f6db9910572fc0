# Tests of the model and its run harness on the synthetic parameter files of model_linear.py
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_test_[pid]]
file mkdir $scratch
set pi 3.14159265358979323846

# the figures of model_linear.py
set v0 0.45
set ibp_full 10e-6
set gm_h 2e-3
set gm_l 0.5e-3
set go 30e-6
set clip 0.02
set pad 1e-12
set rfb 1e6
array set range_h {c1 8.5e-12 c2 8.6e-12 cx 0.05e-12 idd_rest 250e-6 idd_core 150e-6 slicer_idd 15e-6 slicer_f 32e6}
array set range_l {c1 8.4e-12 c2 8.45e-12 cx 0.04e-12 idd_rest 95e-6 idd_core 40e-6 slicer_idd 4e-6 slicer_f 8e6}

# one compile for every run (when it fails, every run fails with its message)
set compiled [expr {![catch {exec iverilog -g2012 -o [file join $scratch run.vvp] \
    [file join $root model punkel.sv] [file join $root model punkel_run.sv] 2>@1} compile_output]}]

# the harness on one crystal: exit status, output and the figures as a dict
proc run {params name f cm esr c0 range tstop {csv ""}} {
    global scratch compiled compile_output cases
    if {!$compiled} {
        error "model did not compile: $compile_output"
    }
    set command [list vvp -n [file join $scratch run.vvp] +params=[file join $cases $params] +f=$f \
        +cm=$cm +esr=$esr +c0=$c0 +range=$range +tstop=$tstop +name=$name]
    if {$csv ne ""} {
        lappend command +csv=[file join $scratch $csv]
    }
    set status 0
    if {[catch {exec {*}$command 2>@1} out options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $out
        }
        set status [lindex $code 2]
    }
    set figures [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return [list $status $out $figures]
}

proc figure {result key} {
    set figures [lindex $result 2]
    if {![dict exists $figures $key]} {
        error "no figure $key in:\n[lindex $result 1]"
    }
    return [dict get $figures $key]
}

proc near {value expected tolerance} {
    expr {abs($value/$expected - 1.0) <= $tolerance}
}

# complex numbers as {re im}
proc cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$size}] [expr {($ai*$br - $ar*$bi)/$size}]
}
proc cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }

# The port from its nodal equations: 1 A into XIN and out of XOUT, the transconductor drawing
# g times XIN out of XOUT. Gives -R, |Z| and XIN and XOUT amplitude per volt across the port.
proc port {g f c1 c2 cx c0 {g1 0.0} {g2 0.0} {gx ""}} {
    global pi pad rfb
    if {$gx eq ""} { set gx [expr {1.0/$rfb}] }
    set w [expr {2*$pi*$f}]
    set y1 [list $g1 [expr {$w*($c1 + $pad)}]]
    set y2 [list $g2 [expr {$w*($c2 + $pad)}]]
    set yf [list $gx [expr {$w*($c0 + $cx)}]]
    set a11 [cadd $y1 $yf]
    set a12 [csub {0 0} $yf]
    set a21 [csub [list $g 0] $yf]
    set a22 [cadd $y2 $yf]
    set det [csub [cmul $a11 $a22] [cmul $a12 $a21]]
    set v1 [cdiv [csub $a22 [cmul $a12 {-1 0}]] $det]
    set v2 [cdiv [csub [cmul $a11 {-1 0}] $a21] $det]
    set z [csub $v1 $v2]
    list [expr {-[lindex $z 0]}] [cabs $z] [expr {[cabs $v1]/[cabs $z]}] [expr {[cabs $v2]/[cabs $z]}]
}

# the transconductance at which -R equals the ESR, below the optimum
proc gm_at {esr top f c1 c2 cx c0} {
    set low 0.0
    set high $top
    for {set n 0} {$n < 100} {incr n} {
        set g [expr {($low + $high)/2}]
        if {[lindex [port $g $f $c1 $c2 $cx $c0] 0] > $esr} {
            set high $g
        } else {
            set low $g
        }
    }
    return $g
}

proc load_pulled {f cm c1 c2 cx c0} {
    global pad
    set c1 [expr {$c1 + $pad}]
    set c2 [expr {$c2 + $pad}]
    expr {$f*sqrt(1.0 + $cm/($c0 + $cx + $c1*$c2/($c1 + $c2)))}
}

proc band {a low high} {
    set x [expr {($high - $a)/($high - $low)}]
    expr {$::ibp_full*($x < 0 ? 0.0 : ($x > 1 ? 1.0 : $x))}
}

# the loop's IBP at an XOUT amplitude, blended in log frequency between 8 and 32 MHz
proc loop_ibp {a fosc} {
    set w [expr {log($fosc/8e6)/log(4.0)}]
    expr {(1 - $w)*[band $a 0.20 0.30] + $w*[band $a 0.25 0.35]}
}

proc csv_rows {name} {
    global scratch
    set handle [open [file join $scratch $name]]
    gets $handle
    set rows {}
    while {[gets $handle line] >= 0} {
        lappend rows [split $line ,]
    }
    close $handle
    return $rows
}

# 16 MHz with a small C0 on the linear core in range H
set linear16 [run model_linear.par lin16 16e6 8e-15 40 1e-12 1 600e-6 lin16.csv]
set fosc16 [load_pulled 16e6 8e-15 $range_h(c1) $range_h(c2) $range_h(cx) 1e-12]
set gm16 [gm_at 40 $gm_h 16e6 $range_h(c1) $range_h(c2) $range_h(cx) 1e-12]
set ibp16 [expr {$ibp_full*$gm16/$gm_h}]
set low 0.0
set high 1.0
for {set n 0} {$n < 100} {incr n} {
    set amplitude [expr {($low + $high)/2}]
    if {[loop_ibp $amplitude $fosc16] > $ibp16} { set low $amplitude } else { set high $amplitude }
}
set xout16 $amplitude
set swing16 [expr {$xout16/[lindex [port $gm16 16e6 $range_h(c1) $range_h(c2) $range_h(cx) 1e-12] 3]}]

test model-rneg-linear-h {small-signal -R of the linear core against the port's nodal solution} -body {
    set expected [lindex [port $gm_h 16e6 $range_h(c1) $range_h(c2) $range_h(cx) 1e-12] 0]
    list [lindex $linear16 0] [near [figure $linear16 rneg_lin16] $expected 1e-4] [figure $linear16 rneg_lin16_at_us]
} -result {0 1 30}

test model-rneg-lossy {the pins' conductances and the bridge's take their place in the port} -body {
    set lossy [run model_lossy.par loss16 16e6 8e-15 40 1e-12 1 600e-6]
    set expected [lindex [port $gm_h 16e6 $range_h(c1) $range_h(c2) $range_h(cx) 1e-12 5e-6 30e-6 0.5e-6] 0]
    set lossless [lindex [port $gm_h 16e6 $range_h(c1) $range_h(c2) $range_h(cx) 1e-12] 0]
    list [lindex $lossy 0] [near [figure $lossy rneg_loss16] $expected 1e-4] \
        [expr {abs($expected/$lossless - 1) > 0.01}]
} -result {0 1 1}

test model-fosc {CLK at the load-pulled frequency} -body {
    near [figure $linear16 fosc_lin16_hz] $fosc16 1e-6
} -result 1

test model-settled-xout {the loop settles where the detector's IBP gives -R = ESR} -body {
    set last [lindex [csv_rows lin16.csv] end]
    list [near [lindex $last 3] $xout16 0.002] [near [figure $linear16 swing_lin16] $swing16 0.002] \
        [expr {[figure $linear16 settle_lin16_pct] < 0.1}]
} -result {1 1 1}

test model-idd {supply at the settled IBP, slicer scaled to f_osc} -body {
    set expected [expr {$range_h(idd_rest) - $range_h(idd_core) + $range_h(idd_core)*$ibp16/$ibp_full
                        + $range_h(slicer_idd)*$fosc16/$range_h(slicer_f)}]
    near [expr {[figure $linear16 idd_lin16_ua]*1e-6}] $expected 0.002
} -result 1

test model-drive {drive level from the settled motional current} -body {
    set z [lindex [port $gm16 16e6 $range_h(c1) $range_h(c2) $range_h(cx) 1e-12] 1]
    set current [expr {$swing16/$z}]
    near [expr {[figure $linear16 drive_lin16_uw]*1e-6}] [expr {0.5*$current*$current*40}] 0.005
} -result 1

test model-growth {the envelope grows at (-R - ESR)/2Lm before the loop acts} -body {
    unset -nocomplain early late
    set rows [csv_rows lin16.csv]
    foreach row $rows {
        lassign $row time swing
        if {$time >= 51e-6 && ![info exists early]} { set early [list $time $swing] }
        if {$time >= 151e-6 && ![info exists late]} { set late [list $time $swing] }
    }
    set rate [expr {log([lindex $late 1]/[lindex $early 1])/([lindex $late 0] - [lindex $early 0])}]
    set lm [expr {1.0/(pow(2*$pi*16e6, 2)*8e-15)}]
    set rneg [lindex [port $gm_h 16e6 $range_h(c1) $range_h(c2) $range_h(cx) 1e-12] 0]
    near $rate [expr {($rneg - 40)/(2*$lm)}] 0.002
} -result 1

test model-startup {start-up and overshoot against the envelope file's own crossing} -body {
    set rows [csv_rows lin16.csv]
    set sum 0.0
    set count 0
    foreach row $rows {
        if {[lindex $row 0] >= 0.9*600e-6} {
            set sum [expr {$sum + [lindex $row 1]}]
            incr count
        }
    }
    set settled [expr {$sum/$count}]
    unset -nocomplain crossing
    set previous 0.0
    set peak 0.0
    foreach row $rows {
        lassign $row time swing
        if {![info exists crossing] && $swing >= 0.9*$settled} { set crossing [list $previous $time] }
        if {[info exists crossing] && $swing > $peak} { set peak $swing }
        set previous $time
    }
    set startup [expr {[figure $linear16 startup_lin16_us]*1e-6 + 1e-6}]
    list [expr {$startup >= [lindex $crossing 0] && $startup <= [lindex $crossing 1]}] \
        [expr {abs([figure $linear16 overshoot_lin16_pct] - ($peak/$settled - 1)*100) < 0.05}]
} -result {1 1}

test model-lines {only figure lines hold an equals sign} -body {
    set bad {}
    foreach line [split [lindex $linear16 1] \n] {
        if {[string first = $line] >= 0 && ![regexp {^\w+ = [-+0-9.eE]+$} $line]} { lappend bad $line }
    }
    set bad
} -result {}

test model-rneg-linear-l {range L takes its own capacitances and grid} -body {
    set result [run model_linear.par lin8 8e6 30e-15 150 1e-12 0 600e-6]
    set expected [lindex [port $gm_l 8e6 $range_l(c1) $range_l(c2) $range_l(cx) 1e-12] 0]
    list [lindex $result 0] [near [figure $result rneg_lin8] $expected 1e-4] \
        [near [figure $result fosc_lin8_hz] [load_pulled 8e6 30e-15 $range_l(c1) $range_l(c2) $range_l(cx) 1e-12] 1e-6]
} -result {0 1 1}

# clipped core at full current: the settled XIN amplitude inverts the clipper's describing
# function, and the output conductance enters through XOUT's antiphase swing
test model-clip {large-signal describing function and the XOUT side} -body {
    set result [run model_clip.par clip 16e6 20e-15 150 1e-12 1 600e-6]
    set net [list $range_h(c1) $range_h(c2) $range_h(cx) 1e-12]
    set g $gm_h
    for {set n 0} {$n < 60} {incr n} {
        set port [port $g 16e6 {*}$net]
        set g [expr {$gm_h - $go*[lindex $port 3]/[lindex $port 2]}]
    }
    set rneg [lindex [port $g 16e6 {*}$net] 0]
    set settled [gm_at 150 $gm_h 16e6 {*}$net]
    set port [port $settled 16e6 {*}$net]
    set target [expr {($settled + $go*[lindex $port 3]/[lindex $port 2])/$gm_h}]
    set low $clip
    set high 10.0
    for {set n 0} {$n < 100} {incr n} {
        set a [expr {($low + $high)/2}]
        set x [expr {$clip/$a}]
        if {2/$pi*(asin($x) + $x*sqrt(1 - $x*$x)) > $target} { set low $a } else { set high $a }
    }
    list [lindex $result 0] [near [figure $result rneg_clip] $rneg 1e-4] \
        [near [figure $result swing_clip] [expr {$a/[lindex $port 2]}] 0.002]
} -result {0 1 1}

# bad inputs stop the model with the file and the key
proc refused {params} {
    set result [run $params bad 16e6 8e-15 40 1e-12 1 100e-6]
    set fatal [lsearch -inline [split [lindex $result 1] \n] *punkel:*]
    list [expr {[lindex $result 0] != 0}] [string match *$params* $fatal] $fatal
}

test model-missing-key {a missing key} -body {
    lrange [refused model_missing_key.par] 0 1
} -result {1 1}

test model-missing-key-named {the message names the key} -body {
    string match "*key rfb missing*" [lindex [refused model_missing_key.par] 2]
} -result 1

test model-short-row {a grid row one value short} -body {
    set answer [refused model_short_row.par]
    list {*}[lrange $answer 0 1] [string match "*iout_h 1 3*64 values, 65 expected*" [lindex $answer 2]]
} -result {1 1 1}

test model-nan {NaN in a grid row} -body {
    set answer [refused model_nan.par]
    list {*}[lrange $answer 0 1] [string match "*iddgm_l*'nan' is not a number*" [lindex $answer 2]]
} -result {1 1 1}

test model-unknown-key {a key the format does not have} -body {
    set answer [refused model_unknown_key.par]
    list {*}[lrange $answer 0 1] [string match "*vdd_h: unknown key*" [lindex $answer 2]]
} -result {1 1 1}

test model-missing-row {a grid that is not full} -body {
    set answer [refused model_missing_row.par]
    list {*}[lrange $answer 0 1] [string match "*iout_l 0 4 missing*" [lindex $answer 2]]
} -result {1 1 1}

test model-missing-file {no parameter file} -body {
    set result [run no_such_file.par bad 16e6 8e-15 40 1e-12 1 100e-6]
    list [expr {[lindex $result 0] != 0}] [string match "*no_such_file.par: cannot open*" [lindex $result 1]]
} -result {1 1}

test model-no-start {a crystal that never starts is an error, not a figure} -body {
    set result [run model_linear.par dead 16e6 8e-15 5000 1e-12 1 100e-6]
    list [expr {[lindex $result 0] != 0}] [regexp -line {^error: dead: } [lindex $result 1]]
} -result {1 1}

file delete -force $scratch
cleanupTests
