# Tests of the ripple bench's edge comparison.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches edges.tcl]

set cases [file join [file dirname [info script]] cases]

# A square clock with 1 ns edges from a list of edge times, sampled every 10 ps.
proc square {edges vdd {stop 0}} {
    set wave {}
    if {$stop == 0} {
        set stop [expr {[lindex $edges end] + 5e-9}]
    }
    for {set i 0} {$i * 10e-12 <= $stop} {incr i} {
        set time [expr {$i * 10e-12}]
        lappend wave [list $time [expr {[clock_level $time $edges] * $vdd}] $vdd]
    }
    return $wave
}

# Level of the clock at a time: rises on odd-numbered edges, falls on even, 1 ns linear ramps.
proc clock_level {time edges} {
    set level 0.0
    set index 0
    foreach edge $edges {
        set ramp [expr {($time - $edge + 0.5e-9)/1e-9}]
        set ramp [expr {$ramp < 0 ? 0.0 : ($ramp > 1 ? 1.0 : $ramp)}]
        if {$index % 2 == 0} {
            set level [expr {$level + $ramp}]
        } else {
            set level [expr {$level - $ramp}]
        }
        incr index
    }
    return $level
}

proc write_wave {path wave} {
    set handle [open $path w]
    puts $handle " time            v(CLK)          v(VDD)"
    foreach sample $wave {
        puts $handle [format " %.9e %.9e %.9e" {*}$sample]
    }
    close $handle
}

set base {10e-9 25e-9 41.25e-9 56.25e-9 72.5e-9 87.5e-9}

test edges-known-rise {a rising edge moved by 15 ps, a falling one by 7 ps} -body {
    set moved {10.015e-9 24.993e-9 41.25e-9 56.25e-9 72.5e-9 87.5e-9}
    set shift [edges::largest_shift [square $base 1.2 95e-9] [square $moved 1.2 95e-9] 0 95e-9]
    format %.1f [expr {$shift*1e12}]
} -result 15.0

test edges-known-fall {the worst move on a falling edge, rising one smaller} -body {
    set moved {10.003e-9 25.020e-9 41.25e-9 56.25e-9 72.5e-9 87.5e-9}
    set shift [edges::largest_shift [square $base 1.2 95e-9] [square $moved 1.2 95e-9] 0 95e-9]
    format %.1f [expr {$shift*1e12}]
} -result 20.0

test edges-worst-either-order {the worst of unequal moves, early and late, in both orders} -body {
    set early {10.020e-9 25e-9 41.25e-9 56.25e-9 72.5e-9 87.503e-9}
    set late {10.003e-9 25e-9 41.25e-9 56.25e-9 72.5e-9 87.520e-9}
    set one [edges::largest_shift [square $base 1.2 95e-9] [square $early 1.2 95e-9] 0 95e-9]
    set two [edges::largest_shift [square $base 1.2 95e-9] [square $late 1.2 95e-9] 0 95e-9]
    set three [edges::largest_shift [square $early 1.2 95e-9] [square $base 1.2 95e-9] 0 95e-9]
    list [format %.1f [expr {$one*1e12}]] [format %.1f [expr {$two*1e12}]] [format %.1f [expr {$three*1e12}]]
} -result {20.0 20.0 20.0}

test edges-half-vdd {edges are timed at half the instantaneous VDD, not at a fixed level} -body {
    # one rising ramp of 1 ns to 1.2 V: half of 1.0 V is reached 83.3 ps before half of 1.2 V
    set high [square {10e-9} 1.2 20e-9]
    set low {}
    foreach sample $high {
        lassign $sample time level vdd
        lappend low [list $time $level 1.0]
    }
    set first [lindex [edges::crossings $high 0 20e-9] 0]
    set second [lindex [edges::crossings $low 0 20e-9] 0]
    list [lindex $first 1] [format %.1f [expr {([lindex $first 0] - [lindex $second 0])*1e12}]]
} -result {rise 83.3}

test edges-crossing-time {a crossing is interpolated to the known time} -body {
    format %.3f [expr {[lindex [edges::crossings [square {10e-9} 1.2 20e-9] 0 20e-9] 0 0]*1e9}]
} -result 10.000

test edges-window {edges outside the window are not compared} -body {
    set moved {10.050e-9 25e-9 41.25e-9 56.25e-9 72.5e-9 87.5e-9}
    set shift [edges::largest_shift [square $base 1.2 95e-9] [square $moved 1.2 95e-9] 20e-9 95e-9]
    format %.1f [expr {$shift*1e12}]
} -result 0.0

test edges-repeated-time {a time point written several times is read once} -body {
    set wave [square {10e-9} 1.2 20e-9]
    set repeated [concat [lrange $wave 0 1000] [lrange $wave 1000 1000] [lrange $wave 1000 1000] [lrange $wave 1001 end]]
    set edge [lindex [edges::crossings $repeated 0 20e-9] 0]
    list [llength [edges::crossings $repeated 0 20e-9]] [format %.3f [expr {[lindex $edge 0]*1e9}]]
} -result {1 10.000}

test edges-time-back {a time that goes back fails} -body {
    set wave [square {10e-9} 1.2 20e-9]
    set swapped [concat [lrange $wave 0 499] [list [lindex $wave 501] [lindex $wave 500]] [lrange $wave 502 end]]
    edges::crossings $swapped 0 20e-9
} -returnCodes error -match glob -result {edges: time goes back at *}

test edges-missing-file {a missing waveform fails} -body {
    edges::read_wave [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {edges: no waveform file *}

test edges-garbled {a garbled line fails} -body {
    edges::read_wave [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*line 4 is not three numbers*}

test edges-wrong-columns {a file without v(clk) and v(vdd) fails} -body {
    edges::read_wave [file join $cases wrong_columns.dat]
} -returnCodes error -match glob -result {*not time, v(clk), v(vdd)*}

test edges-count {missing edges at the end fail instead of pairing the wrong edges} -body {
    edges::largest_shift [square $base 1.2 95e-9] [square [lrange $base 0 3] 1.2 95e-9] 0 95e-9
} -returnCodes error -match glob -result {*rise edge at 72.500 ns has no edge within half a period*}

test edges-missing-middle {a pulse missing in the middle fails} -body {
    set gap {10e-9 25e-9 72.5e-9 87.5e-9}
    edges::largest_shift [square $base 1.2 95e-9] [square $gap 1.2 95e-9] 0 95e-9
} -returnCodes error -match glob -result {*rise edge at 41.250 ns has no edge within half a period*}

test edges-missing-middle-swapped {a pulse missing from the reference fails as well} -body {
    set gap {10e-9 25e-9 72.5e-9 87.5e-9}
    edges::largest_shift [square $gap 1.2 95e-9] [square $base 1.2 95e-9] 0 95e-9
} -returnCodes error -match glob -result {*rise edge at 41.250 ns in the other run has no partner}

test edges-wrong-direction {an inverted clock fails on its first compared edge} -body {
    # an edge at 2 ns, left out by the margin, flips every later edge
    set inverted [linsert $base 0 2e-9]
    edges::largest_shift [square $base 1.2 95e-9] [square $inverted 1.2 95e-9] 0 95e-9
} -returnCodes error -match glob -result {*rise edge at 10.000 ns meets a fall edge at 10.000 ns}

test edges-extra-pulse {a glitch between two edges fails} -body {
    set glitch {10e-9 25e-9 32e-9 34e-9 41.25e-9 56.25e-9 72.5e-9 87.5e-9}
    edges::largest_shift [square $base 1.2 95e-9] [square $glitch 1.2 95e-9] 0 95e-9
} -returnCodes error -match glob -result {*rise edge at 32.000 ns in the other run has no partner}

# Window from 41.24 to 87.51 ns: the reference has both end edges just inside, the other run
# just outside, so edge counts differ. The 12 ps move of the 56.25 ns edge is the answer.
set inside {10e-9 25e-9 41.25e-9 56.25e-9 72.5e-9 87.5e-9}
set outside {10e-9 25e-9 41.23e-9 56.262e-9 72.5e-9 87.52e-9}

test edges-boundary-inside-first {edges on both window ends, reference inside} -body {
    set shift [edges::largest_shift [square $inside 1.2 95e-9] [square $outside 1.2 95e-9] 41.24e-9 87.51e-9]
    format %.1f [expr {$shift*1e12}]
} -result 12.0

test edges-boundary-outside-first {edges on both window ends, reference outside} -body {
    set shift [edges::largest_shift [square $outside 1.2 95e-9] [square $inside 1.2 95e-9] 41.24e-9 87.51e-9]
    format %.1f [expr {$shift*1e12}]
} -result 12.0

test edges-boundary-paired {a reference edge inside the window pairs with its partner past the end} -body {
    # the last edge moves 4.5 ns, from inside the margin at 91.6 ns to past the window
    set late {10e-9 25e-9 41.25e-9 56.25e-9 72.5e-9 92e-9}
    set shift [edges::largest_shift [square $base 1.2 95e-9] [square $late 1.2 95e-9] 0 91.6e-9]
    format %.1f [expr {$shift*1e12}]
} -result 4500.0

test edges-short-run {a run too short to tell the period fails} -body {
    edges::largest_shift [square {10e-9} 1.2 20e-9] [square {10e-9} 1.2 20e-9] 0 20e-9
} -returnCodes error -match glob -result {*no clock edge*}

test edges-none {a window with no edge fails} -body {
    edges::largest_shift [square $base 1.2 95e-9] [square $base 1.2 95e-9] 0 5e-9
} -returnCodes error -match glob -result {*no clock edge*}

test edges-report {a run folder gives one shift a crystal and delay, and a null between delays} -setup {
    set folder [makeDirectory edges_run]
    write_wave [file join $folder ripple_f32_d0_clean.dat] [square $base 1.2 95e-9]
    write_wave [file join $folder ripple_f32_d0_ripple.dat] [square {10.012e-9 25e-9 41.25e-9 56.25e-9 72.5e-9 87.5e-9} 1.2 95e-9]
    write_wave [file join $folder ripple_f32_d1_clean.dat] [square {10.001e-9 25e-9 41.25e-9 56.25e-9 72.5e-9 87.5e-9} 1.2 95e-9]
    write_wave [file join $folder ripple_f32_d1_ripple.dat] [square {10e-9 25e-9 41.25e-9 56.25e-9 72.5e-9 87.531e-9} 1.2 95e-9]
} -body {
    edges::report $folder 0 95e-9
} -cleanup {
    removeDirectory edges_run
} -result {{shift_ps = 12.000} {shift_ps_f32_d0 = 12.000} {shift_ps = 31.000} {shift_ps_f32_d1 = 31.000} {null_ps_f32 = 1.000}}

test edges-no-null {one delay a crystal gives shifts and no null line} -setup {
    set folder [makeDirectory edges_single]
    write_wave [file join $folder ripple_f32_d0_clean.dat] [square $base 1.2 95e-9]
    write_wave [file join $folder ripple_f32_d0_ripple.dat] [square $base 1.2 95e-9]
} -body {
    edges::report $folder 0 95e-9
} -cleanup {
    removeDirectory edges_single
} -result {{shift_ps = 0.000} {shift_ps_f32_d0 = 0.000}}

test edges-empty-folder {a folder without runs fails} -setup {
    set folder [makeDirectory edges_empty]
} -body {
    edges::report $folder 0 1
} -cleanup {
    removeDirectory edges_empty
} -returnCodes error -match glob -result {edges: no ripple_*_clean.dat*}

cleanupTests
