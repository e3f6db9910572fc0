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
        if {$t1 < $t0} {
            error "edges: time goes back at $t1 s"
        }

        # ngspice can write one time point several times where breakpoints meet
        if {$t1 == $t0} {
            continue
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

# Clock period from the spacing of like edges over the whole run, in s.
proc edges::period {found} {
    set spacings {}
    foreach direction {rise fall} {
        set last {}
        foreach edge $found {
            lassign $edge time kind
            if {$kind ne $direction} {
                continue
            }
            if {$last ne {}} {
                lappend spacings [expr {$time - $last}]
            }
            set last $time
        }
    }
    if {[llength $spacings] == 0} {
        error "edges: too few clock edges to tell the period"
    }
    set spacings [lsort -real $spacings]
    return [lindex $spacings [expr {[llength $spacings]/2}]]
}

# Largest move of any edge of one run against the same edge of the other, in s.
# Each edge of the reference is paired with the nearest edge of the other run, searched over
# the whole run, which must have the same direction and lie within half a period. An edge that
# crosses a window end in one run only is then still paired. Edges within an eighth of a period
# of either end are left out, since their partners may fall past the end of the file. An edge
# left without a partner in either run fails.
proc edges::largest_shift {reference other from to} {
    set whole [crossings $reference -Inf Inf]
    if {[llength $whole] < 3} {
        error "edges: no clock edge between $from and $to s"
    }
    set half [expr {[period $whole]/2.0}]
    set margin [expr {$half/4.0}]
    set inner_from [expr {$from + $margin}]
    set inner_to [expr {$to - $margin}]
    set first [crossings $reference $inner_from $inner_to]
    if {[llength $first] == 0} {
        error "edges: no clock edge between $from and $to s"
    }
    set second [crossings $other -Inf Inf]

    set worst 0.0
    set used {}
    foreach one $first {
        lassign $one time kind
        set nearest -1
        set distance Inf
        set index 0
        foreach two $second {
            set gap [expr {abs([lindex $two 0] - $time)}]
            if {$gap < $distance} {
                set distance $gap
                set nearest $index
            }
            incr index
        }
        if {$nearest < 0 || $distance > $half} {
            error [format "edges: the %s edge at %.3f ns has no edge within half a period in the other run" $kind [expr {$time*1e9}]]
        }
        set partner [lindex $second $nearest]
        if {[lindex $partner 1] ne $kind} {
            error [format "edges: the %s edge at %.3f ns meets a %s edge at %.3f ns" $kind [expr {$time*1e9}] [lindex $partner 1] [expr {[lindex $partner 0]*1e9}]]
        }
        if {$nearest in $used} {
            error [format "edges: the %s edge at %.3f ns pairs with two edges" $kind [expr {[lindex $partner 0]*1e9}]]
        }
        lappend used $nearest
        if {$distance > $worst} {
            set worst $distance
        }
    }

    # every edge of the other run inside the window must have found its partner
    set index 0
    foreach two $second {
        lassign $two time kind
        if {$time >= $inner_from && $time <= $inner_to && $index ni $used} {
            error [format "edges: the %s edge at %.3f ns in the other run has no partner" $kind [expr {$time*1e9}]]
        }
        incr index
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
