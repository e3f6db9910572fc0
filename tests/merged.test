# Tests of layout/merged.py on a small netlist in Magic's merged form
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] merged_test_[pid]]
file mkdir $scratch

# run the script: returns its exit status and the lines it wrote
proc merged {source} {
    global python root scratch
    set target [file join $scratch out.spice]
    file delete -force $target
    set status 0
    if {[catch {exec $python [file join $root layout merged.py] $source $target 2>@1} out options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $out
        }
        set status [lindex $code 2]
    }
    set lines {}
    if {[file exists $target]} {
        set handle [open $target]
        set lines [split [string trim [read $handle]] \n]
        close $handle
    }
    return [list $status $lines]
}

proc write_case {name text} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

set input [file join $root tests cases merged_input.spice]

test header {the subcircuit takes the schematic's ports in their order} -body {
    lassign [merged $input] status lines
    list $status [lsearch -inline $lines {.subckt*}]
} -result {0 {.subckt punkel_gm VDD VSS XIN XOUT IBP VCN VCP EN RANGE}}

test floating {both capacitors of the floating net go, the others stay} -body {
    lassign [merged $input] status lines
    list [llength [lsearch -all -inline $lines {C*}]] [llength [lsearch -all -inline $lines {*a_floating#*}]]
} -result {2 0}

test devices {every device stays, with its multiplier} -body {
    lassign [merged $input] status lines
    list [llength [lsearch -all -inline $lines {X*}]] [llength [lsearch -all -inline $lines {*M=8*}]]
} -result {4 1}

test mim-width {the MIM keeps one width} -body {
    lassign [merged $input] status lines
    lsearch -inline $lines {X3 *}
} -result {X3 VDD IBP cap_cmim l=20u w=20u}

test missing {a missing netlist fails} -body {
    lindex [merged [file join $scratch none.spice]] 0
} -result 1

test no-subcircuit {a netlist without punkel_gm fails} -body {
    lindex [merged [write_case empty.spice "* nothing here\n.end"]] 0
} -result 1

test unknown-device {a device line of an unknown model fails} -body {
    lindex [merged [write_case unknown.spice ".subckt punkel_gm VDD VSS XIN XOUT IBP VCN VCP EN RANGE\nX0 A B C D nokit_nmos w=1u l=1u\n.ends"]] 0
} -result 1

test missing-port {an extraction that lost a port label fails} -body {
    lindex [merged [write_case noport.spice ".subckt punkel_gm VDD VSS XIN IBP VCN VCP EN RANGE\nX0 VDD XIN VSS VSS sg13_lv_nmos w=1u l=1u\n.ends"]] 0
} -result 1

set header ".subckt punkel_gm VDD VSS XIN XOUT IBP VCN VCP EN RANGE\nX0 XOUT XIN VSS VSS sg13_lv_nmos w=1u l=1u"

test capacitor-order {capacitors written in either order and numbering come out the same} -body {
    lassign [merged [write_case first.spice "$header\nC0 XOUT VSS 5.0f\nC1 XIN XOUT 0.2f\nC2 VSS XIN 1.5f\n.ends"]] status first
    lassign [merged [write_case second.spice "$header\nC7 XIN VSS 1.5f\nC3 XOUT XIN 0.2f\nC9 VSS XOUT 5.0f\n.ends"]] status second
    list [expr {$first eq $second}] [lsearch -all -inline $first {C*}]
} -result {1 {{C0 VSS XIN 1.5f} {C1 VSS XOUT 5.0f} {C2 XIN XOUT 0.2f}}}

test capacitor-pair {two capacitors on one pair of nets both stay, in a fixed order} -body {
    lassign [merged [write_case pair.spice "$header\nC0 XOUT XIN 0.9f\nC1 XIN XOUT 0.2f\n.ends"]] status lines
    lsearch -all -inline $lines {C*}
} -result {{C0 XIN XOUT 0.2f} {C1 XIN XOUT 0.9f}}

test capacitor-short {a capacitor line with no value fails} -body {
    lindex [merged [write_case short.spice "$header\nC0 XOUT VSS\n.ends"]] 0
} -result 1

file delete -force $scratch
cleanupTests
