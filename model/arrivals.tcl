# arrivals.tcl - seeded Poisson arrivals of SiPM dark counts with optical crosstalk
#
# An events file for the channel model (one "t_ns npe" line an event, rising in time):
# N primary events whose gaps are exponential with mean 1/RATE_HZ (the first after one gap from 0),
# each of 1 photoelectron plus its optical crosstalk.
# Crosstalk: each photoelectron fires one more with probability XTALK, so an event holds n photoelectrons
# with probability XTALK^(n-1) (1 - XTALK), up to MAX_NPE.
# The bench SiPM's class (PIST paper, Table 1: 3 x 3 mm, 6 um cells, gain 8e4, 45.9 pF) comes without a
# crosstalk figure; small cells at low gain give a few per cent, and the dark-count run takes 5 %
# (benches/model.tcl), a typical figure for such a device, not a measured one.
# Tcl's rand() seeded by srand(SEED): the same seed gives the same file on any machine.

namespace eval arrivals {
    # most photoelectrons in one event
    variable MAX_NPE 16
}

# text -> number or an error, with what it is for
proc arrivals::positive {text what} {
    if {![string is double -strict $text] || !($text > 0) || $text != $text || $text > 1e300} {
        error "$what '$text' is not a positive number"
    }
    return [expr {double($text)}]
}

# RATE_HZ N XTALK SEED -> {t_ns npe} list
proc arrivals::events {rate n xtalk seed} {
    variable MAX_NPE
    set rate [positive $rate "rate"]
    if {![string is integer -strict $n] || $n < 1} { error "event count '$n' is not a positive integer" }
    if {![string is double -strict $xtalk] || !($xtalk >= 0 && $xtalk < 1)} {
        error "crosstalk probability '$xtalk' is not a number from 0 to below 1"
    }
    if {![string is integer -strict $seed] || $seed < 0} { error "seed '$seed' is not a non-negative integer" }
    expr {srand($seed)}
    set t 0.0
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        # exponential gap; u = 0 would give a zero gap (an event on top of the last one): draw again
        set u [expr {rand()}]
        while {$u == 0.0} { set u [expr {rand()}] }
        set t [expr {$t - log($u) / $rate * 1e9}]
        set npe 1
        while {$npe < $MAX_NPE && rand() < $xtalk} { incr npe }
        lappend out [list $t $npe]
    }
    return $out
}

# events -> file text; times to 1 fs
proc arrivals::format_events {events rate xtalk seed} {
    set lines [list "# t_ns npe: [llength $events] dark counts at $rate Hz, crosstalk $xtalk, seed $seed"]
    set last -1.0
    foreach e $events {
        lassign $e t npe
        set text [format %.6f $t]
        if {$text <= $last} { error "two events closer than 1 fs at $text ns" }
        set last $text
        lappend lines "$text $npe"
    }
    return [join $lines \n]
}

proc arrivals::main {argv} {
    if {[llength $argv] != 4} { error "usage: tclsh model/arrivals.tcl RATE_HZ N XTALK SEED" }
    lassign $argv rate n xtalk seed
    puts [format_events [events $rate $n $xtalk $seed] $rate $xtalk $seed]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {arrivals::main $::argv} msg]} {
        puts stderr "arrivals.tcl: error: $msg"
        exit 1
    }
    exit 0
}
