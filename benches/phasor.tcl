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

# Amplitude of the component at freq of (other - reference) over [from, to), which must hold
# whole periods of freq. Both waves must share one time grid.
proc phasor::amplitude {reference other freq from to} {
    if {[llength $reference] != [llength $other]} {
        error "phasor: [llength $reference] samples against [llength $other]"
    }
    set periods [expr {($to - $from)*$freq}]
    if {$periods < 1 || abs($periods - round($periods)) > 1e-3} {
        error "phasor: the window holds [format %.4f $periods] periods of $freq Hz, not a whole number"
    }
    set omega [expr {2*acos(-1)*$freq}]
    set in_phase 0.0
    set quadrature 0.0
    set count 0
    foreach one $reference two $other {
        lassign $one time first
        lassign $two time_other second
        if {abs($time - $time_other) > 1e-15} {
            error "phasor: the runs' time grids differ at $time s"
        }
        if {$time < $from - 1e-15 || $time >= $to - 1e-15} {
            continue
        }
        set difference [expr {$second - $first}]
        set in_phase [expr {$in_phase + $difference*cos($omega*$time)}]
        set quadrature [expr {$quadrature + $difference*sin($omega*$time)}]
        incr count
    }
    if {$count < 16} {
        error "phasor: only $count samples between $from and $to s"
    }
    return [expr {2*hypot($in_phase, $quadrature)/$count}]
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
proc phasor::report {folder from to} {
    set clean [read_wave [file join $folder pull_clean.dat]]
    set rippled [read_wave [file join $folder pull_ripple.dat]]
    set volts [amplitude $clean $rippled 20e6 $from $to]
    set swing [logged $folder swing20_v]
    set rest [logged $folder v20_rest_uv]
    set edge [edge_swing $volts 20e6 8e-15 7.75e-12 $swing 20]
    set edge_rest [edge_swing [expr {$rest*1e-6}] 20e6 8e-15 7.75e-12 $swing 20]
    return [list [format "v20_uv = %.3f" [expr {$volts*1e6}]] \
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
