# arrivals.test - tcltest suite for model/arrivals.tcl (dark-count arrivals with optical crosstalk)

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] model arrivals.tcl]
source $script

# run the script as the bench does; {status stdout-or-stderr}
proc run_script {args} {
    global script
    set status [catch {exec [info nameofexecutable] $script {*}$args} out]
    return [list $status $out]
}

# the events of a printed file
proc parse {text} {
    set out {}
    foreach line [split $text \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend out [regexp -all -inline {\S+} $line]
    }
    return $out
}

test arrivals-rate-1 {the mean rate of 20,000 arrivals at 200 kHz is within three counting errors} -body {
    set ev [arrivals::events 200e3 20000 0.0 11]
    set rate [expr {20000 / ([lindex $ev end 0] * 1e-9)}]
    # counting error of N Poisson arrivals: 1/sqrt(N), 0.7 %
    expr {abs($rate / 200e3 - 1) < 3.0 / sqrt(20000)}
} -result 1

test arrivals-rate-2 {a rate of 1 MHz gives gaps a fifth as long as 200 kHz (not swapped with the period)} -body {
    set a [arrivals::events 200e3 5000 0.0 3]
    set b [arrivals::events 1e6 5000 0.0 3]
    # the same seed draws the same uniforms: every time scales by exactly 1/5
    expr {abs([lindex $b end 0] / [lindex $a end 0] - 0.2) < 1e-9}
} -result 1

test arrivals-gaps-1 {the gaps are exponential: their standard deviation equals their mean within 3 %} -body {
    set ev [arrivals::events 200e3 20000 0.0 5]
    set last 0.0; set s 0.0; set ss 0.0
    foreach e $ev {
        set g [expr {[lindex $e 0] - $last}]
        set last [lindex $e 0]
        set s [expr {$s + $g}]; set ss [expr {$ss + $g * $g}]
    }
    set mean [expr {$s / 20000}]
    set sd [expr {sqrt($ss / 20000 - $mean * $mean)}]
    list [expr {abs($mean / 5000.0 - 1) < 0.03}] [expr {abs($sd / $mean - 1) < 0.03}]
} -result {1 1}

test arrivals-xtalk-1 {the share of events with crosstalk is XTALK within three binomial errors} -body {
    set ev [arrivals::events 200e3 20000 0.05 7]
    set n 0
    foreach e $ev { if {[lindex $e 1] > 1} { incr n } }
    set p [expr {$n / 20000.0}]
    expr {abs($p - 0.05) < 3 * sqrt(0.05 * 0.95 / 20000)}
} -result 1

test arrivals-xtalk-2 {the branching is geometric: of the events with crosstalk, a share XTALK has more} -body {
    set ev [arrivals::events 200e3 50000 0.2 9]
    set n2 0; set n3 0
    foreach e $ev {
        if {[lindex $e 1] >= 2} { incr n2 }
        if {[lindex $e 1] >= 3} { incr n3 }
    }
    # P(npe >= 3 | npe >= 2) = 0.2; n2 ~ 10,000
    expr {abs($n3 / double($n2) - 0.2) < 3 * sqrt(0.2 * 0.8 / $n2)}
} -result 1

test arrivals-xtalk-3 {no crosstalk gives single photoelectrons only} -body {
    set npes {}
    foreach e [arrivals::events 200e3 2000 0 1] { lappend npes [lindex $e 1] }
    lsort -unique $npes
} -result 1

test arrivals-seed-1 {the same seed gives the same file, another seed another} -body {
    lassign [run_script 200e3 500 0.05 42] s1 a
    lassign [run_script 200e3 500 0.05 42] s2 b
    lassign [run_script 200e3 500 0.05 43] s3 c
    list $s1 $s2 $s3 [expr {$a eq $b}] [expr {$a eq $c}] [llength [parse $a]]
} -result {0 0 0 1 0 500}

test arrivals-file-1 {the printed file rises in time and holds positive integer photoelectron counts} -body {
    lassign [run_script 200e3 2000 0.05 1] status text
    set last -1.0
    set ok 1
    foreach e [parse $text] {
        lassign $e t npe
        if {![string is double -strict $t] || $t <= $last} { set ok 0 }
        if {![string is integer -strict $npe] || $npe < 1} { set ok 0 }
        set last $t
    }
    list $status $ok [string index $text 0]
} -result {0 1 #}

test arrivals-bad-1 {a missing argument fails} -body {
    lassign [run_script 200e3 100 0.05] status msg
    list $status [string match "*usage*" $msg]
} -result {1 1}

test arrivals-bad-2 {a rate that is not a positive number fails} -body {
    set r {}
    foreach rate {abc 0 -5 nan} {
        lassign [run_script $rate 100 0.05 1] status msg
        lappend r $status
    }
    set r
} -result {1 1 1 1}

test arrivals-bad-3 {an event count that is not a positive integer fails} -body {
    set r {}
    foreach n {0 -3 2.5 x} {
        lassign [run_script 200e3 $n 0.05 1] status msg
        lappend r $status
    }
    set r
} -result {1 1 1 1}

test arrivals-bad-4 {a crosstalk probability outside 0 to below 1 fails} -body {
    set r {}
    foreach x {1 1.5 -0.1 y} {
        lassign [run_script 200e3 100 $x 1] status msg
        lappend r $status
    }
    set r
} -result {1 1 1 1}

test arrivals-bad-5 {a seed that is not a non-negative integer fails, and nothing is printed on stdout} -body {
    set status [catch {exec [info nameofexecutable] $script 200e3 100 0.05 -1 2>/dev/null} out]
    # exec's message alone: no line came from stdout
    list $status $out
} -result {1 {child process exited abnormally}}

cleanupTests
