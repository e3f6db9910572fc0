# Tests of benches/pins_table.py on small osc run folders of known values
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pins_test_[pid]]

# one run.log with the meas lines of each case: {xin xout filt} a case
proc write_log {folder cases} {
    file mkdir $folder
    set handle [open [file join $folder run.log] w]
    foreach case $cases {
        lassign $case xin xout filt
        puts $handle "xin_avg             =  $xin from=  4.875760e-06 to=  4.969492e-06"
        puts $handle "xout_avg            =  $xout from=  4.875760e-06 to=  4.969492e-06"
        puts $handle "xin_avg_early       =  0.999 from=  3.000000e-06 to=  3.093756e-06"
        puts $handle "filt_end            =  $filt from=  4.875760e-06 to=  4.969492e-06"
    }
    close $handle
}

# a whole osc folder: every corner's value is its index/100 plus the case's own offset
proc write_folder {} {
    global scratch
    file delete -force $scratch
    set index 0
    foreach corner {tt ss_cold ss_hot ff_cold ff_hot} {
        incr index
        set base [expr {$index/100.0}]
        write_log [file join $scratch $corner] [list \
            [list [expr {$base + 0.30}] [expr {$base + 0.20}] [expr {$base + 0.40}]] \
            [list [expr {$base + 0.31}] [expr {$base + 0.21}] [expr {$base + 0.41}]] \
            [list [expr {$base + 0.32}] [expr {$base + 0.22}] [expr {$base + 0.42}]] \
            [list [expr {$base + 0.33}] [expr {$base + 0.23}] [expr {$base + 0.43}]]]
        write_log [file join $scratch ${corner}_small_c0_1] [list \
            [list [expr {$base + 0.34}] [expr {$base + 0.24}] [expr {$base + 0.44}]] \
            [list [expr {$base + 0.35}] [expr {$base + 0.25}] [expr {$base + 0.45}]]]
    }
}

# run the script: its exit status and what it printed
proc pins {} {
    global python root scratch
    set status 0
    if {[catch {exec $python [file join $root benches pins_table.py] $scratch 2>@1} out options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $out
        }
        set status [lindex $code 2]
    }
    return [list $status $out]
}

proc param {text name} {
    if {![regexp "\[ \]$name=(\[0-9.\]+)" $text -> value]} {
        return missing
    }
    return $value
}

test pins-known {each crystal and corner gets its own XIN, XOUT and FILT, in case order} -setup {
    write_folder
} -body {
    lassign [pins] status text
    list $status [param $text vpi_h32_tt] [param $text vpo_l8_ss_hot] [param $text vpf_l4_ff_hot] \
        [param $text vpi_h16c1_ff_cold] [param $text vpf_l4c1_ss_cold] [param $text vpo_h16_tt]
} -result {0 0.3100 0.2500 0.4800 0.3800 0.4700 0.2200}

test pins-missing {a missing run log fails and names it} -setup {
    write_folder
    file delete -force [file join $scratch ss_hot_small_c0_1]
} -body {
    pins
} -match glob -result {1 {*no run log*ss_hot_small_c0_1*}}

test pins-count {a log with a case too few fails} -setup {
    write_folder
    write_log [file join $scratch ff_cold] {{0.3 0.2 0.4} {0.3 0.2 0.4} {0.3 0.2 0.4}}
} -body {
    pins
} -match glob -result {1 {*holds 3 xin_avg figures, not 4*}}

test pins-garbled {an unreadable figure fails} -setup {
    write_folder
    write_log [file join $scratch tt] {{0.3 0.2 0.4} {0.3 0.2 0.4} {0.3 0.2 0.4} {0.3 0.2x 0.4}}
} -body {
    pins
} -match glob -result {1 {*unreadable figure*}}

test pins-outside {a figure outside the supply fails} -setup {
    write_folder
    write_log [file join $scratch tt] {{0.3 0.2 0.4} {0.3 0.2 0.4} {0.3 0.2 0.4} {0.3 -0.2 0.4}}
} -body {
    pins
} -match glob -result {1 {*outside the supply*}}

file delete -force $scratch
cleanupTests
