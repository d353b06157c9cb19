# timing_curve.tcl - rms jitter from 1 to 20 photoelectrons at the half-photoelectron threshold, on transistors

source [file join [file dirname [file normalize [info script]]] tot_curve.tcl]

namespace eval records {
    # the noise of every run of a corner is that of one photoelectron: equal to this, relative
    variable SAME_NOISE 1e-4
}

# the timing bench's runs (signoff sim signoff/sabit.toml timing --corner C --at npe=...): folders
# RUNS/C_npe_N.0 with post.log (meas/jitter.tcl) and run.log -> dict corner {npe {sigma_ps slope_mv_ns sigma_v_uv}}
proc records::timing_runs {runs} {
    if {![file isdirectory $runs]} { error "timing runs not found: $runs" }
    set out [dict create]
    foreach dir [lsort [glob -nocomplain -directory $runs -type d *_npe_*]] {
        if {![regexp {^(.+)_npe_([0-9]+)(\.0)?$} [file tail $dir] -> corner n]} {
            error "timing run folder [file tail $dir]: npe is not a whole number"
        }
        set n [scan $n %d]
        set log [file join $dir run.log]
        set text [slurp $log "timing run log"]
        if {[regexp -line {^\s*Error.*$} $text line]} { error "$log: $line" }
        set plog [file join $dir post.log]
        set f [figures [slurp $plog "timing post log"] $plog]
        set row {}
        foreach k {sigma_ps slope_mv_ns sigma_v_uv} {
            set x [need $f $k $plog]
            if {$x <= 0} { error "$plog: $k = $x is not positive" }
            lappend row $x
        }
        if {[dict exists $out $corner $n]} { error "$runs: two runs of $corner at $n pe" }
        dict set out $corner $n $row
    }
    if {[dict size $out] == 0} { error "no timing run in $runs (CORNER_npe_*)" }
    return $out
}

# every corner: the same sizes, one of them 1 pe, and one noise
proc records::timing_check {curves} {
    variable SAME_NOISE
    set sizes ""
    dict for {corner pts} $curves {
        set ns [lsort -integer [dict keys $pts]]
        if {1 ni $ns} { error "timing at $corner: no run at 1 pe" }
        if {$sizes eq ""} {
            set sizes $ns
            set first $corner
        } elseif {$ns ne $sizes} {
            error "timing at $corner runs [join $ns ,] pe, at $first [join $sizes ,] pe"
        }
        set v1 [lindex [dict get $pts 1] 2]
        foreach n $ns {
            set v [lindex [dict get $pts $n] 2]
            if {abs($v / $v1 - 1.0) > $SAME_NOISE} {
                error "timing at $corner: the noise at $n pe ($v uV) is not that of 1 pe ($v1 uV)"
            }
        }
    }
    return $sizes
}

proc records::timing_curve {argv} {
    variable ROOT
    if {[llength $argv] < 2} {
        error "usage: tclsh records/timing_curve.tcl CSV RUNS..."
    }
    set csv [lindex $argv 0]
    set curves [dict create]
    foreach runs [lrange $argv 1 end] {
        dict for {corner pts} [timing_runs $runs] {
            if {[dict exists $curves $corner]} { error "corner $corner in two run folders" }
            dict set curves $corner $pts
        }
    }
    set sizes [timing_check $curves]
    set corners [dict keys $curves]
    set cols {npe}
    foreach c $corners { lappend cols sigma_${c}_ps }
    foreach c $corners { lappend cols slope_${c}_mv_ns }
    set rows {}
    foreach n $sizes {
        set row [list $n]
        foreach c $corners { lappend row [format %.2f [lindex [dict get $curves $c $n] 0]] }
        foreach c $corners { lappend row [format %.4f [lindex [dict get $curves $c $n] 1]] }
        lappend rows [join $row ,]
    }
    set runs {}
    foreach c $corners { lappend runs "--corner $c" }
    set head "# records/timing_curve.tcl: signoff sim signoff/sabit.toml timing [join $runs { and }]\
        --at npe=[join $sizes ,] (extracted core); sigma_t = (integrated .noise at cin with the comparator's input\
        noise, at 1 pe) / (slope of each pulse at cin where it crosses the half-photoelectron threshold), an estimate"
    spit $csv "$head\n[join $cols ,]\n[join $rows \n]\n"
    foreach c $corners {
        set parts {}
        foreach n $sizes { lappend parts [format "%d pe %.1f ps" $n [lindex [dict get $curves $c $n] 0]] }
        puts "timing $c: [join $parts {, }]"
    }
    puts "timing_curve: wrote $csv"
}

if {[info exists ::argv0] &&
    [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {records::timing_curve $::argv} msg]} {
        puts stderr "timing_curve.tcl: error: $msg"
        exit 1
    }
    exit 0
}
