# Tests of layout/rules.py on small generated layouts with known margins
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set cases [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rules_test_[pid]]
file mkdir $cases
exec $python [file join $root tests cases rules_layouts.py] $cases

# run the script on one case: returns its exit status and its figures as a dict
proc rules {name} {
    global python root cases
    set path [expr {[file pathtype $name] eq "absolute" ? $name : [file join $cases $name.gds]}]
    set status 0
    if {[catch {exec $python [file join $root layout rules.py] $path 2>@1} out options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $out
        }
        set status [lindex $code 2]
    }
    set figures [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (-?[0-9.]+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return [list $status $figures]
}

proc near {value expected {tolerance 0.004}} {
    expr {abs($value - $expected) <= $tolerance}
}

test lu-pass {N+ reaching 19.9 um from its tie leaves 0.1 um} -body {
    lassign [rules lu_pass] status figures
    list $status [near [dict get $figures lu_b_margin_um] 0.1]
} -result {0 1}

test lu-fail {N+ reaching 20.1 um from its tie fails by 0.1 um} -body {
    lassign [rules lu_fail] status figures
    list $status [near [dict get $figures lu_b_margin_um] -0.1]
} -result {1 1}

test lu-diagonal {distance is straight-line, not along the axes} -body {
    lassign [rules lu_diagonal] status figures
    list $status [near [dict get $figures lu_b_margin_um] [expr {20.0 - 14.0 * sqrt(2.0)}]]
} -result {0 1}

test lu-worst-both-orders {the farther of two N+ areas sets the margin in either order} -body {
    lassign [rules lu_two_near_first] first_status first
    lassign [rules lu_two_far_first] second_status second
    list $first_status $second_status [near [dict get $first lu_b_margin_um] 0.05] \
        [near [dict get $second lu_b_margin_um] 0.05]
} -result {0 0 1 1}

test lu-well {N+ in a well and p+ without a contact are not counted} -body {
    lassign [rules lu_well] status figures
    list $status [near [dict get $figures lu_b_margin_um] 6.0]
} -result {0 1}

test m1-pass {0.23 um beside a 0.4 um Metal1 line} -body {
    lassign [rules m1_pass] status figures
    list $status [near [dict get $figures m1_wide_margin_um] 0.01 0.002]
} -result {0 1}

test m1-fail {0.21 um beside a 0.4 um Metal1 line} -body {
    lassign [rules m1_fail] status figures
    list $status [near [dict get $figures m1_wide_margin_um] -0.01 0.002]
} -result {1 1}

test m1-exempt {narrow pairs and runs under 1 um are not wide-line spacings} -body {
    lassign [rules m1_exempt] status figures
    list $status [dict get $figures m1_wide_margin_um]
} -result {0 5.000}

test mx-pass {0.25 um beside a 0.5 um Metal3 line} -body {
    lassign [rules mx_pass] status figures
    list $status [near [dict get $figures mx_wide_margin_um] 0.01 0.002]
} -result {0 1}

test mx-fail {0.23 um beside a 0.5 um Metal3 line} -body {
    lassign [rules mx_fail] status figures
    list $status [near [dict get $figures mx_wide_margin_um] -0.01 0.002]
} -result {1 1}

test mx10-pass {0.61 um beside an 11 um Metal2 plate over 12 um} -body {
    lassign [rules mx10_pass] status figures
    list $status [near [dict get $figures m_wide10_margin_um] 0.01 0.002] \
        [near [dict get $figures mx_wide_margin_um] 0.37 0.002]
} -result {0 1 1}

test mx10-fail-both-sides {0.59 um beside the plate fails with the plate below or above} -body {
    lassign [rules mx10_fail] first_status first
    lassign [rules mx10_fail_swapped] second_status second
    list $first_status $second_status [near [dict get $first m_wide10_margin_um] -0.01 0.002] \
        [near [dict get $second m_wide10_margin_um] -0.01 0.002]
} -result {1 1 1 1}

test tm2-pass {5.05 um beside a 6 um TopMetal2 line over 60 um} -body {
    lassign [rules tm2_pass] status figures
    list $status [near [dict get $figures tm2_wide_margin_um] 0.05 0.002]
} -result {0 1}

test tm2-fail {4.95 um beside a 6 um TopMetal2 line over 60 um} -body {
    lassign [rules tm2_fail] status figures
    list $status [near [dict get $figures tm2_wide_margin_um] -0.05 0.002]
} -result {1 1}

test missing {a missing GDS fails and prints no figure} -body {
    rules [file join $cases missing.gds]
} -result {2 {}}

test garbled {a file that is no GDS fails} -setup {
    set path [file join $cases garbled.gds]
    set channel [open $path w]
    puts $channel "HEADER 600\nBGNLIB"
    close $channel
} -body {
    rules $path
} -result {2 {}}

test truncated {a GDS cut short fails} -setup {
    set path [file join $cases truncated.gds]
    set source [open [file join $cases tm2_pass.gds] rb]
    set data [read $source]
    close $source
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2}]]
    close $channel
} -body {
    rules $path
} -result {2 {}}

file delete -force $cases
cleanupTests
