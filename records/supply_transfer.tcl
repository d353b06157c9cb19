# supply_transfer.tcl - the board designer's supply budget: avdd to the comparator input, and the ripple that reaches half a photoelectron

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] meas wave.tcl]

namespace eval records {
    variable ROOT [file dirname [file dirname [file normalize [info script]]]]
    # the record's span
    variable F_LO 1e6
    variable F_HI 1e9
    # the sources that the supply bench's AC run depends on: a run older than any of them is stale
    variable SOURCES {benches/supply.sp benches/parts.inc benches/thr_pins.inc spice/sabit_top.spice spice/sabit_channel.spice}
    variable SOURCE_GLOBS {xschem/*.sch layout/*.tcl}
    # the frequencies printed in the summary (MHz)
    variable SUMMARY_MHZ {1 10 20 50 100 200 400 1000}
}

proc records::spit {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# one corner's AC run (the supply bench's supply_ac.txt: frequency, h_vv, half_pe_v) -> dict f h half,
# the rows from F_LO to F_HI; the run must cover both ends and be newer than every source, and ngspice's
# log beside it (run.log) must hold no error
proc records::read_ac {path} {
    variable ROOT
    variable F_LO
    variable F_HI
    variable SOURCES
    variable SOURCE_GLOBS
    set w [wave::read $path {h_vv half_pe_v}]
    set log [file join [file dirname $path] run.log]
    set line [wave::ngspice_error [wave::slurp $log]]
    if {$line ne ""} { error "$log: ngspice: $line" }
    set srcs {}
    foreach s $SOURCES { lappend srcs [file join $ROOT $s] }
    foreach g $SOURCE_GLOBS { lappend srcs {*}[glob -nocomplain -directory $ROOT $g] }
    foreach s $srcs {
        if {[file exists $s] && [file mtime $s] > [file mtime $path]} {
            error "$path: [string map [list $ROOT/ {}] $s] is newer than the run: run make supply-curve again"
        }
    }
    set half [lindex [dict get $w half_pe_v] 0]
    if {$half <= 0} { error "$path: half a photoelectron is $half V, not positive" }
    set fs {}
    set hs {}
    foreach f [dict get $w time] h [dict get $w h_vv] hp [dict get $w half_pe_v] {
        if {$hp != $half} { error "$path: half_pe_v is not one value throughout ($half, then $hp)" }
        if {$h <= 0} { error "$path: |H| = $h at [format %g $f] Hz is not positive" }
        if {$f < $F_LO * (1 - 1e-6) || $f > $F_HI * (1 + 1e-6)} { continue }
        lappend fs $f
        lappend hs $h
    }
    if {[llength $fs] < 2 || abs([lindex $fs 0] / $F_LO - 1) > 1e-6 || abs([lindex $fs end] / $F_HI - 1) > 1e-6} {
        error "$path: the sweep does not run from [format %g $F_LO] to [format %g $F_HI] Hz"
    }
    return [dict create f $fs h $hs half $half]
}

# |H| at f (Hz), linear in log f and log |H| between the rows
proc records::at {fs hs f} {
    set n [llength $fs]
    for {set i 0} {$i < $n - 1} {incr i} {
        set fa [lindex $fs $i]
        set fb [lindex $fs [expr {$i + 1}]]
        if {$f >= $fa && $f <= $fb} {
            set u [expr {log($f / $fa) / log($fb / $fa)}]
            set ha [lindex $hs $i]
            set hb [lindex $hs [expr {$i + 1}]]
            return [expr {exp(log($ha) + $u * (log($hb) - log($ha)))}]
        }
    }
    error "[format %g $f] Hz is outside the sweep"
}

proc records::supply_transfer {argv} {
    variable ROOT
    variable SUMMARY_MHZ
    if {[llength $argv] < 3 || [llength $argv] % 2 != 1} {
        error "usage: tclsh records/supply_transfer.tcl CSV CORNER AC_FILE ?CORNER AC_FILE ...?"
    }
    set csv [lindex $argv 0]
    set corners {}
    set runs [dict create]
    foreach {c path} [lrange $argv 1 end] {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $c]} { error "corner '$c' is not a name" }
        if {[dict exists $runs $c]} { error "corner $c given twice" }
        dict set runs $c [read_ac $path]
        lappend corners $c
    }
    # one frequency grid for every corner
    set c0 [lindex $corners 0]
    set fs [dict get $runs $c0 f]
    foreach c [lrange $corners 1 end] {
        set fc [dict get $runs $c f]
        if {[llength $fc] != [llength $fs]} {
            error "corners $c0 and $c have [llength $fs] and [llength $fc] frequencies from 1 MHz to 1 GHz"
        }
        foreach a $fs b $fc {
            if {abs($a / $b - 1) > 1e-6} { error "corners $c0 and $c differ in frequency ([format %g $a], [format %g $b] Hz)" }
        }
    }

    set cols {freq_mhz}
    foreach c $corners { lappend cols h_${c}_vv ripple_half_pe_${c}_mv }
    set rows {}
    for {set i 0} {$i < [llength $fs]} {incr i} {
        set row [list [format %.6g [expr {[lindex $fs $i] / 1e6}]]]
        foreach c $corners {
            set h [lindex [dict get $runs $c h] $i]
            lappend row [format %.6g $h] [format %.6g [expr {[dict get $runs $c half] / $h * 1e3}]]
        }
        lappend rows [join $row ,]
    }
    set halves {}
    foreach c $corners { lappend halves [format "%.3f mV at %s" [expr {[dict get $runs $c half] * 1e3}] $c] }
    set files {}
    foreach {c path} [lrange $argv 1 end] { lappend files "$c [string map [list $ROOT/ {}] [file normalize $path]]" }
    set head "# records/supply_transfer.tcl: signoff sim signoff/sabit.toml supply --corner [join $corners ,] (make\
        supply-curve; every leaf extracted), its AC run\
        at rest with the threshold at half a photoelectron ([join $files {; }]): h = |(cin - vth) / v(board avdd)| in V/V;\
        ripple_half_pe = half the pre-run's 1-pe peak at cin over h, the ripple amplitude on the board's avdd that\
        reaches the threshold, in mV; half a photoelectron [join $halves {, }]"

    set summary {}
    foreach c $corners {
        set hs [dict get $runs $c h]
        set half [dict get $runs $c half]
        set hmax 0
        foreach f $fs h $hs { if {$h > $hmax} { set hmax $h; set fmax $f } }
        lappend summary [format "%s: half a photoelectron %.3f mV; |H| largest %.4g V/V at %.4g MHz, where %.4g mV of ripple reaches it" \
                  $c [expr {$half * 1e3}] $hmax [expr {$fmax / 1e6}] [expr {$half / $hmax * 1e3}]]
        set line {}
        foreach m $SUMMARY_MHZ {
            set h [at $fs $hs [expr {$m * 1e6}]]
            lappend line [format "%g MHz %.4g V/V %.4g mV" $m $h [expr {$half / $h * 1e3}]]
        }
        lappend summary "$c: [join $line {; }]"
    }
    spit $csv "$head\n[join $cols ,]\n[join $rows \n]\n"
    puts [join $summary \n]
    puts "supply_transfer: wrote $csv"
}

if {[info exists ::argv0] &&
    [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {records::supply_transfer $::argv} msg]} {
        puts stderr "supply_transfer.tcl: error: $msg"
        exit 1
    }
    exit 0
}
