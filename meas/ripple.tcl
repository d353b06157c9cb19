# ripple.tcl - output pulses, time high and the ripple at the comparator's input in the supply bench's runs

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval ripple {}

# the run's measuring window {from to}: the vectors win_from and win_to, each one value throughout;
# the file must start at or before the window and reach its end (else it is truncated)
proc ripple::window {t wf wt} {
    set from [lindex $wf 0]
    set to [lindex $wt 0]
    foreach v $wf { if {$v != $from} { error "win_from is not one value throughout ($from, then $v)" } }
    foreach v $wt { if {$v != $to} { error "win_to is not one value throughout ($to, then $v)" } }
    if {$from < 0 || $to <= $from} {
        error "window from $from s to $to s is empty or starts before 0"
    }
    set t0 [lindex $t 0]
    set t1 [lindex $t end]
    if {$t0 > $from} {
        error "the run starts at $t0 s, after the window's start $from s"
    }
    if {$t1 < $to - 1e-6 * ($to - $from)} {
        error "truncated: the run ends at $t1 s, before the window's end $to s"
    }
    return [list $from $to]
}

# one run: dict rises high_frac amp_mv min_mv, all inside the window [from, to]. High is at or above
# vlogic/2; edges are linear crossings of vlogic/2 between samples; out must be low at the window's start
proc ripple::analyse {t d out vlogic from to} {
    set th [expr {$vlogic / 2.0}]
    set n [llength $t]
    set rises 0
    set high 0.0
    set lo ""
    set hi ""
    set start ""
    for {set i 0} {$i < $n - 1} {incr i} {
        set ta [lindex $t $i]
        set tb [lindex $t [expr {$i + 1}]]
        if {$tb <= $from || $ta >= $to} { continue }
        set oa [expr {[lindex $out $i] - $th}]
        set ob [expr {[lindex $out [expr {$i + 1}]] - $th}]
        # the part of [ta, tb] that is high, then clipped to the window
        if {$oa >= 0 && $ob >= 0} {
            set h0 $ta; set h1 $tb
        } elseif {$oa < 0 && $ob < 0} {
            set h0 $tb; set h1 $tb
        } else {
            set tc [expr {$ta + ($tb - $ta) * $oa / ($oa - $ob)}]
            if {$oa < 0} {
                set h0 $tc; set h1 $tb
                if {$tc > $from && $tc <= $to} { incr rises }
            } else {
                set h0 $ta; set h1 $tc
            }
        }
        if {$ta <= $from} {
            set start [expr {$oa + ($ob - $oa) * ($from - $ta) / ($tb - $ta)}]
        }
        set h0 [expr {max($h0, $from)}]
        set h1 [expr {min($h1, $to)}]
        if {$h1 > $h0} { set high [expr {$high + $h1 - $h0}] }
        foreach k [list $i [expr {$i + 1}]] {
            if {[lindex $t $k] < $from || [lindex $t $k] > $to} { continue }
            set v [lindex $d $k]
            if {$lo eq "" || $v < $lo} { set lo $v }
            if {$hi eq "" || $v > $hi} { set hi $v }
        }
    }
    if {$start eq "" || $lo eq ""} {
        error "no sample inside the window"
    }
    if {$start >= 0} {
        error "out is high at the window's start ($from s): the channel is not at rest when the ripple starts"
    }
    return [dict create rises $rises high_frac [expr {$high / ($to - $from)}] \
        amp_mv [expr {($hi - $lo) / 2.0 * 1e3}] min_mv [expr {$lo * 1e3}]]
}

proc ripple::main {argv} {
    if {[llength $argv] < 2} {
        error "usage: tclsh meas/ripple.tcl VLOGIC WAVEFILE ?WAVEFILE ...?"
    }
    set vl [lindex $argv 0]
    set vlogic [wave::number $vl]
    if {$vlogic eq "" || $vlogic <= 0} {
        error "VLOGIC '$vl' is not a positive number"
    }
    set pulses 0
    set frac ""
    set amp ""
    set margin ""
    set notes {}
    foreach path [lrange $argv 1 end] {
        set w [wave::read $path {cin_vth v(out) win_from win_to}]
        if {[catch {
            lassign [window [dict get $w time] [dict get $w win_from] [dict get $w win_to]] from to
            analyse [dict get $w time] [dict get $w cin_vth] [dict get $w v(out)] $vlogic $from $to
        } r]} {
            error "$path: $r"
        }
        incr pulses [dict get $r rises]
        if {$frac eq "" || [dict get $r high_frac] > $frac} { set frac [dict get $r high_frac] }
        if {$amp eq "" || [dict get $r amp_mv] > $amp} { set amp [dict get $r amp_mv] }
        if {$margin eq "" || [dict get $r min_mv] < $margin} { set margin [dict get $r min_mv] }
        lappend notes [format "%s: %d pulses, high %.3g of the window, ripple %.3g mV, least cin - vth %.3g mV" \
            [file tail $path] [dict get $r rises] [dict get $r high_frac] [dict get $r amp_mv] [dict get $r min_mv]]
    }
    puts "ripple_pulses = $pulses"
    puts [format "ripple_high_frac = %.4g" $frac]
    puts [format "ripple_cin_mv = %.4g" $amp]
    puts [format "ripple_margin_mv = %.4g" $margin]
    foreach n $notes { puts stderr "ripple.tcl: $n" }
}

if {[info exists ::argv0] &&
    [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {ripple::main $::argv} msg]} {
        puts stderr "ripple.tcl: error: $msg"
        exit 1
    }
    exit 0
}
