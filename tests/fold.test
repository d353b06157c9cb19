# fold.test - tests of layout/fold_fingers.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] layout fold_fingers.tcl]
set case [file join $here cases fingers.spice]
set tmpbase [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set tmp [file join $tmpbase sabit-fold-[pid]]
file mkdir $tmp

proc run {in} {
    set out [file join $::tmp out.spice]
    file delete $out
    exec [info nameofexecutable] $::script $in $out
    set f [open $out]
    set text [read $f]
    close $f
    return $text
}
proc devices {text} { return [regexp -all -inline -line {^XF\d+ .*$} $text] }
proc netlist {name text} {
    set path [file join $::tmp $name]
    set f [open $path w]
    puts $f $text
    close $f
    return $path
}

test fold-1 {three identical fingers, drain and source in either order, become one device of m=3} -body {
    lindex [devices [run $::case]] 0
} -result {XF1 a g b vss sg13_lv_nmos ad=1e-12 as=1e-12 l=5e-07 pd=2e-06 pre_layout=0 ps=2e-06 w=1e-05 m=3}

test fold-2 {a finger with a larger junction on one side folds with its mirror image: the junction follows its terminal} -body {
    lindex [devices [run $::case]] 1
} -result {XF2 a g b vss sg13_lv_nmos ad=1e-12 as=2e-12 l=5e-07 pd=2e-06 pre_layout=0 ps=4e-06 w=1e-05 m=2}

test fold-3 {a finger of another length stays a device of its own, with no m} -body {
    set d [devices [run $::case]]
    list [llength $d] [lindex $d 2]
} -result {3 {XF3 a g b vss sg13_lv_nmos ad=1e-12 as=1e-12 l=1e-06 pd=2e-06 pre_layout=0 ps=2e-06 w=1e-05}}

test fold-4 {every finger is counted once: the m values add up to the fingers given} -body {
    set n 0
    foreach d [devices [run $::case]] {
        if {[regexp {m=(\d+)$} $d -> m]} {incr n $m} else {incr n}
    }
    set n
} -result 6

test fold-5 {capacitors and the subcircuit lines are kept} -body {
    set t [run $::case]
    list [regexp -line {^C0 a vss 1.5f$} $t] [regexp -line {^\.subckt cell a b g vss$} $t] [regexp -line {^\.ends$} $t]
} -result {1 1 1}

test fold-6 {a device that already has m adds its copies to its group} -body {
    devices [run [netlist m.spice ".subckt c a g vss\nX0 a g vss vss sg13_lv_nmos w=1u l=1u m=2\nX1 vss g a vss sg13_lv_nmos w=1u l=1u\n.ends"]]
} -result {{XF1 a g vss vss sg13_lv_nmos l=1e-06 w=1e-06 m=3}}

test fold-7 {fingers on other gates are not folded together} -body {
    llength [devices [run [netlist g.spice ".subckt c a g h vss\nX0 a g vss vss sg13_lv_nmos w=1u l=1u\nX1 a h vss vss sg13_lv_nmos w=1u l=1u\n.ends"]]]
} -result 2

test fold-8 {a garbled number fails} -body {
    run [netlist bad.spice ".subckt c a g vss\nX0 a g vss vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1x0u l=0.5u\n.ends"]
} -returnCodes error -match glob -result {*is not a number*}

test fold-9 {a parameter given twice fails} -body {
    run [netlist twice.spice ".subckt c a g vss\nX0 a g vss vss sg13_lv_nmos w=1u w=2u l=0.5u\n.ends"]
} -returnCodes error -match glob -result {*given twice*}

test fold-10 {a netlist with no MOS device fails} -body {
    run [netlist nomos.spice ".subckt c a vss\nC0 a vss 1f\n.ends"]
} -returnCodes error -match glob -result {*no sg13 MOS device*}

test fold-11 {a missing input fails} -body {
    run [file join $::tmp missing.spice]
} -returnCodes error -match glob -result {*missing.spice*}

file delete -force $tmp
cleanupTests
