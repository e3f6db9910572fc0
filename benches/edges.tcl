#!/usr/bin/env tclsh
# Clock edge displacement between clean and rippled runs of the ripple bench.

namespace eval edges {}

# A wrdata file with vector names and one time scale: time, v(clk), v(vdd).
proc edges::read_wave {path} {
    if {![file readable $path]} {
        error "edges: no waveform file $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 3} {
        error "edges: $path holds no waveform"
    }
    set header [string tolower [lindex $lines 0]]
    if {[llength $header] != 3 || ![string match *clk* [lindex $header 1]] || ![string match *vdd* [lindex $header 2]]} {
        error "edges: $path starts with '$header', not time, v(clk), v(vdd)"
    }
    set wave {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != 3} {
            error "edges: $path line $number is not three numbers: '$line'"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "edges: $path line $number is not three numbers: '$line'"
            }
        }
        lappend wave $line
    }
    return $wave
}

# Crossings of v(clk) through half the instantaneous VDD, as {time rise|fall}.
proc edges::crossings {wave from to} {
    set found {}
    lassign [lindex $wave 0] t0 c0 v0
    set f0 [expr {$c0 - $v0/2.0}]
    foreach sample [lrange $wave 1 end] {
        lassign $sample t1 c1 v1
        set f1 [expr {$c1 - $v1/2.0}]
        if {$t1 <= $t0} {
            error "edges: time does not increase at $t1 s"
        }
        if {($f0 < 0 && $f1 >= 0) || ($f0 >= 0 && $f1 < 0)} {
            set time [expr {$t0 + $f0/($f0 - $f1)*($t1 - $t0)}]
            if {$time >= $from && $time <= $to} {
                lappend found [list $time [expr {$f1 >= 0 ? "rise" : "fall"}]]
            }
        }
        set t0 $t1
        set f0 $f1
    }
    return $found
}

# Largest move of any edge of one run against the same edge of the other, in s.
proc edges::largest_shift {reference other from to} {
    set first [crossings $reference $from $to]
    set second [crossings $other $from $to]
    if {[llength $first] == 0} {
        error "edges: no clock edge between $from and $to s"
    }
    if {[llength $first] != [llength $second]} {
        error "edges: [llength $first] edges against [llength $second] between $from and $to s"
    }
    set worst 0.0
    foreach one $first two $second {
        if {[lindex $one 1] ne [lindex $two 1]} {
            error "edges: a [lindex $one 1] edge at [lindex $one 0] s meets a [lindex $two 1] edge"
        }
        set move [expr {abs([lindex $two 0] - [lindex $one 0])}]
        if {$move > $worst} {
            set worst $move
        }
    }
    return $worst
}

# Every crystal and delay in a run folder: ripple_CRYSTAL_DELAY_clean.dat and _ripple.dat.
# Where a crystal has two delays, its two clean runs share no breakpoints, so their difference
# is the numerical null.
proc edges::report {folder from to} {
    set cleans [lsort [glob -nocomplain -directory $folder ripple_*_clean.dat]]
    if {[llength $cleans] == 0} {
        error "edges: no ripple_*_clean.dat in $folder"
    }
    set lines {}
    array set nulls {}
    foreach clean $cleans {
        regexp {ripple_([^_]+)_([^_]+)_clean\.dat$} $clean -> crystal delay
        set reference [read_wave $clean]
        set rippled [read_wave [string map {_clean.dat _ripple.dat} $clean]]
        set shift [largest_shift $reference $rippled $from $to]
        lappend lines [format "shift_ps = %.3f" [expr {$shift*1e12}]]
        lappend lines [format "shift_ps_%s_%s = %.3f" $crystal $delay [expr {$shift*1e12}]]
        lappend nulls($crystal) $reference
    }
    foreach crystal [lsort [array names nulls]] {
        if {[llength $nulls($crystal)] >= 2} {
            set null [largest_shift {*}[lrange $nulls($crystal) 0 1] $from $to]
            lappend lines [format "null_ps_%s = %.3f" $crystal [expr {$null*1e12}]]
        }
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: edges.tcl FOLDER FROM TO"
        exit 2
    }
    if {[catch {edges::report {*}$argv} lines]} {
        puts stderr $lines
        exit 1
    }
    puts [join $lines \n]
}
