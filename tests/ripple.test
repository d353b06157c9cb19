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

# wave file from 0 to TEND in steps of STEP: cin_vth = DEXPR and v(out) = OEXPR (Tcl expressions in t),
# with the window columns win_from = FROM and win_to = TO
proc wwave {name tend from to dexpr oexpr {step 20e-12}} {
    set text [format " %-15s %-15s %-15s %-15s %-15s\n" time cin_vth v(out) win_from win_to]
    set n [expr {int(round($tend / $step))}]
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$i * $step}]
        set d [expr $dexpr]
        set o [expr $oexpr]
        append text [format " %.12e  %.12e  %.12e  %.12e  %.12e \n" $t $d $o $from $to]
    }
    return [wfile $name $text]
}

# ripple run: cin_vth = M + A sin(2 pi f t) from 0 to TEND, window FROM..TEND; out = VL/2 - 100 cin_vth
# clipped to 0..VL, so out is high exactly where cin_vth < 0
proc rwave {name M A f tend {from 20e-9}} {
    set d "$M + $A * sin(2 * $::PI * $f * \$t)"
    set o "min($::VL, max(0.0, $::VL / 2.0 - 100.0 * ($d)))"
    return [wwave $name $tend $from $tend $d $o]
}

# out from a list of pulses {rise fall ...} (fall "" = high to the end), 0.1 ns linear edges centred on
# each time, so the crossings of VL/2 are those times exactly; cin_vth a steady 9 mV
proc tcl::mathfunc::ramp {t e} { expr {min(1.0, max(0.0, ($t - $e) / 0.1e-9 + 0.5))} }
proc pwave {name tend from to pulses} {
    set o "0.0"
    foreach {r f} $pulses {
        append o " + $::VL * ramp(\$t, $r)"
        if {$f ne ""} { append o " - $::VL * ramp(\$t, $f)" }
    }
    return [wwave $name $tend $from $to 9e-3 $o]
}

# the share of each period where M + A sin < 0: (pi - 2 asin(M/A)) / (2 pi)
proc below {M A} { expr {($::PI - 2 * asin(double($M) / $A)) / (2 * $::PI)} }

test ripple-1 {ripple inside the threshold: no pulse, never high, amplitude and margin exact} -body {
    set w [rwave r1.txt 9e-3 3e-3 100e6 120e-9]
    lassign [run ripple.tcl $VL $w] st out err
    list $st [fig $out ripple_pulses] [fig $out ripple_high_frac] [near [fig $out ripple_cin_mv] 3 0.01] \
        [near [fig $out ripple_margin_mv] 6 0.01]
} -result {0 0 0 1 1}

test ripple-2 {ripple across the threshold: one pulse a period in the window, high for the known share} -body {
    # window 20-120 ns: ten periods at 100 MHz; the two pulses before 20 ns stay outside
    set w [rwave r2.txt 9e-3 12e-3 100e6 120e-9]
    lassign [run ripple.tcl $VL $w] st out err
    list $st [fig $out ripple_pulses] [near [fig $out ripple_high_frac] [below 9 12] 0.01] \
        [near [fig $out ripple_cin_mv] 12 0.01] [near [fig $out ripple_margin_mv] -3 0.02]
} -result {0 10 1 1 1}

test ripple-3 {fraction, known answer: pulses of 15 and 10 ns in a 100 ns window, one before it} -body {
    set w [pwave r3.txt 120e-9 20e-9 120e-9 {5e-9 10e-9 30e-9 45e-9 70e-9 80e-9}]
    lassign [run ripple.tcl $VL $w] st out err
    list $st [fig $out ripple_pulses] [near [fig $out ripple_high_frac] 0.25 0.001]
} -result {0 2 1}

test ripple-4 {latched output: high from 40 ns to the end reads as one pulse and high for 0.8 of the window} -body {
    set w [pwave r4.txt 120e-9 20e-9 120e-9 {40e-9 {}}]
    lassign [run ripple.tcl $VL $w] st out err
    list $st [fig $out ripple_pulses] [near [fig $out ripple_high_frac] 0.8 0.001]
} -result {0 1 1}

test ripple-5 {several runs: pulses add, the worst fraction, ripple and margin are taken} -body {
    set a [pwave r5a.txt 120e-9 20e-9 120e-9 {40e-9 {}}]
    set b [rwave r5b.txt 9e-3 12e-3 100e6 120e-9]
    set c [pwave r5c.txt 120e-9 20e-9 120e-9 {30e-9 45e-9 70e-9 80e-9}]
    lassign [run ripple.tcl $VL $a $b $c] st out err
    list $st [fig $out ripple_pulses] [near [fig $out ripple_high_frac] 0.8 0.001] \
        [near [fig $out ripple_cin_mv] 12 0.01] [near [fig $out ripple_margin_mv] -3 0.02]
} -result {0 13 1 1 1}

test ripple-6 {the same runs in the other order give the same worst} -body {
    set a [pwave r6a.txt 120e-9 20e-9 120e-9 {40e-9 {}}]
    set b [rwave r6b.txt 9e-3 12e-3 100e6 120e-9]
    set c [pwave r6c.txt 120e-9 20e-9 120e-9 {30e-9 45e-9 70e-9 80e-9}]
    lassign [run ripple.tcl $VL $c $b $a] st out err
    list $st [fig $out ripple_pulses] [near [fig $out ripple_high_frac] 0.8 0.001] \
        [near [fig $out ripple_cin_mv] 12 0.01] [near [fig $out ripple_margin_mv] -3 0.02]
} -result {0 13 1 1 1}

test ripple-7 {out high at the window's start fails} -body {
    set w [pwave r7.txt 120e-9 20e-9 120e-9 {15e-9 30e-9}]
    fails [run ripple.tcl $VL $w] {high at the window's start}
} -result {1 1 1}

test ripple-8 {truncated: a run that ends before its window's end fails} -body {
    set w [pwave r8.txt 100e-9 20e-9 120e-9 {40e-9 {}}]
    fails [run ripple.tcl $VL $w] {truncated}
} -result {1 1 1}

test ripple-9 {truncated within a line fails} -body {
    set w [pwave r9.txt 30e-9 20e-9 30e-9 {}]
    set fh [open $w r]; set text [read $fh]; close $fh
    set w [wfile r9cut.txt [string range $text 0 end-30]]
    fails [run ripple.tcl $VL $w] {columns}
} -result {1 1 1}

test ripple-10 {a missing run fails, even beside a good one} -body {
    set w [rwave r10.txt 9e-3 3e-3 100e6 120e-9]
    fails [run ripple.tcl $VL $w [file join $tmp nosuch.txt]] {not found}
} -result {1 1 1}

test ripple-11 {garbled number fails} -body {
    set w [wfile r11.txt " time cin_vth v(out) win_from win_to\n 0 9e-3 0 0 2e-9\n 1e-9 nan 0 0 2e-9\n 2e-9 9e-3 0 0 2e-9\n"]
    fails [run ripple.tcl $VL $w] {not a finite number}
} -result {1 1 1}

test ripple-12 {file without cin_vth fails} -body {
    set w [wfile r12.txt " time v(out) win_from win_to\n 0 0 0 1e-9\n 1e-9 0 0 1e-9\n"]
    fails [run ripple.tcl $VL $w] {no vector 'cin_vth'}
} -result {1 1 1}

test ripple-13 {file without its window fails} -body {
    set w [wfile r13.txt " time cin_vth v(out)\n 0 9e-3 0\n 1e-9 9e-3 0\n"]
    fails [run ripple.tcl $VL $w] {no vector 'win_from'}
} -result {1 1 1}

test ripple-14 {a window that changes within the run fails} -body {
    set w [wfile r14.txt " time cin_vth v(out) win_from win_to\n 0 9e-3 0 0 2e-9\n 1e-9 9e-3 0 1e-9 2e-9\n 2e-9 9e-3 0 0 2e-9\n"]
    fails [run ripple.tcl $VL $w] {not one value}
} -result {1 1 1}

test ripple-15 {an empty window fails} -body {
    set w [wfile r15.txt " time cin_vth v(out) win_from win_to\n 0 9e-3 0 2e-9 1e-9\n 1e-9 9e-3 0 2e-9 1e-9\n 2e-9 9e-3 0 2e-9 1e-9\n"]
    fails [run ripple.tcl $VL $w] {empty}
} -result {1 1 1}

test ripple-16 {no wave file fails} -body {
    fails [run ripple.tcl $VL] {usage}
} -result {1 1 1}

test ripple-17 {a bad logic level fails} -body {
    set w [rwave r17.txt 9e-3 3e-3 100e6 120e-9]
    fails [run ripple.tcl x $w] {not a positive number}
} -result {1 1 1}

file delete -force $tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
