# hist.tcl - histogram of the channel model's time over threshold and its first peak

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval hist {
    # the header of a model output file
    variable HEADER {# rise_ns fall_ns}
    # a peak is the greatest bin within this many ns either side
    variable WINDOW_NS 1.0
    # and its neighbourhood (the same window) holds at least this share of the events
    variable SHARE 0.05
    # most bins in one histogram
    variable MAX_BINS 100000
}

# model output file -> {rise_ns fall_ns} list
proc hist::read_pulses {path} {
    variable HEADER
    if {![file exists $path]} { error "pulse file not found: $path" }
    if {[catch {open $path r} fh]} { error "cannot open pulse file $path: $fh" }
    set lines [split [read $fh] \n]
    close $fh
    set pulses {}
    set header 0
    set n 0
    foreach line $lines {
        incr n
        set line [string trim $line]
        if {$line eq ""} { continue }
        if {!$header} {
            if {[join [regexp -all -inline {\S+} $line] " "] ne $HEADER} {
                error "pulse file $path line $n: '$line' is not the header '$HEADER'"
            }
            set header 1
            continue
        }
        if {[string index $line 0] eq "#"} { continue }
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != 2} {
            error "pulse file $path line $n: garbled line '$line' (want 'rise_ns fall_ns')"
        }
        set tr [wave::number [lindex $f 0]]
        set tf [wave::number [lindex $f 1]]
        if {$tr eq "" || $tf eq ""} {
            error "pulse file $path line $n: '$line' holds a value that is not a finite number"
        }
        if {$tr < 0} {
            error "pulse file $path line $n: rise at $tr ns, before the run starts"
        }
        if {$tf <= $tr} {
            error "pulse file $path line $n: fall at $tf ns is not after the rise at $tr ns (ToT [expr {$tf - $tr}] ns)"
        }
        if {[llength $pulses] > 0 && $tr <= [lindex $pulses end 1]} {
            error "pulse file $path line $n: rise at $tr ns is not after the previous fall at [lindex $pulses end 1] ns"
        }
        lappend pulses [list $tr $tf]
    }
    if {!$header} { error "pulse file $path is empty" }
    if {[llength $pulses] == 0} { error "pulse file $path holds no pulse" }
    return $pulses
}

# pulses -> ToT list (ns)
proc hist::tots {pulses} {
    set out {}
    foreach p $pulses { lappend out [expr {[lindex $p 1] - [lindex $p 0]}] }
    return $out
}

# pulses -> one {rise_ns fall_ns} per event; event k owns [start k, start k+1) and the last [start, start + last
# spacing); each window holds exactly one pulse that rises and falls in it, and no pulse lies outside them
proc hist::per_event {pulses starts} {
    set ne [llength $starts]
    if {$ne < 2} { error "[llength $starts] event(s), need at least 2 (the last window's length is the last spacing)" }
    set ends [lrange $starts 1 end]
    lappend ends [expr {2.0 * [lindex $starts end] - [lindex $starts end-1]}]
    set out {}
    set used 0
    foreach a $starts b $ends {
        set mine {}
        foreach p $pulses {
            if {[lindex $p 0] >= $a && [lindex $p 0] < $b} { lappend mine $p }
        }
        if {[llength $mine] != 1} {
            error "[llength $mine] pulses in the window of the event at $a ns (to $b ns), want one"
        }
        set p [lindex $mine 0]
        if {[lindex $p 1] >= $b} {
            error "the pulse of the event at $a ns falls at [lindex $p 1] ns, after its window ends at $b ns"
        }
        lappend out $p
        incr used
    }
    if {$used != [llength $pulses]} {
        error "[expr {[llength $pulses] - $used}] pulses outside every event's window"
    }
    return $out
}

# bin width given as text -> number, or an error
proc hist::width {text} {
    set w [wave::number $text]
    if {$w eq "" || $w <= 0} { error "bin width '$text' is not a positive number" }
    return $w
}

# ToT list -> counts; bin k holds [k w, (k+1) w), centre (k + 1/2) w
proc hist::bin {tots w} {
    variable MAX_BINS
    if {[llength $tots] == 0} { error "no ToT to bin" }
    set top 0.0
    foreach x $tots {
        if {![string is double -strict $x] || $x <= 0} { error "ToT '$x' is not a positive number" }
        if {$x > $top} { set top $x }
    }
    set nb [expr {int(floor($top / $w)) + 1}]
    if {$nb > $MAX_BINS} {
        error "$nb bins of $w ns up to $top ns, more than $MAX_BINS: the bin is too narrow"
    }
    set counts [lrepeat $nb 0]
    foreach x $tots {
        set k [expr {int(floor($x / $w))}]
        lset counts $k [expr {[lindex $counts $k] + 1}]
    }
    return $counts
}

# centre of bin k
proc hist::centre {k w} {
    return [expr {($k + 0.5) * $w}]
}

# first peak of counts (bins of w ns): the lowest bin that is the greatest (ties to the lowest) within
# window_ns either side and whose window holds at least share of the events; its centre moved by a
# parabola through it and its two neighbours, by at most half a bin
proc hist::peak {counts w {window_ns ""} {share ""}} {
    variable WINDOW_NS
    variable SHARE
    if {$window_ns eq ""} { set window_ns $WINDOW_NS }
    if {$share eq ""} { set share $SHARE }
    set nb [llength $counts]
    set total 0
    foreach c $counts { incr total $c }
    if {$total <= 0} { error "empty histogram" }
    set k [expr {max(1, int(ceil($window_ns / $w - 1e-9)))}]
    for {set i 0} {$i < $nb} {incr i} {
        set c [lindex $counts $i]
        if {$c == 0} { continue }
        set lo [expr {max(0, $i - $k)}]
        set hi [expr {min($nb - 1, $i + $k)}]
        set top 1
        set sum 0
        for {set j $lo} {$j <= $hi} {incr j} {
            set cj [lindex $counts $j]
            incr sum $cj
            if {$cj > $c || ($j < $i && $cj == $c)} { set top 0; break }
        }
        if {!$top || $sum < $share * $total} { continue }
        set cm [expr {$i > 0 ? [lindex $counts [expr {$i - 1}]] : 0}]
        set cp [expr {$i < $nb - 1 ? [lindex $counts [expr {$i + 1}]] : 0}]
        set d [expr {double($cm) - 2.0 * $c + $cp}]
        set off [expr {$d < 0 ? 0.5 * ($cm - $cp) / $d : 0.0}]
        set off [expr {max(-0.5, min(0.5, $off))}]
        return [expr {($i + 0.5 + $off) * $w}]
    }
    error "no peak: no bin is the greatest within $window_ns ns with [expr {$share * 100}] % of the $total events there"
}

proc hist::main {argv} {
    if {[llength $argv] != 2} {
        error "usage: tclsh meas/hist.tcl BIN_NS FILE"
    }
    lassign $argv wt path
    set w [width $wt]
    set tots [tots [read_pulses $path]]
    set x [peak [bin $tots $w] $w]
    puts "hist_events = [llength $tots]"
    puts [format "hist_peak_ns = %.6g" $x]
}

if {[info exists ::argv0] &&
    [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {hist::main $::argv} msg]} {
        puts stderr "hist.tcl: error: $msg"
        exit 1
    }
    exit 0
}
