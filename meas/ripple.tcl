# ripple.tcl - output pulses and the ripple at the comparator's input in the supply bench's runs

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval ripple {}

# one run: dict rises amp_mv min_mv
proc ripple::analyse {t d out vlogic} {
    set th [expr {$vlogic / 2.0}]
    if {[lindex $out 0] >= $th} {
        error "swapped edge: out starts high ([lindex $out 0] V >= $th V); with no event it must idle low"
    }
    set rises 0
    set n [llength $out]
    for {set i 0} {$i < $n - 1} {incr i} {
        if {[lindex $out $i] < $th && [lindex $out [expr {$i + 1}]] >= $th} { incr rises }
    }
    set lo [lindex $d 0]
    set hi $lo
    foreach v $d {
        if {$v < $lo} { set lo $v }
        if {$v > $hi} { set hi $v }
    }
    return [dict create rises $rises amp_mv [expr {($hi - $lo) / 2.0 * 1e3}] min_mv [expr {$lo * 1e3}]]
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
    set amp ""
    set margin ""
    set notes {}
    foreach path [lrange $argv 1 end] {
        set w [wave::read $path {cin_vth v(out)}]
        if {[catch {analyse [dict get $w time] [dict get $w cin_vth] [dict get $w v(out)] $vlogic} r]} {
            error "$path: $r"
        }
        incr pulses [dict get $r rises]
        if {$amp eq "" || [dict get $r amp_mv] > $amp} { set amp [dict get $r amp_mv] }
        if {$margin eq "" || [dict get $r min_mv] < $margin} { set margin [dict get $r min_mv] }
        lappend notes [format "%s: %d pulses, ripple %.3g mV, least cin - vth %.3g mV" [file tail $path] \
            [dict get $r rises] [dict get $r amp_mv] [dict get $r min_mv]]
    }
    puts "ripple_pulses = $pulses"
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
