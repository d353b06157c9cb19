# supply_transfer.test - tests of records/supply_transfer.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] records supply_transfer.tcl]

set tmpbase [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set tmp [file join $tmpbase sabit-supply-transfer-[pid]]
file mkdir $tmp

proc wfile {name text} {
    set path [file join $::tmp $name]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

proc slurp {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# run the generator as a program: {exit-status stdout stderr}
proc run {args} {
    set outf [file join $::tmp stdout.txt]
    set errf [file join $::tmp stderr.txt]
    set status [catch {exec [info nameofexecutable] $::script {*}$args > $outf 2> $errf} msg opts]
    if {$status} {
        set ec [dict get $opts -errorcode]
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    return [list $status [slurp $outf] [slurp $errf]]
}

proc fails {result pattern} {
    lassign $result status out err
    list [expr {$status != 0}] [expr {[string trim $out] eq ""}] [regexp -nocase -- $pattern $err]
}

# an AC file as the supply bench writes it, NAME/supply_ac.txt: frequency, h_vv, half_pe_v, N points a
# decade from F0 to F1; HEXPR is |H| as a Tcl expression in f (Hz); ngspice's log NAME/run.log beside it
proc acfile {name hexpr half {f0 1e6} {f1 1e9} {n 50}} {
    file mkdir [file join $::tmp $name]
    wfile [file join $name run.log] "Circuit: supply\nNote: Simulation executed from .control section\n"
    set text [format " %-15s %-15s %-15s\n" frequency h_vv half_pe_v]
    set k1 [expr {int(round($n * log10($f1 / $f0)))}]
    for {set k 0} {$k <= $k1} {incr k} {
        set f [expr {$f0 * pow(10.0, double($k) / $n)}]
        set h [expr $hexpr]
        append text [format " %.10e  %.10e  %.10e \n" $f $h $half]
    }
    return [wfile [file join $name supply_ac.txt] $text]
}

# NAME/supply_ac.txt holding TEXT, with a clean run.log beside it
proc acdir {name text} {
    file mkdir [file join $::tmp $name]
    wfile [file join $name run.log] "Circuit: supply\n"
    return [wfile [file join $name supply_ac.txt] $text]
}

# the CSV's rows (comment and header left out) as lists of numbers
proc csvrows {path} {
    set rows {}
    foreach line [lrange [split [string trim [slurp $path]] \n] 2 end] { lappend rows [split $line ,] }
    return $rows
}

proc near {got want tol} {
    expr {abs($got / double($want) - 1.0) <= $tol}
}

test supply-transfer-1 {known answer: |H| = f/10 MHz, half a pe 7.5 mV; ripple = half pe / |H|} -body {
    set a [acfile a1 {$f / 1e7} 7.5e-3]
    set b [acfile b1 {2.0} 5e-3]
    set csv [file join $tmp t1.csv]
    lassign [run $csv typ $a slow_hot $b] st out err
    set rows [csvrows $csv]
    set head [lindex [split [slurp $csv] \n] 1]
    # 100 MHz is row 100 (two decades at 50 a decade): |H| 10, 0.75 mV at typ; 2 and 2.5 mV at slow_hot
    set r [lindex $rows 100]
    list $st [llength $rows] $head [near [lindex $r 0] 100 1e-6] [near [lindex $r 1] 10 1e-5] \
        [near [lindex $r 2] 0.75 1e-5] [near [lindex $r 3] 2 1e-6] [near [lindex $r 4] 2.5 1e-5] \
        [near [lindex [lindex $rows 0] 2] 75 1e-5] [near [lindex [lindex $rows end] 2] 0.075 1e-5]
} -result {0 151 freq_mhz,h_typ_vv,ripple_half_pe_typ_mv,h_slow_hot_vv,ripple_half_pe_slow_hot_mv 1 1 1 1 1 1 1}

test supply-transfer-2 {the first line is a comment naming the generator and the run} -body {
    set a [acfile a2 {3.0} 7.5e-3]
    set csv [file join $tmp t2.csv]
    lassign [run $csv typ $a] st out err
    set first [lindex [split [slurp $csv] \n] 0]
    list $st [string match "# records/supply_transfer.tcl: signoff sim signoff/sabit.toml supply --corner typ *" $first] \
        [regexp {half a photoelectron 7\.500 mV at typ} $first]
} -result {0 1 1}

test supply-transfer-3 {summary: the largest |H| and the ripple that reaches half a pe there} -body {
    # a peak of 40 V/V at 100 MHz: 7.5 mV / 40 = 0.1875 mV
    set a [acfile a3 {40.0 / (1 + pow(log10($f / 1e8), 2) * 10)} 7.5e-3]
    set csv [file join $tmp t3.csv]
    lassign [run $csv typ $a] st out err
    list $st [regexp {typ: half a photoelectron 7\.500 mV; \|H\| largest 40 V/V at 100 MHz, where 0\.1875 mV} $out]
} -result {0 1}

test supply-transfer-4 {a sweep that stops short of 1 GHz fails and writes nothing} -body {
    set a [acfile a4 {2.0} 7.5e-3 1e6 5e8]
    set csv [file join $tmp t4.csv]
    list {*}[fails [run $csv typ $a] {does not run from}] [file exists $csv]
} -result {1 1 1 0}

test supply-transfer-5 {corners on different frequencies fail} -body {
    set a [acfile a5 {2.0} 7.5e-3]
    set b [acfile b5 {2.0} 7.5e-3 1e6 1e9 20]
    fails [run [file join $tmp t5.csv] typ $a slow_hot $b] {frequencies}
} -result {1 1 1}

test supply-transfer-6 {garbled number fails} -body {
    set a [acdir a6 " frequency h_vv half_pe_v\n 1e6 2 7.5e-3\n 1e7 x 7.5e-3\n 1e9 2 7.5e-3\n"]
    fails [run [file join $tmp t6.csv] typ $a] {not a finite number}
} -result {1 1 1}

test supply-transfer-7 {truncated within a line fails} -body {
    set text [slurp [acfile a7 {2.0} 7.5e-3]]
    set a [acdir a7cut [string range $text 0 end-20]]
    fails [run [file join $tmp t7.csv] typ $a] {columns}
} -result {1 1 1}

test supply-transfer-8 {half a photoelectron that changes within the run fails} -body {
    set a [acdir a8 " frequency h_vv half_pe_v\n 1e6 2 7.5e-3\n 1e7 2 7.4e-3\n 1e9 2 7.5e-3\n"]
    fails [run [file join $tmp t8.csv] typ $a] {not one value}
} -result {1 1 1}

test supply-transfer-9 {|H| of zero fails} -body {
    set a [acfile a9 {$f > 1e8 ? 0.0 : 2.0} 7.5e-3]
    fails [run [file join $tmp t9.csv] typ $a] {not positive}
} -result {1 1 1}

test supply-transfer-10 {a missing run, a missing vector, a bad argument list fail} -body {
    set a [acfile a10 {2.0} 7.5e-3]
    set b [acdir b10 " frequency h_vv\n 1e6 2\n 1e9 2\n"]
    list [fails [run [file join $tmp t10.csv] typ [file join $tmp nosuch.txt]] {not found}] \
        [fails [run [file join $tmp t10.csv] typ $b] {no vector 'half_pe_v'}] \
        [fails [run [file join $tmp t10.csv] typ] {usage}] \
        [fails [run [file join $tmp t10.csv] typ $a typ $a] {twice}]
} -result {{1 1 1} {1 1 1} {1 1 1} {1 1 1}}

test supply-transfer-11 {an ngspice error in the run's log fails} -body {
    set a [acfile a11 {2.0} 7.5e-3]
    wfile [file join a11 run.log] "Circuit: supply\nError: supply: the 1-pe pre-run gave no peak at cin\n"
    fails [run [file join $tmp t11.csv] typ $a] {ngspice: Error}
} -result {1 1 1}

test supply-transfer-12 {a run without its log fails} -body {
    set a [acfile a12 {2.0} 7.5e-3]
    file delete [file join $tmp a12 run.log]
    fails [run [file join $tmp t12.csv] typ $a] {not found}
} -result {1 1 1}

file delete -force $tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
