# ripple.test - tests of meas/ripple.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set meas [file join [file dirname $here] meas]

set tmpbase [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set tmp [file join $tmpbase sabit-ripple-[pid]]
file mkdir $tmp

proc wfile {name text} {
    set path [file join $::tmp $name]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# run a meas script as a program: {exit-status stdout stderr}
proc run {script args} {
    set outf [file join $::tmp stdout.txt]
    set errf [file join $::tmp stderr.txt]
    set status [catch {exec [info nameofexecutable] [file join $::meas $script] {*}$args > $outf 2> $errf} msg opts]
    if {$status} {
        set ec [dict get $opts -errorcode]
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    set fh [open $outf r]; set out [read $fh]; close $fh
    set fh [open $errf r]; set err [read $fh]; close $fh
    return [list $status $out $err]
}

proc fig {out name} {
    if {[regexp -line "^$name = (\\S+)\$" $out -> v]} { return $v }
    return none
}

proc near {got want tol} {
    expr {$got ne "none" && abs($got / $want - 1.0) <= $tol}
}

proc fails {result pattern} {
    lassign $result status out err
    list [expr {$status != 0}] [expr {[string trim $out] eq ""}] [regexp -nocase -- $pattern $err]
}

set VL 1.2
set PI [expr {acos(-1)}]

# wave file: cin_vth = M + A sin(2 pi f t); out high (0.1 ns edges) wherever cin_vth < 0, or from 0 if HIGH0
proc rwave {name M A f tend {high0 0} {step 20e-12}} {
    set text [format " %-15s %-15s %-15s\n" time cin_vth v(out)]
    set n [expr {int(round($tend / $step))}]
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$i * $step}]
        set d [expr {$M + $A * sin(2 * $::PI * $f * $t)}]
        set o [expr {($d < 0 || ($high0 && $t < 5e-9)) ? 1.2 : 0.0}]
        append text [format " %.12e  %.12e  %.12e \n" $t $d $o]
    }
    return [wfile $name $text]
}

test ripple-1 {ripple inside the threshold: no pulse, amplitude and margin exact} -body {
    set w [rwave r1.txt 9e-3 3e-3 100e6 100e-9]
    lassign [run ripple.tcl $VL $w] st out err
    list $st [fig $out ripple_pulses] [near [fig $out ripple_cin_mv] 3 0.01] [near [fig $out ripple_margin_mv] 6 0.01]
} -result {0 0 1 1}

test ripple-2 {ripple across the threshold: one pulse a period, negative margin} -body {
    set w [rwave r2.txt 9e-3 12e-3 100e6 100e-9]
    lassign [run ripple.tcl $VL $w] st out err
    list $st [fig $out ripple_pulses] [near [fig $out ripple_cin_mv] 12 0.01] [near [fig $out ripple_margin_mv] -3 0.02]
} -result {0 10 1 1}

test ripple-3 {several runs: pulses add, the worst ripple and margin are taken} -body {
    set a [rwave r3a.txt 9e-3 3e-3 50e6 100e-9]
    set b [rwave r3b.txt 9e-3 12e-3 100e6 100e-9]
    lassign [run ripple.tcl $VL $a $b] st out err
    list $st [fig $out ripple_pulses] [near [fig $out ripple_cin_mv] 12 0.01] [near [fig $out ripple_margin_mv] -3 0.02]
} -result {0 10 1 1}

test ripple-4 {the same runs in the other order give the same worst} -body {
    set a [rwave r4a.txt 9e-3 3e-3 50e6 100e-9]
    set b [rwave r4b.txt 9e-3 12e-3 100e6 100e-9]
    lassign [run ripple.tcl $VL $b $a] st out err
    list $st [fig $out ripple_pulses] [near [fig $out ripple_cin_mv] 12 0.01] [near [fig $out ripple_margin_mv] -3 0.02]
} -result {0 10 1 1}

test ripple-5 {swapped edge: out high at the start fails} -body {
    set w [rwave r5.txt 9e-3 3e-3 100e6 100e-9 1]
    fails [run ripple.tcl $VL $w] {swapped edge}
} -result {1 1 1}

test ripple-6 {a missing run fails, even beside a good one} -body {
    set w [rwave r6.txt 9e-3 3e-3 100e6 100e-9]
    fails [run ripple.tcl $VL $w [file join $tmp nosuch.txt]] {not found}
} -result {1 1 1}

test ripple-7 {garbled number fails} -body {
    set w [wfile r7.txt " time cin_vth v(out)\n 0 9e-3 0\n 1e-9 nan 0\n"]
    fails [run ripple.tcl $VL $w] {not a finite number}
} -result {1 1 1}

test ripple-8 {file without cin_vth fails} -body {
    set w [wfile r8.txt " time v(out)\n 0 0\n 1e-9 0\n"]
    fails [run ripple.tcl $VL $w] {no vector 'cin_vth'}
} -result {1 1 1}

test ripple-9 {no wave file fails} -body {
    fails [run ripple.tcl $VL] {usage}
} -result {1 1 1}

test ripple-10 {a bad logic level fails} -body {
    set w [rwave r10.txt 9e-3 3e-3 100e6 100e-9]
    fails [run ripple.tcl x $w] {not a positive number}
} -result {1 1 1}

file delete -force $tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
