# Tests of the model bench's own measurements: model/params.py and model/compare.py
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_params_[pid]]
file mkdir $scratch

proc write {name text} {
    set handle [open [file join $::scratch $name] w]
    puts -nonewline $handle $text
    close $handle
    file join $::scratch $name
}

# status and output of a python3 command
proc python {args} {
    set status 0
    if {[catch {exec python3 {*}$args 2>@1} out options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { error $out }
        set status [lindex $code 2]
    }
    list $status $out
}

proc figure {out name} {
    if {![regexp -line "^$name = (\\S+)$" $out -> value]} { error "no $name in: $out" }
    return $value
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance*abs($b)}
}

# pin network of a known circuit: its impedance matrix, then the script's extraction
set network {
import cmath, math, sys
sys.path.insert(0, sys.argv[1])
import params
f = 32e6
w = 2*math.pi*f
c1, c2, cx, gm, g1, g2, gx = 8e-12, 9e-12, 0.1e-12, 2e-3, 4e-6, 30e-6, 1e-6
ya = g1 + 1j*w*(c1 + params.CPAD_AC)
yb = g2 + 1j*w*(c2 + params.CPAD_AC)
yf = gx + 1j*w*(cx + params.C0_AC)
y11, y12, y21, y22 = ya + yf, -yf, gm - yf, yb + yf
det = y11*y22 - y12*y21
z11, z12, z21, z22 = y22/det, -y12/det, -y21/det, y11/det
net = params.pin_network(z11, z21, z12, z22, f)
port = -(z11 - z12 - z21 + z22).real
print("c1 = %.6e" % net["c1"])
print("c2 = %.6e" % net["c2"])
print("cx = %.6e" % net["cx"])
print("g2 = %.6e" % net["g2"])
print("gm = %.6e" % net["gm_ac"].real)
print("rneg = %.6f" % net["rneg"])
print("port = %.6f" % port)
}

test params-network {capacitances, conductances and -R of a known pin network} -body {
    lassign [python -c $network [file join $root model]] status out
    list $status [near [figure $out c1] 8e-12 1e-6] [near [figure $out c2] 9e-12 1e-6] \
        [near [figure $out cx] 0.1e-12 1e-4] [near [figure $out g2] 30e-6 1e-6] \
        [near [figure $out gm] 2e-3 1e-6] [near [figure $out rneg] [figure $out port] 1e-9] \
        [expr {[figure $out rneg] > 0}]
} -result {0 1 1 1 1 1 1 1}

test params-missing-folder {a run folder without its logs is refused} -body {
    file mkdir [file join $scratch empty]
    lassign [python [file join $root model params.py] [file join $scratch empty] [file join $scratch x.par] tt 1.2 27] status out
    list $status [string match "*ac.log is missing*" $out]
} -result {1 1}

test params-ngspice-error {a log with an ngspice error is refused} -body {
    set folder [file join $scratch failed]
    file mkdir $folder
    set handle [open [file join $folder ac.log] w]
    puts $handle "rest h 0.45 0.45 2e-4\nError: measure failed"
    close $handle
    lassign [python [file join $root model params.py] $folder [file join $scratch x.par] tt 1.2 27] status out
    list $status [string match "*ngspice reported*" $out]
} -result {1 1}

test params-garbled-line {a short result line is refused} -body {
    set folder [file join $scratch garbled]
    file mkdir $folder
    set handle [open [file join $folder ac.log] w]
    puts $handle "rest h 0.45 0.45"
    close $handle
    lassign [python [file join $root model params.py] $folder [file join $scratch x.par] tt 1.2 27] status out
    list $status [string match "*has 3 fields, not 4*" $out]
} -result {1 1}

# one dc plane: XIN inner (0, 0.1, 0.2), XOUT outer (0, 0.5); columns XIN iout XIN idd XIN XOUT
proc plane {rows} {
    set text ""
    foreach row $rows { append text [join $row " "] \n }
    return $text
}
set good_plane [plane {
    {0 1e-6 0 2e-6 0 0} {0.1 2e-6 0.1 3e-6 0.1 0} {0.2 3e-6 0.2 4e-6 0.2 0}
    {0 4e-6 0 5e-6 0 0.5} {0.1 5e-6 0.1 6e-6 0.1 0.5} {0.2 6e-6 0.2 7e-6 0.2 0.5}
    {0 7e-6 0 8e-6 0 1.0} {0.1 8e-6 0.1 9e-6 0.1 1.0} {0.2 9e-6 0.2 1e-5 0.2 1.0}
}]

proc read_plane {path} {
    python -c "import sys; sys.path.insert(0, sys.argv\[1\]); import params; vi, vo, iout, idd = params.read_plane(sys.argv\[2\]); print('vi =', vi\[2\], 'vo =', vo\[2\]); print('corner =', iout\[1\]\[2\], idd\[2\]\[0\])" \
        [file join $::root model] $path
}

test params-plane {a dc plane's axes and the value at XOUT row 1, XIN 2} -body {
    lassign [read_plane [write plane.dat $good_plane]] status out
    list $status [regexp {vi = 3 vo = 3} $out] [regexp {corner = 6e-06 8e-06} $out]
} -result {0 1 1}

test params-plane-uneven {a plane whose XOUT steps are uneven is refused} -body {
    set bad [string map {" 1.0\n" " 1.2\n"} $good_plane]
    lassign [read_plane [write uneven.dat $bad]] status out
    list $status [string match "*XOUT steps are not even*" $out]
} -result {1 1}

test params-plane-columns {a plane with a missing column is refused} -body {
    set bad [string map {"0.1 5e-6 0.1 6e-6 0.1 0.5" "0.1 5e-6 0.1 6e-6 0.5"} $good_plane]
    lassign [read_plane [write columns.dat $bad]] status out
    list $status [string match "*5 columns, not 6*" $out]
} -result {1 1}

# compare.py: figures of the model's runs, the parameter file's -R and the recorded swings
proc model_figures {h32 h16 l8 l4 {rneg_h 250} {rneg_l 900}} {
    set text "rneg_h32 = $rneg_h\nrneg_l8 = $rneg_l\n"
    foreach crystal {h32 h16 l8 l4} swing [list $h32 $h16 $l8 $l4] overshoot {1 7 3 2} settle {0.1 0.02 0.3 0.05} {
        append text "swing_$crystal = $swing\novershoot_${crystal}_pct = $overshoot\nsettle_${crystal}_pct = $settle\n"
    }
    return $text
}
set par [write tt.par "corner tt\nrneg_tr_h 200\nrneg_tr_l 1000\n"]
set preset [write preset.inc ".param vs_h32_tt=0.5 vs_h16_tt=0.6 vs_l8_tt=0.5 vs_l4_tt=0.6 vs_h32_ss_cold=0.9\n"]

proc compare {figures {corner tt}} {
    python [file join $::root model compare.py] [write figures.txt $figures] $::par $::preset $corner
}

test compare-rneg {-R error against the transistors: 250 against 200 ohm is 25 %} -body {
    lassign [compare [model_figures 0.5 0.6 0.5 0.6]] status out
    list $status [near [figure $out rneg_err_pct] 25 1e-6] [near [figure $out rneg_l_err_pct] 10 1e-6]
} -result {0 1 1}

test compare-swing-worst {worst swing deviation, -10 % and +12 % in both orders} -body {
    lassign [compare [model_figures 0.45 0.672 0.5 0.6]] status a
    lassign [compare [model_figures 0.56 0.54 0.5 0.6]] status_b b
    list $status $status_b [near [figure $a swing_err_pct] 12 1e-6] [near [figure $b swing_err_pct] 12 1e-6] \
        [near [figure $a swing_h32_dev_pct] -10 1e-6]
} -result {0 0 1 1 1}

test compare-worst-overshoot {largest overshoot and settle figures of the four crystals} -body {
    lassign [compare [model_figures 0.5 0.6 0.5 0.6]] status out
    list $status [figure $out overshoot_pct] [figure $out settle_pct]
} -result {0 7 0.3}

test compare-missing-figure {a crystal whose run printed no swing is refused} -body {
    lassign [compare [string map {"swing_l4 = 0.6\n" ""} [model_figures 0.5 0.6 0.5 0.6]]] status out
    list $status [string match "*printed no swing_l4*" $out]
} -result {1 1}

test compare-garbled {an unreadable figure line is refused} -body {
    lassign [compare "[model_figures 0.5 0.6 0.5 0.6]swing_h32 = 0.5 V\n"] status out
    list $status [string match "*unreadable figure line*" $out]
} -result {1 1}

test compare-unknown-corner {a corner with no recorded swings is refused} -body {
    set other [write ss_hot.par "corner ss_hot\nrneg_tr_h 200\nrneg_tr_l 1000\n"]
    lassign [python [file join $::root model compare.py] [write figures.txt [model_figures 0.5 0.6 0.5 0.6]] \
        $other $::preset ss_hot] status out
    list $status [string match "*no recorded swing of h32, h16, l8, l4 at corner 'ss_hot'*" $out]
} -result {1 1}

test compare-corner-mismatch {a parameter file of another corner is refused} -body {
    lassign [compare [model_figures 0.5 0.6 0.5 0.6] ss_cold] status out
    list $status [string match "*is of corner tt, not ss_cold*" $out]
} -result {1 1}

file delete -force $scratch
cleanupTests
