# merge.test - tests of layout/merge_fingers.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] layout merge_fingers.tcl]
set case [file join $here cases fingers.spice]
set tmpbase [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set tmp [file join $tmpbase sabit-merge-[pid]]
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

test merge-1 {three fingers become one device of ng 3 with total width and summed junctions} -body {
    set d [devices [run $::case]]
    lindex $d 0
} -match regexp -result {^XF1 a g b vss sg13_lv_nmos w=3e-05 l=5e-07 ng=3 ad=3e-12 as=4e-12 pd=6e-06 ps=8e-06 pre_layout=0$}

test merge-2 {a finger of another length stays a device of its own} -body {
    set d [devices [run $::case]]
    list [llength $d] [lindex $d 1]
} -result {2 {XF2 a g b vss sg13_lv_nmos w=1e-05 l=1e-06 ng=1 ad=1e-12 as=1e-12 pd=2e-06 ps=2e-06 pre_layout=0}}

test merge-3 {capacitors and the subcircuit lines are kept} -body {
    set t [run $::case]
    list [regexp -line {^C0 a vss 1.5f$} $t] [regexp -line {^\.subckt cell a b g vss$} $t] [regexp -line {^\.ends$} $t]
} -result {1 1 1}

test merge-4 {a garbled number fails} -body {
    set f [open [file join $::tmp bad.spice] w]
    puts $f ".subckt c a g vss\nX0 a g vss vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1x0u l=0.5u\n.ends"
    close $f
    run [file join $::tmp bad.spice]
} -returnCodes error -match glob -result {*is not a number*}

test merge-5 {a netlist with no MOS device fails} -body {
    set f [open [file join $::tmp nomos.spice] w]
    puts $f ".subckt c a vss\nC0 a vss 1f\n.ends"
    close $f
    run [file join $::tmp nomos.spice]
} -returnCodes error -match glob -result {*no sg13 MOS device*}

test merge-6 {a missing input fails} -body {
    run [file join $::tmp missing.spice]
} -returnCodes error -match glob -result {*missing.spice*}

file delete -force $tmp
cleanupTests
