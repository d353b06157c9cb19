# recovery.tcl - the channel's recovery after a large event: the least spacing at which a 1-pe event gives its own pulse, and its ToT

source [file join [file dirname [file normalize [info script]]] tot.tcl]

namespace eval recovery {
    # a pulse belongs to an event when it rises within this time of the event's start
    variable WINDOW_NS 25.0
}

# complete pulses {rise fall} in s; out must start low; a pulse still high at the end has fall ""
proc recovery::pulses {t v vlogic} {
    set th [expr {$vlogic / 2.0}]
    if {[lindex $v 0] >= $th} {
        error "swapped edge: out starts high ([lindex $v 0] V >= $th V); it must idle low"
    }
    set out {}
    foreach {r f} [tot::edges $t $v $th] {
        if {$f eq ""} {
            lappend out [list [lindex $r 0] ""]
        } else {
            lappend out [list [lindex $r 0] [lindex $f 0]]
        }
    }
    return $out
}

# does a pulse rise within the window after t_ns? -> its {rise fall}, or ""
proc recovery::owned {pulses t_ns} {
    variable WINDOW_NS
    foreach p $pulses {
        set r [expr {[lindex $p 0] * 1e9}]
        if {$r >= $t_ns && $r < $t_ns + $WINDOW_NS} { return $p }
    }
    return ""
}

# lone run: one complete pulse rising in the window after t1 -> ToT in ns
proc recovery::lone {pulses t1_ns} {
    if {[llength $pulses] != 1} {
        error "the lone 1-pe run has [llength $pulses] pulses, not one"
    }
    set p [owned $pulses $t1_ns]
    if {$p eq "" || [lindex $p 1] eq ""} {
        error "the lone 1-pe run has no complete pulse rising within $recovery::WINDOW_NS ns of its event at $t1_ns ns"
    }
    return [expr {([lindex $p 1] - [lindex $p 0]) * 1e9}]
}

# a run with a large event at t0 and a 1-pe event at t1: the 1-pe event's own ToT in ns, or "" when it has
# none (exactly two complete pulses, the first rising after t0 and the second after t1, each in its window)
proc recovery::own {pulses t0_ns t1_ns} {
    if {[llength $pulses] != 2} { return "" }
    lassign $pulses a b
    if {[lindex $a 1] eq "" || [lindex $b 1] eq ""} { return "" }
    if {[owned [list $a] $t0_ns] eq "" || [owned [list $b] $t1_ns] eq ""} { return "" }
    return [expr {([lindex $b 1] - [lindex $b 0]) * 1e9}]
}

# runs: dict spacing -> ToT or ""; -> {least spacing, ToT at the largest spacing}; the least spacing from
# which every larger spacing gives its own pulse, twice the largest spacing when the largest gives none
proc recovery::least {runs} {
    set ss [lsort -real [dict keys $runs]]
    set least ""
    foreach s [lreverse $ss] {
        if {[dict get $runs $s] eq ""} break
        set least $s
    }
    if {$least eq ""} { set least [expr {2.0 * [lindex $ss end]}] }
    return [list $least [dict get $runs [lindex $ss end]]]
}

proc recovery::main {argv} {
    if {[llength $argv] < 5} {
        error "usage: tclsh meas/recovery.tcl VLOGIC DIR T0_NS T1_LONE_NS NPE:S1,S2,... ?NPE:S1,...?"
    }
    lassign $argv vl dir t0s t1s
    set vlogic [wave::number $vl]
    if {$vlogic eq "" || $vlogic <= 0} { error "VLOGIC '$vl' is not a positive number" }
    if {![file isdirectory $dir]} { error "run folder not found: $dir" }
    set t0 [wave::number $t0s]
    set t1 [wave::number $t1s]
    if {$t0 eq "" || $t1 eq ""} { error "event times '$t0s' '$t1s' are not numbers" }

    set w [wave::read [file join $dir rec_lone.txt] {v(out)}]
    set tl [lone [pulses [dict get $w time] [dict get $w v(out)] $vlogic] $t1]
    set lines [list [format "tot_lone_ns = %.6g" $tl]]
    set notes {}
    set seen {}
    foreach spec [lrange $argv 4 end] {
        if {![regexp {^([0-9]+):([0-9.]+(,[0-9.]+)*)$} $spec -> npe list]} {
            error "garbled run list '$spec' (want NPE:S1,S2,...)"
        }
        if {$npe in $seen} { error "run list for $npe pe given twice" }
        lappend seen $npe
        set runs {}
        foreach s [split $list ,] {
            if {[dict exists $runs $s]} { error "spacing $s ns listed twice for $npe pe" }
            set f [file join $dir rec_${npe}_${s}]
            set w [wave::read $f {v(out)}]
            set t [dict get $w time]
            set end_ns [expr {[lindex $t end] * 1e9}]
            if {$end_ns < $t0 + $s + $recovery::WINDOW_NS} {
                error "$f: truncated waveform, ends at $end_ns ns, before the 1-pe event's window ends"
            }
            dict set runs $s [own [pulses $t [dict get $w v(out)] $vlogic] $t0 [expr {$t0 + $s}]]
        }
        lassign [least $runs] sp tot
        lappend lines [format "space_%spe_ns = %.6g" $npe $sp]
        set smax [lindex [lsort -real [dict keys $runs]] end]
        if {$tot eq ""} {
            lappend notes "no own pulse for the 1-pe event $smax ns after $npe pe: ToT error set to 100 %"
            set err 100.0
            set tot 0.0
        } else {
            set err [expr {100.0 * ($tot - $tl) / $tl}]
        }
        lappend lines [format "tot_%spe_ns = %.6g" $npe $tot]
        lappend lines [format "tot_err_%spe_pct = %.6g" $npe [expr {abs($err)}]]
        lappend lines [format "tot_dev_%spe_pct = %.6g" $npe $err]
    }
    puts [join $lines \n]
    foreach n $notes { puts stderr "recovery.tcl: note: $n" }
}

if {[info exists ::argv0] &&
    [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {recovery::main $::argv} msg]} {
        puts stderr "recovery.tcl: error: $msg"
        exit 1
    }
    exit 0
}
