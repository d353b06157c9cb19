# trim.tcl - the threshold code of one mismatch sample from its trim search (benches/trim.sp)

namespace eval trim {
    # the DAC's codes
    variable CODES 64
}

# a finite number, or an error naming what it is
proc trim::number {value what} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        error "$what: '$value' is not a number"
    }
    return $value
}

# the search's lines of an ngspice log -> dict: rest {cin base rep}, trip {vthc cin}, peak, codes {{code vthc cin} ...}
# (volts in mV as printed); each of rest, trip and peak once, at least one code, each code once
proc trim::parse {text} {
    set found [dict create codes {}]
    set seen {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        switch -- $key {
            trim_rest { set n 3 }
            trim_trip { set n 2 }
            trim_peak { set n 1 }
            trim_code { set n 3 }
            default { continue }
        }
        if {[llength $words] != $n + 1} { error "line '$line': $n numbers wanted" }
        set values {}
        foreach w [lrange $words 1 end] { lappend values [number $w "line '$line'"] }
        if {$key eq "trim_code"} {
            set code [lindex $values 0]
            if {$code != round($code) || $code < 0 || $code >= $trim::CODES} { error "line '$line': no code 0-[expr {$trim::CODES - 1}]" }
            set code [expr {int(round($code))}]
            if {$code in $seen} { error "code $code was run twice" }
            lappend seen $code
            dict lappend found codes [list $code {*}[lrange $values 1 end]]
        } else {
            set name [string range $key 5 end]
            if {[dict exists $found $name]} { error "two lines $key" }
            dict set found $name [expr {$key eq "trim_peak" ? [lindex $values 0] : $values}]
        }
    }
    foreach name {rest trip peak} {
        if {![dict exists $found $name]} { error "no line trim_$name" }
    }
    if {[llength [dict get $found codes]] == 0} { error "no line trim_code" }
    return $found
}

# the code whose trip level sits nearest half a photoelectron below cin's rest. rows {{code vthc cin} ...},
# in any order; vos the comparator's offset (it trips when cin falls below vthc + vos); peak the 1-pe peak
# at cin. Each code's error e = vthc + vos - (cin - peak/2) falls as the code rises; the answer is the
# nearer of two adjacent codes with e >= 0 and e < 0, or an end of the range (code 0 with e < 0,
# the last code with e >= 0), and the rows must show it. -> {code e residual_pe}, residual_pe = e / peak
proc trim::choose {rows vos peak} {
    if {!($peak > 0)} { error "peak $peak: no 1-pe peak" }
    set rows [lsort -integer -index 0 $rows]
    set es {}
    set last ""
    foreach r $rows {
        lassign $r code vthc cin
        if {$last ne "" && !($vthc < $last)} { error "vthc does not fall from code to code at code $code: the DAC is not monotonic" }
        set last $vthc
        lappend es [list $code [expr {$vthc + $vos - ($cin - $peak / 2.0)}]]
    }
    set best ""
    foreach a $es b [lrange $es 1 end] {
        lassign $a ca ea
        if {$b eq ""} { break }
        lassign $b cb eb
        if {$cb == $ca + 1 && $ea >= 0 && $eb < 0} {
            set best [expr {abs($ea) <= abs($eb) ? $a : $b}]
        }
    }
    lassign [lindex $es 0] c0 e0
    lassign [lindex $es end] cn en
    if {$best eq "" && $c0 == 0 && $e0 < 0} { set best [lindex $es 0] }
    if {$best eq "" && $cn == $trim::CODES - 1 && $en >= 0} { set best [lindex $es end] }
    if {$best eq ""} { error "no two adjacent codes bracket the target, nor does an end of the range: codes [join [lmap r $rows {lindex $r 0}] {, }]" }
    lassign $best code e
    return [list $code $e [expr {$e / $peak}]]
}
