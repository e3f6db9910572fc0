# Tests of the pull bench's phasor and edge swing.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches phasor.tcl]

set cases [file join [file dirname [info script]] cases]
set pi [expr {acos(-1)}]

# A 16 MHz carrier of 0.5 V plus extra sines {frequency amplitude phase}, 0.25 ns step over 1 us.
proc wave {extras {step 0.25e-9} {stop 1e-6}} {
    global pi
    set samples {}
    for {set i 0} {$i*$step < $stop - 1e-15} {incr i} {
        set time [expr {$i*$step}]
        set value [expr {0.5*sin(2*$pi*16e6*$time)}]
        foreach {frequency amplitude phase} $extras {
            set value [expr {$value + $amplitude*sin(2*$pi*$frequency*$time + $phase)}]
        }
        lappend samples [list $time $value]
    }
    return $samples
}

proc write_wave {path samples} {
    set handle [open $path w]
    puts $handle " time            port"
    foreach sample $samples {
        puts $handle [format " %.9e %.9e" {*}$sample]
    }
    close $handle
}

test phasor-known {1 mV at 20 MHz on a 0.5 V, 16 MHz carrier} -body {
    format %.4f [expr {[phasor::amplitude [wave {}] [wave {20e6 1e-3 0.7}] 20e6 0 1e-6]*1e3}]
} -result 1.0000

test phasor-double {2 mV reads twice as much} -body {
    format %.4f [expr {[phasor::amplitude [wave {}] [wave {20e6 2e-3 -1.1}] 20e6 0 1e-6]*1e3}]
} -result 2.0000

test phasor-either-order {swapping the runs keeps the amplitude} -body {
    set one [phasor::amplitude [wave {}] [wave {20e6 1.5e-3 0.3}] 20e6 0 1e-6]
    set two [phasor::amplitude [wave {20e6 1.5e-3 0.3}] [wave {}] 20e6 0 1e-6]
    list [format %.4f [expr {$one*1e3}]] [format %.4f [expr {$two*1e3}]]
} -result {1.5000 1.5000}

test phasor-other-tones {4 and 36 MHz products and the carrier stay out of the 20 MHz figure} -body {
    set value [phasor::amplitude [wave {}] [wave {4e6 5e-3 0.2 36e6 5e-3 1.0 16e6 0.01 0.5}] 20e6 0 1e-6]
    expr {$value < 1e-7}
} -result 1

test phasor-window {a window of no whole number of periods fails} -body {
    phasor::amplitude [wave {}] [wave {20e6 1e-3 0}] 20e6 0 0.97e-6
} -returnCodes error -match glob -result {*not a whole number*}

test phasor-grids {runs of equal length on different time grids fail} -body {
    phasor::amplitude [wave {} 0.25e-9] [wave {} 0.2e-9 0.8e-6] 20e6 0 0.5e-6
} -returnCodes error -match glob -result {*time grids differ*}

test phasor-lengths {runs of different length fail} -body {
    phasor::amplitude [wave {} 0.25e-9] [wave {} 0.25e-9 0.9e-6] 20e6 0 0.5e-6
} -returnCodes error -match glob -result {*samples against*}

# The rippled run after a supply step, over 1 to 2 us: the oscillation of wave, a 20 MHz tone of
# amplitude tone, a mean drifting by 6 mV/us with a bend, and a 16 MHz difference growing from
# 1.1 to 3.5 mV (as seen on the pull bench at the slow corners).
proc stepped {tone {phase 0.4}} {
    global pi
    set samples {}
    foreach sample [wave {} 0.25e-9 2e-6] {
        lassign $sample time value
        set x [expr {($time - 1.5e-6)/1e-6}]
        set drift [expr {0.006*$x - 0.004*$x*$x}]
        set grow [expr {2.3e-3 + 2.4e-3*$x + 0.5e-3*$x*$x}]
        set value [expr {$value + $drift + $grow*sin(2*$pi*16e6*$time + 0.9)
                         + $tone*sin(2*$pi*20e6*$time + $phase)}]
        lappend samples [list $time $value]
    }
    return $samples
}

test phasor-fit-known {20 uV at 20 MHz read through the drift and the growing 16 MHz difference} -body {
    set fit [phasor::fitted [wave {} 0.25e-9 2e-6] [stepped 20e-6] 20e6 16e6 1e-6 2e-6]
    set sum [phasor::amplitude [wave {} 0.25e-9 2e-6] [stepped 20e-6] 20e6 1e-6 2e-6]
    list [format %.2f [expr {$fit*1e6}]] [expr {$sum > 40e-6}]
} -result {20.00 1}

test phasor-fit-double {40 uV reads twice as much, at another phase} -body {
    format %.2f [expr {[phasor::fitted [wave {} 0.25e-9 2e-6] [stepped 40e-6 -2.0] 20e6 16e6 1e-6 2e-6]*1e6}]
} -result 40.00

test phasor-fit-either-order {swapping the runs keeps the fitted amplitude} -body {
    set one [phasor::fitted [wave {} 0.25e-9 2e-6] [stepped 30e-6] 20e6 16e6 1e-6 2e-6]
    set two [phasor::fitted [stepped 30e-6] [wave {} 0.25e-9 2e-6] 20e6 16e6 1e-6 2e-6]
    list [format %.2f [expr {$one*1e6}]] [format %.2f [expr {$two*1e6}]]
} -result {30.00 30.00}

test phasor-fit-plain {with nothing else in the difference the fit reads as the plain sum} -body {
    set fit [phasor::fitted [wave {}] [wave {20e6 1e-3 0.7 4e6 5e-3 0.2 36e6 5e-3 1.0}] 20e6 16e6 0 1e-6]
    set sum [phasor::amplitude [wave {}] [wave {20e6 1e-3 0.7 4e6 5e-3 0.2 36e6 5e-3 1.0}] 20e6 0 1e-6]
    list [format %.4f [expr {$fit*1e3}]] [format %.4f [expr {$sum*1e3}]]
} -result {1.0000 1.0000}

test phasor-fit-carrier {a tone at the carrier's own frequency can't be told apart, and fails} -body {
    phasor::fitted [wave {}] [wave {20e6 1e-3 0}] 16e6 16e6 0 1e-6
} -returnCodes error -match glob -result {*singular*}

test phasor-fit-short {a window of a few samples fails} -body {
    phasor::fitted [wave {}] [wave {20e6 1e-3 0}] 20e6 16e6 0 5e-9
} -returnCodes error -match glob -result {*only 20 samples*}

test phasor-fit-grids {runs on different time grids fail} -body {
    phasor::fitted [wave {} 0.25e-9] [wave {} 0.2e-9 0.8e-6] 20e6 16e6 0 0.5e-6
} -returnCodes error -match glob -result {*time grids differ*}

test phasor-edge-known {1 mV on a 20 MHz crystal (8 fF, 7.75 pF load) at 1 V swing, 20 ppm} -body {
    format %.1f [expr {[phasor::edge_swing 1e-3 20e6 8e-15 7.75e-12 1.0 20]*1e12}]
} -result 410.7

test phasor-edge-swing {twice the swing halves the edge swing, twice the offset too} -body {
    list [format %.2f [expr {[phasor::edge_swing 1e-3 20e6 8e-15 7.75e-12 2.0 20]*1e12}]] \
         [format %.2f [expr {[phasor::edge_swing 1e-3 20e6 8e-15 7.75e-12 1.0 40]*1e12}]]
} -result {205.36 205.36}

test phasor-edge-bad {a swing of zero fails} -body {
    phasor::edge_swing 1e-3 20e6 8e-15 7.75e-12 0 20
} -returnCodes error -match glob -result {*must be positive*}

test phasor-missing {a missing waveform fails} -body {
    phasor::read_wave [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {phasor: no waveform file *}

test phasor-garbled {a garbled line fails} -body {
    phasor::read_wave [file join $cases phasor_garbled.dat]
} -returnCodes error -match glob -result {*line 4 is not two numbers*}

test phasor-columns {a file with more than one vector fails} -body {
    phasor::read_wave [file join $cases phasor_three_columns.dat]
} -returnCodes error -match glob -result {*not time and one vector*}

test phasor-report {a run folder gives the port figure and both edge swings} -setup {
    set folder [makeDirectory phasor_run]
    write_wave [file join $folder pull_clean.dat] [wave {}]
    write_wave [file join $folder pull_ripple.dat] [wave {20e6 1e-3 0.4}]
    set handle [open [file join $folder run.log] w]
    puts $handle "swing20_v = 2.0\nv20_rest_uv = 500"
    close $handle
} -body {
    phasor::report $folder 0 1e-6
} -cleanup {
    removeDirectory phasor_run
} -result {{v20_uv = 1000.000} {v20_sum_uv = 1000.000} {edge_20ppm_sum_ps = 205.361} {port_db = -36.08} {edge_20ppm_ps = 205.361} {edge_20ppm_rest_ps = 102.681}}

test phasor-report-unlogged {a run.log without the swing fails} -setup {
    set folder [makeDirectory phasor_unlogged]
    write_wave [file join $folder pull_clean.dat] [wave {}]
    write_wave [file join $folder pull_ripple.dat] [wave {}]
    set handle [open [file join $folder run.log] w]
    puts $handle "v20_rest_uv = 500"
    close $handle
} -body {
    phasor::report $folder 0 1e-6
} -cleanup {
    removeDirectory phasor_unlogged
} -returnCodes error -match glob -result {*no figure swing20_v*}

cleanupTests
