# settle.tcl - decay time constant of the avdd-avss ring after the end of the channel's output pulse

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval settle {
    # window: about one period of the damped ring (400-600 MHz)
    variable WINDOW 2e-9
    # start: after an output edge, once the buffer's edge is over
    variable GAP 1e-9
    # floor: ngspice's absolute voltage tolerance (vntol, 1 uV); below it a ring is not resolved
    variable FLOOR 1e-6
    # windows needed after the pulse (40 ns)
    variable NMIN 20
}

# least-squares slope of ys against xs
proc settle::slope {xs ys} {
    set n [llength $xs]
    set sx 0.0; set sy 0.0
    foreach x $xs y $ys { set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}] }
    set mx [expr {$sx / $n}]; set my [expr {$sy / $n}]
    set sxy 0.0; set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) * ($x - $mx)}]
    }
    return [expr {$sxy / $sxx}]
}

# ring amplitude in [a, b): half the peak-to-peak left once the window's least-squares line is removed
# (the line takes the event's slow supply drift, not the ring)
proc settle::amplitude {t ring a b} {
    set xs {}; set ys {}
    foreach x $t y $ring {
        if {$x >= $b} { break }
        if {$x >= $a} { lappend xs $x; lappend ys $y }
    }
    if {[llength $xs] < 4} {
        error "waveform too coarse: [llength $xs] samples in the window at [expr {$a * 1e9}] ns"
    }
    set s [slope $xs $ys]
    set n [llength $xs]
    set sx 0.0; set sy 0.0
    foreach x $xs y $ys { set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}] }
    set mx [expr {$sx / $n}]; set my [expr {$sy / $n}]
    set lo ""; set hi ""
    foreach x $xs y $ys {
        set r [expr {$y - $my - $s * ($x - $mx)}]
        if {$lo eq "" || $r < $lo} { set lo $r }
        if {$hi eq "" || $r > $hi} { set hi $r }
    }
    return [expr {($hi - $lo) / 2.0}]
}

# crossing time of th between samples i and i+1
proc settle::cross {t v i th} {
    set v0 [lindex $v $i]
    set v1 [lindex $v [expr {$i + 1}]]
    set t0 [lindex $t $i]
    set t1 [lindex $t [expr {$i + 1}]]
    return [expr {$t0 + ($th - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
}

# t, ring, out, vlogic -> dict pulses tau_ns decayed how first_uv start_ns ...
proc settle::analyse {t ring out vlogic} {
    variable WINDOW
    variable GAP
    variable FLOOR
    variable NMIN
    set th [expr {$vlogic / 2.0}]
    if {[lindex $out 0] >= $th} {
        error "swapped edge: out starts high ([lindex $out 0] V >= $th V); it must idle low"
    }
    if {[lindex $out end] >= $th} {
        error "out stuck high or truncated waveform: out is high at the end ([lindex $t end] s)"
    }
    # the first pulse's edges; later pulses are counted
    set trise ""
    set tfall ""
    set nrise 0
    set n [llength $t]
    for {set i 0} {$i < $n - 1} {incr i} {
        set v0 [lindex $out $i]
        set v1 [lindex $out [expr {$i + 1}]]
        if {$v0 < $th && $v1 >= $th} {
            incr nrise
            if {$trise eq ""} { set trise [cross $t $out $i $th] }
        }
        if {$v0 >= $th && $v1 < $th && $tfall eq ""} {
            set tfall [cross $t $out $i $th]
        }
    }
    if {$trise eq "" || $tfall eq ""} {
        error "no output pulse: the event did not fire the channel"
    }
    # envelope after the pulse
    set start [expr {$tfall + $GAP}]
    set nwin [expr {int(floor(([lindex $t end] - $start) / $WINDOW))}]
    if {$nwin < $NMIN} {
        error "truncated waveform: $nwin windows of [expr {$WINDOW * 1e9}] ns after the pulse's end, need $NMIN"
    }
    set amps {}
    set centres {}
    for {set k 0} {$k < $nwin} {incr k} {
        set a [expr {$start + $k * $WINDOW}]
        lappend amps [amplitude $t $ring $a [expr {$a + $WINDOW}]]
        lappend centres [expr {$a + $WINDOW / 2.0}]
    }
    # the first window above the floor (a ring that starts below it and grows is measured from there)
    set k0 ""
    for {set k 0} {$k < $nwin} {incr k} {
        if {[lindex $amps $k] >= $FLOOR} { set k0 $k; break }
    }
    set result [dict create pulses $nrise first_uv [expr {[lindex $amps 0] * 1e6}] start_ns [expr {$start * 1e9}]]
    if {$k0 eq ""} {
        # below the floor when the pulse ends: decayed during the pulse. Bound from the largest window
        # between the pulse's edges to the first window after it
        set best ""; set tbest ""
        for {set a [expr {$trise + $GAP}]} {$a + $WINDOW <= $tfall} {set a [expr {$a + $WINDOW}]} {
            set amp [amplitude $t $ring $a [expr {$a + $WINDOW}]]
            if {$best eq "" || $amp > $best} { set best $amp; set tbest [expr {$a + $WINDOW / 2.0}] }
        }
        if {$best eq "" || $best < $FLOOR} {
            error "no ring to measure: below the floor ([expr {$FLOOR * 1e6}] uV) during and after the pulse"
        }
        set tau [expr {([lindex $centres 0] - $tbest) * 1e9 / log($best / $FLOOR)}]
        return [dict merge $result [dict create tau_ns $tau decayed 1 how \
            [format "below the floor by the pulse's end; tau_ns is the bound from the largest window during the pulse (%.3g uV at %.4g ns)" \
                [expr {$best * 1e6}] [expr {$tbest * 1e9}]]]]
    }
    set amps [lrange $amps $k0 end]
    set centres [lrange $centres $k0 end]
    set nwin [llength $amps]
    set a0 [lindex $amps 0]
    # first window below the floor
    set kf ""
    for {set k 0} {$k < $nwin} {incr k} {
        if {[lindex $amps $k] < $FLOOR} { set kf $k; break }
    }
    set decayed [expr {$kf ne ""}]
    set kend [expr {$decayed ? $kf : $nwin}]
    if {$kend >= 3} {
        set xs [lrange $centres 0 [expr {$kend - 1}]]
        set ys {}
        foreach a [lrange $amps 0 [expr {$kend - 1}]] { lappend ys [expr {log($a)}] }
        set s [slope $xs $ys]
        if {$s >= 0} {
            error [format "the ring does not decay: it grows with a time constant of %.3g ns" [expr {1e9 / $s}]]
        }
        set tau [expr {-1e9 / $s}]
        set how "tau_ns is fitted over the windows above the floor"
    } else {
        # two points: the first window and the first one below the floor (a bound)
        set tau [expr {([lindex $centres $kf] - [lindex $centres 0]) * 1e9 / log($a0 / $FLOOR)}]
        set how "tau_ns is the bound from the first window to the floor"
    }
    if {$decayed} {
        set how [format "below the floor %.3g ns after the pulse's end; %s" [expr {($k0 + $kf) * $WINDOW * 1e9}] $how]
    }
    return [dict merge $result [dict create tau_ns $tau decayed $decayed how $how]]
}

proc settle::main {argv} {
    if {[llength $argv] != 2} {
        error "usage: tclsh meas/settle.tcl WAVEFILE VLOGIC"
    }
    lassign $argv wavefile vl
    set vlogic [wave::number $vl]
    if {$vlogic eq "" || $vlogic <= 0} {
        error "VLOGIC '$vl' is not a positive number"
    }
    set w [wave::read $wavefile {ring v(out)}]
    set r [analyse [dict get $w time] [dict get $w ring] [dict get $w v(out)] $vlogic]
    puts [format "tau_ns = %.4g" [dict get $r tau_ns]]
    puts "ring_decayed = [dict get $r decayed]"
    puts "settle_pulses = [dict get $r pulses]"
    puts [format "ring_first_uv = %.4g" [dict get $r first_uv]]
    if {[dict get $r decayed]} {
        puts stderr "settle.tcl: note: decayed: [dict get $r how]"
    }
}

if {[info exists ::argv0] &&
    [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {settle::main $::argv} msg]} {
        puts stderr "settle.tcl: error: $msg"
        exit 1
    }
    exit 0
}
