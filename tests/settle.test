# settle.test - tests of meas/settle.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set meas [file join [file dirname $here] meas]

set tmpbase [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set tmp [file join $tmpbase sabit-settle-[pid]]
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

# out: high over each {rise fall} pair (0.1 ns edges), low elsewhere
proc out_at {t pulses} {
    foreach p $pulses {
        lassign $p r f
        if {$t >= $r && $t <= $f} {
            set v 1.2
            if {$t < $r + 0.1e-9} { set v [expr {1.2 * ($t - $r) / 0.1e-9}] }
            if {$t > $f - 0.1e-9} { set v [expr {1.2 * ($f - $t) / 0.1e-9}] }
            return $v
        }
    }
    return 0.0
}

# wave file: ring = A exp(-(t - t0)/tau) sin(2 pi f (t - t0)) from t0 (tau < 0: growth), plus a ring of
# PREA decaying with PRETAU during the first pulse (what the event itself excites; it must not enter the fit)
proc ring_wave {name A tau f t0 pulses tend {preA 1e-3} {pretau 1} {step 20e-12}} {
    set text [format " %-15s %-15s %-15s\n" time ring v(out)]
    set n [expr {int(round($tend / $step))}]
    set r0 [lindex $pulses 0 0]
    set f0 [lindex $pulses 0 1]
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$i * $step}]
        set ring 0.0
        if {$t >= $r0 && $t < $f0} {
            set ring [expr {$preA * exp(-($t - $r0) / $pretau) * sin(2 * $::PI * 450e6 * ($t - $r0))}]
        }
        if {$t >= $t0} {
            set ring [expr {$ring + $A * exp(-($t - $t0) / $tau) * sin(2 * $::PI * $f * ($t - $t0))}]
        }
        append text [format " %.12e  %.12e  %.12e \n" $t $ring [out_at $t $pulses]]
    }
    return [wfile $name $text]
}

set ns 1e-9
set P1 [list [list 20e-9 40e-9]]

test settle-1 {slow ring (30 ns) above the floor: fitted within 3%, not decayed} -body {
    set w [ring_wave s1.txt 1e-3 30e-9 500e6 40e-9 $P1 200e-9]
    lassign [run settle.tcl $w $VL] st out err
    list $st [near [fig $out tau_ns] 30 0.03] [fig $out ring_decayed] [fig $out settle_pulses]
} -result {0 1 0 1}

test settle-2 {a ring twice as fast reads half the time constant} -body {
    set w [ring_wave s2.txt 1e-3 15e-9 500e6 40e-9 $P1 200e-9]
    lassign [run settle.tcl $w $VL] st out err
    list $st [near [fig $out tau_ns] 15 0.03]
} -result {0 1}

test settle-3 {ring (8 ns) that falls below the floor: decayed, fitted above it within 5%} -body {
    set w [ring_wave s3.txt 1e-3 8e-9 600e6 40e-9 $P1 200e-9]
    lassign [run settle.tcl $w $VL] st out err
    list $st [near [fig $out tau_ns] 8 0.05] [fig $out ring_decayed] [regexp {decayed} $err]
} -result {0 1 1 1}

test settle-4 {fast ring (1 ns, 30 uV): decayed, bound between tau and 1.6 tau} -body {
    set w [ring_wave s4.txt 30e-6 1e-9 500e6 40e-9 $P1 200e-9]
    lassign [run settle.tcl $w $VL] st out err
    set tau [fig $out tau_ns]
    list $st [expr {$tau >= 1.0 && $tau <= 1.6}] [fig $out ring_decayed] [regexp {bound} $err]
} -result {0 1 1 1}

test settle-5 {sign: an inverted ring gives the same time constant} -body {
    set w [ring_wave s5.txt -1e-3 30e-9 500e6 40e-9 $P1 200e-9]
    lassign [run settle.tcl $w $VL] st out err
    list $st [near [fig $out tau_ns] 30 0.03]
} -result {0 1}

test settle-6 {a growing ring fails, naming its growth} -body {
    set w [ring_wave s6.txt 1e-6 -40e-9 500e6 40e-9 $P1 200e-9]
    fails [run settle.tcl $w $VL] {grows with a time constant of 4[0-9]}
} -result {1 1 1}

test settle-7 {the fit starts after the first pulse: a second pulse is counted} -body {
    set w [ring_wave s7.txt 1e-3 30e-9 500e6 40e-9 [list {20e-9 40e-9} {150e-9 160e-9}] 260e-9]
    lassign [run settle.tcl $w $VL] st out err
    list $st [fig $out settle_pulses] [expr {[fig $out tau_ns] > 0}]
} -result {0 2 1}

test settle-8 {out stuck high fails} -body {
    set w [ring_wave s8.txt 1e-3 30e-9 500e6 40e-9 [list {20e-9 300e-9}] 200e-9]
    fails [run settle.tcl $w $VL] {stuck high}
} -result {1 1 1}

test settle-9 {swapped edge: out idling high fails} -body {
    set w [ring_wave s9.txt 1e-3 30e-9 500e6 40e-9 [list {-1e-9 20e-9}] 200e-9]
    fails [run settle.tcl $w $VL] {swapped edge}
} -result {1 1 1}

test settle-10 {truncated waveform fails} -body {
    set w [ring_wave s10.txt 1e-3 30e-9 500e6 40e-9 $P1 60e-9]
    fails [run settle.tcl $w $VL] {truncated}
} -result {1 1 1}

test settle-11 {no output pulse fails} -body {
    set w [ring_wave s11.txt 1e-3 30e-9 500e6 40e-9 [list {300e-9 310e-9}] 200e-9]
    fails [run settle.tcl $w $VL] {no output pulse}
} -result {1 1 1}

test settle-12 {no ring above the floor, during the pulse or after it, fails} -body {
    set w [ring_wave s12.txt 0.5e-6 30e-9 500e6 40e-9 $P1 200e-9 0.5e-6]
    fails [run settle.tcl $w $VL] {no ring to measure}
} -result {1 1 1}

test settle-17 {ring below the floor by the pulse's end: decayed, bound from the pulse's largest window} -body {
    # 300 uV, 1 ns from the rise at 20 ns; largest window 21.05-23.05 ns (~48 uV once its line is removed),
    # first window after the pulse centred at 42.05 ns: bound = 20 ns / ln(48) = 5.2 ns, above the true 1 ns
    set w [ring_wave s17.txt 0.0 30e-9 500e6 40e-9 $P1 200e-9 300e-6 1e-9]
    lassign [run settle.tcl $w $VL] st out err
    set tau [fig $out tau_ns]
    list $st [expr {$tau >= 4.7 && $tau <= 5.7}] [fig $out ring_decayed] [regexp {during the pulse} $err]
} -result {0 1 1 1}

test settle-18 {a ring of 2 ns during the pulse: the bound (20 ns / ln(109)) stays above it} -body {
    set w [ring_wave s18.txt 0.0 30e-9 500e6 40e-9 $P1 200e-9 300e-6 2e-9]
    lassign [run settle.tcl $w $VL] st out err
    set tau [fig $out tau_ns]
    list $st [expr {$tau >= 3.9 && $tau <= 4.7}] [fig $out ring_decayed]
} -result {0 1 1}

test settle-19 {a ring below the floor at the pulse's end that grows above it fails} -body {
    set w [ring_wave s19.txt 0.3e-6 -20e-9 500e6 40e-9 $P1 200e-9]
    fails [run settle.tcl $w $VL] {grows}
} -result {1 1 1}

test settle-20 {slow drift under a decaying ring: the window's line removes it} -body {
    set w [ring_wave s20.txt 1e-3 15e-9 500e6 40e-9 $P1 200e-9]
    # a ramp of 20 uV/ns under the ring
    set fh [open $w r]; set lines [split [read $fh] \n]; close $fh
    set text "[lindex $lines 0]\n"
    foreach line [lrange $lines 1 end] {
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != 3} { continue }
        lassign $f t r o
        append text [format " %.12e  %.12e  %.12e \n" $t [expr {$r + 2e4 * $t}] $o]
    }
    set w [wfile s20b.txt $text]
    lassign [run settle.tcl $w $VL] st out err
    list $st [near [fig $out tau_ns] 15 0.05]
} -result {0 1}

test settle-13 {missing file fails} -body {
    fails [run settle.tcl [file join $tmp nosuch.txt] $VL] {not found}
} -result {1 1 1}

test settle-14 {garbled number fails} -body {
    set w [wfile s14.txt " time ring v(out)\n 0 0 0\n 1e-9 x1e-3 0\n"]
    fails [run settle.tcl $w $VL] {not a finite number}
} -result {1 1 1}

test settle-15 {file without the ring vector fails} -body {
    set w [wfile s15.txt " time v(out)\n 0 0\n 1e-9 0\n"]
    fails [run settle.tcl $w $VL] {no vector 'ring'}
} -result {1 1 1}

test settle-16 {a bad logic level fails} -body {
    set w [ring_wave s16.txt 1e-3 30e-9 500e6 40e-9 $P1 200e-9]
    fails [run settle.tcl $w -1] {not a positive number}
} -result {1 1 1}

file delete -force $tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
