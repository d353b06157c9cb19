# trim.test - tests of meas/trim.tcl (the trim search's choice of code) and of benches/trim.tcl's inputs

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root meas trim.tcl]

# "ok" when every number of got is within tol (absolute) of want's, else what differs
proc within {got want tol} {
    if {[llength $got] != [llength $want]} { return "[llength $got] values {$got}, want [llength $want] {$want}" }
    set bad {}
    foreach g $got w $want {
        if {![string is double -strict $g] || !(abs($g - $w) <= $tol)} { lappend bad "$g (want $w)" }
    }
    expr {$bad eq "" ? "ok" : [join $bad ", "]}
}

# a DAC with vthc = rep - code lsb (mV), cin at rest: rows {code vthc cin} for the codes asked
proc dac {codes {rep 260.0} {lsb 1.25} {cin 255.0}} {
    lmap c $codes { list $c [expr {$rep - $c * $lsb}] $cin }
}

# ---------------------------------------------------------------- choose: known answers

# cin 255 mV, peak 18 mV: the trip level must sit at 246 mV; vthc + vos = 246
# vos +0.5: vthc 245.5, code 11.6: code 11 e = +0.75, code 12 e = -0.5 -> 12, -0.5/18
test choose-1.1 {known answer, positive offset} -body {
    within [trim::choose [dac {11 12}] 0.5 18.0] {12 -0.5 -0.0277778} 1e-6
} -result ok

# vos -0.5: vthc 246.5, code 10.8: code 10 e = +1.0, code 11 e = -0.25 -> 11: the offset's sign moves the code
test choose-1.2 {known answer, negative offset} -body {
    within [trim::choose [dac {10 11}] -0.5 18.0] {11 -0.25 -0.0138889} 1e-6
} -result ok

# the peak halved, not doubled: peak 36 puts the trip level at 237 mV, vthc 236.5, code 18.8 -> 19
test choose-1.3 {half the peak, not the peak} -body {
    within [trim::choose [dac {18 19}] 0.5 36.0] {19 -0.25 -0.00694444} 1e-6
} -result ok

# the rows of a whole sweep give the same code as the bracketing pair alone
test choose-1.4 {a whole sweep} -body {
    set codes {}
    for {set c 0} {$c < 64} {incr c} { lappend codes $c }
    within [trim::choose [dac $codes] 0.5 18.0] {12 -0.5 -0.0277778} 1e-6
} -result ok

# ---------------------------------------------------------------- choose: the nearer of the pair, rows in either order

# code 11 e = +0.3, code 12 e = -0.95 -> 11; then code 11 e = +0.95, code 12 e = -0.3 -> 12
test choose-2.1 {the nearer code, ascending rows} -body {
    list [lindex [trim::choose [dac {11 12} 260.0 1.25 255.45] 0.5 18.0] 0] \
         [lindex [trim::choose [dac {11 12} 260.0 1.25 254.8] 0.5 18.0] 0]
} -result {11 12}

test choose-2.2 {the nearer code, descending rows} -body {
    list [lindex [trim::choose [lreverse [dac {11 12} 260.0 1.25 255.45]] 0.5 18.0] 0] \
         [lindex [trim::choose [lreverse [dac {11 12} 260.0 1.25 254.8]] 0.5 18.0] 0]
} -result {11 12}

# each code's own cin counts: code 12's cin 1 mV below code 11's raises its error by 1 mV, to +0.5; with
# code 11's cin it would be -0.5, a bracket
test choose-2.3 {each code's own rest} -body {
    trim::choose [list {11 246.25 255.0} {12 245.0 254.0}] 0.5 18.0
} -returnCodes error -result {no two adjacent codes bracket the target, nor does an end of the range: codes 11, 12}

test choose-2.4 {each code's own rest, bracketed} -body {
    within [trim::choose [list {11 246.25 255.0} {12 245.0 254.0} {13 243.75 254.0}] 0.5 18.0] {12 0.5 0.0277778} 1e-6
} -result ok

# ---------------------------------------------------------------- choose: the ends of the range

# the trip level below the target at code 0 (rep far below cin): code 0, its error printed as it is
test choose-3.1 {code 0 already below the target} -body {
    within [trim::choose [dac {0 1} 240.0] 0.5 18.0] {0 -5.5 -0.305556} 1e-6
} -result ok

# still above the target at the last code
test choose-3.2 {the last code still above the target} -body {
    within [trim::choose [dac {62 63} 330.0] 0.5 18.0] {63 5.75 0.319444} 1e-6
} -result ok

test choose-3.3 {above the target at code 62, 63 not run} -body {
    trim::choose [dac {61 62} 330.0] 0.5 18.0
} -returnCodes error -result {no two adjacent codes bracket the target, nor does an end of the range: codes 61, 62}

# ---------------------------------------------------------------- choose: what must fail

test choose-4.1 {one code, no bracket} -body {
    trim::choose [dac {12}] 0.5 18.0
} -returnCodes error -result {no two adjacent codes bracket the target, nor does an end of the range: codes 12}

test choose-4.2 {a change of sign between codes that are not adjacent} -body {
    trim::choose [dac {10 13}] 0.5 18.0
} -returnCodes error -result {no two adjacent codes bracket the target, nor does an end of the range: codes 10, 13}

test choose-4.3 {a DAC that is not monotonic} -body {
    trim::choose [list {11 246.25 255.0} {12 246.3 255.0}] 0.5 18.0
} -returnCodes error -result {vthc does not fall from code to code at code 12: the DAC is not monotonic}

test choose-4.4 {no peak} -body {
    trim::choose [dac {11 12}] 0.5 0.0
} -returnCodes error -result {peak 0.0: no 1-pe peak}

test choose-4.5 {a negative peak} -body {
    trim::choose [dac {11 12}] 0.5 -18.0
} -returnCodes error -result {peak -18.0: no 1-pe peak}

# ---------------------------------------------------------------- parse

set LOG {Circuit: trim
trim_rest 250.665 252.683 252.154
Note: Dynamic gmin stepping completed
trim_trip 252.094 250.665
trip_vthc           =  2.520939e-01
trim_peak 18.0566
Reset re-loads circuit
trim_code 7 243.902 250.665
trim_code 8 242.528 250.665
}

test parse-1.1 {a search's lines among ngspice's} -body {
    set d [trim::parse $LOG]
    list [dict get $d rest] [dict get $d trip] [dict get $d peak] [dict get $d codes]
} -result {{250.665 252.683 252.154} {252.094 250.665} 18.0566 {{7 243.902 250.665} {8 242.528 250.665}}}

test parse-2.1 {no trip line} -body {
    trim::parse [regsub -line {^trim_trip.*$} $LOG ""]
} -returnCodes error -result {no line trim_trip}

test parse-2.2 {no code line} -body {
    trim::parse [regsub -all -line {^trim_code.*$} $LOG ""]
} -returnCodes error -result {no line trim_code}

test parse-2.3 {a value that is no number} -body {
    trim::parse [string map {"trim_peak 18.0566" "trim_peak nan"} $LOG]
} -returnCodes error -result {line 'trim_peak nan': 'nan' is not a number}

test parse-2.4 {a line cut short} -body {
    trim::parse [string map {"trim_code 8 242.528 250.665" "trim_code 8 242.528"} $LOG]
} -returnCodes error -result {line 'trim_code 8 242.528': 3 numbers wanted}

test parse-2.5 {a code out of range} -body {
    trim::parse [string map {"trim_code 8 " "trim_code 64 "} $LOG]
} -returnCodes error -result {line 'trim_code 64 242.528 250.665': no code 0-63}

test parse-2.6 {a code run twice} -body {
    trim::parse "$LOG\ntrim_code 8 242.528 250.665\n"
} -returnCodes error -result {code 8 was run twice}

test parse-2.7 {two peak lines} -body {
    trim::parse "$LOG\ntrim_peak 18.1\n"
} -returnCodes error -result {two lines trim_peak}

test parse-2.8 {an empty log} -body {
    trim::parse ""
} -returnCodes error -result {no line trim_rest}

# ---------------------------------------------------------------- the bench outside signoff

test bench-1.1 {benches/trim.tcl run without signoff fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach {k v} $saved { unset ::env($k) }
    set status [catch {exec [info nameofexecutable] [file join $root benches trim.tcl] 2>@1} out]
    foreach {k v} $saved { set ::env($k) $v }
    list $status [regexp {SIGNOFF_DIR is not set} $out]
} -result {1 1}

cleanupTests
