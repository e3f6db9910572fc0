#!/usr/bin/env tclsh
# Ripple on the crystal port at one frequency, and the edge swing it gives a crystal near it.

namespace eval phasor {}

# A wrdata file of one vector on a uniform time step: time, value.
proc phasor::read_wave {path} {
    if {![file readable $path]} {
        error "phasor: no waveform file $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 3} {
        error "phasor: $path holds no waveform"
    }
    set header [lindex $lines 0]
    if {[llength $header] != 2 || [string tolower [lindex $header 0]] ne "time"} {
        error "phasor: $path starts with '$header', not time and one vector"
    }
    set wave {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]]
                || ![string is double -strict [lindex $line 1]]} {
            error "phasor: $path line $number is not two numbers: '$line'"
        }
        lappend wave $line
    }
    return $wave
}

# Times and differences (other - reference) of the samples in [from, to). Both waves must share
# one time grid.
proc phasor::window {reference other from to} {
    if {[llength $reference] != [llength $other]} {
        error "phasor: [llength $reference] samples against [llength $other]"
    }
    set samples {}
    foreach one $reference two $other {
        lassign $one time first
        lassign $two time_other second
        if {abs($time - $time_other) > 1e-15} {
            error "phasor: the runs' time grids differ at $time s"
        }
        if {$time >= $from - 1e-15 && $time < $to - 1e-15} {
            lappend samples $time [expr {$second - $first}]
        }
    }
    return $samples
}

# Amplitude of the component at freq of (other - reference) over [from, to), which must hold
# whole periods of freq. Both waves must share one time grid.
proc phasor::amplitude {reference other freq from to} {
    set periods [expr {($to - $from)*$freq}]
    if {$periods < 1 || abs($periods - round($periods)) > 1e-3} {
        error "phasor: the window holds [format %.4f $periods] periods of $freq Hz, not a whole number"
    }
    set omega [expr {2*acos(-1)*$freq}]
    set in_phase 0.0
    set quadrature 0.0
    set count 0
    foreach {time difference} [window $reference $other $from $to] {
        set in_phase [expr {$in_phase + $difference*cos($omega*$time)}]
        set quadrature [expr {$quadrature + $difference*sin($omega*$time)}]
        incr count
    }
    if {$count < 16} {
        error "phasor: only $count samples between $from and $to s"
    }
    return [expr {2*hypot($in_phase, $quadrature)/$count}]
}

# Solves the square system a x = b (lists of rows) by Gaussian elimination with partial pivoting.
proc phasor::solve {a b} {
    set n [llength $b]
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $a $row $col]) > abs([lindex $a $pivot $col])} {
                set pivot $row
            }
        }
        if {abs([lindex $a $pivot $col]) < 1e-12*abs([lindex $a 0 0])} {
            error "phasor: the fit's normal equations are singular"
        }
        if {$pivot != $col} {
            set swap [lindex $a $col]
            lset a $col [lindex $a $pivot]
            lset a $pivot $swap
            set swap [lindex $b $col]
            lset b $col [lindex $b $pivot]
            lset b $pivot $swap
        }
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            set factor [expr {[lindex $a $row $col]/[lindex $a $col $col]}]
            for {set k $col} {$k < $n} {incr k} {
                lset a $row $k [expr {[lindex $a $row $k] - $factor*[lindex $a $col $k]}]
            }
            lset b $row [expr {[lindex $b $row] - $factor*[lindex $b $col]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $b $row]
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $a $row $k]*[lindex $x $k]}]
        }
        lset x $row [expr {$sum/[lindex $a $row $row]}]
    }
    return $x
}

# Amplitude of the steady component at freq of (other - reference) over [from, to), fitted by
# least squares beside what else the difference holds there: a mean drifting as a quadratic in
# time, and a tone at carrier whose in-phase and quadrature amplitudes also drift as quadratics
# (the oscillation's amplitude and phase settling after a supply step), and the steady mixing
# products at freq - carrier and freq + carrier, which the drift terms would otherwise bend.
proc phasor::fitted {reference other freq carrier from to} {
    if {$to <= $from} {
        error "phasor: the window $from to $to s is empty"
    }
    set two_pi [expr {2*acos(-1)}]
    set middle [expr {($from + $to)/2.0}]
    set span [expr {$to - $from}]
    set size 15
    set low [expr {abs($freq - $carrier)}]
    set high [expr {$freq + $carrier}]
    set normal [lrepeat $size [lrepeat $size 0.0]]
    set right [lrepeat $size 0.0]
    set count 0
    foreach {time difference} [window $reference $other $from $to] {
        set x [expr {($time - $middle)/$span}]
        set c [expr {cos($two_pi*$carrier*$time)}]
        set s [expr {sin($two_pi*$carrier*$time)}]
        set row [list 1.0 $x [expr {$x*$x}] $c $s [expr {$x*$c}] [expr {$x*$s}] \
                     [expr {$x*$x*$c}] [expr {$x*$x*$s}] \
                     [expr {cos($two_pi*$low*$time)}] [expr {sin($two_pi*$low*$time)}] \
                     [expr {cos($two_pi*$high*$time)}] [expr {sin($two_pi*$high*$time)}] \
                     [expr {cos($two_pi*$freq*$time)}] [expr {sin($two_pi*$freq*$time)}]]
        for {set i 0} {$i < $size} {incr i} {
            set ri [lindex $row $i]
            lset right $i [expr {[lindex $right $i] + $ri*$difference}]
            for {set k $i} {$k < $size} {incr k} {
                lset normal $i $k [expr {[lindex $normal $i $k] + $ri*[lindex $row $k]}]
            }
        }
        incr count
    }
    if {$count < 4*$size} {
        error "phasor: only $count samples between $from and $to s"
    }
    for {set i 0} {$i < $size} {incr i} {
        for {set k 0} {$k < $i} {incr k} {
            lset normal $i $k [lindex $normal $k $i]
        }
    }
    set coefficients [solve $normal $right]
    return [expr {hypot([lindex $coefficients end-1], [lindex $coefficients end])}]
}

# Peak-to-peak edge swing in s of a crystal at freq, motional capacitance cm, load cl and
# swing vx, driven by a port voltage of amplitude volts at offset ppm from its frequency.
# The voltage moves the motional phase at K = w Cm V/(2 Cl vx), and beating at dw the phase
# swings by 2K/dw peak to peak, the edges by that over w.
proc phasor::edge_swing {volts freq cm cl vx ppm} {
    if {$vx <= 0 || $ppm <= 0} {
        error "phasor: swing $vx V and offset $ppm ppm must be positive"
    }
    set omega [expr {2*acos(-1)*$freq}]
    set rate [expr {$omega*$cm*$volts/(2*$cl*$vx)}]
    return [expr {2*$rate/($omega*$ppm*1e-6)/$omega}]
}

# A figure the deck printed in its run.log as "name = number".
proc phasor::logged {folder name} {
    set path [file join $folder run.log]
    if {![file readable $path]} {
        error "phasor: no run.log in $folder"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        error "phasor: run.log has no figure $name"
    }
    return $value
}

# The pull bench's run folder: pull_clean.dat, pull_ripple.dat and the 20 MHz crystal's swing.
# The figure is the fitted 20 MHz component beside the 16 MHz bench crystal's oscillation; the
# plain sum is printed beside it, and the at-rest .ac figure too.
proc phasor::report {folder from to} {
    set clean [read_wave [file join $folder pull_clean.dat]]
    set rippled [read_wave [file join $folder pull_ripple.dat]]
    set summed [amplitude $clean $rippled 20e6 $from $to]
    set volts [fitted $clean $rippled 20e6 16e6 $from $to]
    set swing [logged $folder swing20_v]
    set rest [logged $folder v20_rest_uv]
    set edge [edge_swing $volts 20e6 8e-15 7.75e-12 $swing 20]
    set edge_summed [edge_swing $summed 20e6 8e-15 7.75e-12 $swing 20]
    set edge_rest [edge_swing [expr {$rest*1e-6}] 20e6 8e-15 7.75e-12 $swing 20]
    return [list [format "v20_uv = %.3f" [expr {$volts*1e6}]] \
                [format "v20_sum_uv = %.3f" [expr {$summed*1e6}]] \
                [format "edge_20ppm_sum_ps = %.3f" [expr {$edge_summed*1e12}]] \
                [format "port_db = %.2f" [expr {20*log10($volts/(0.05*4/acos(-1)))}]] \
                [format "edge_20ppm_ps = %.3f" [expr {$edge*1e12}]] \
                [format "edge_20ppm_rest_ps = %.3f" [expr {$edge_rest*1e12}]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: phasor.tcl FOLDER FROM TO"
        exit 2
    }
    if {[catch {phasor::report {*}$argv} lines]} {
        puts stderr $lines
        exit 1
    }
    puts [join $lines \n]
}
