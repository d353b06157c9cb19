# dark_count.tcl - the model's dark-count run at typ: ToT histogram and its first peak against the transistors' 1-pe ToT

source [file join [file dirname [file normalize [info script]]] tot_curve.tcl]

namespace eval records {
    # dark counts of the bench SiPM, as the model bench's dark-count run (benches/model.tcl): 200 kcounts/s,
    # 2,000 primary avalanches, optical crosstalk adding a photoelectron with this probability per step
    # (model/arrivals.tcl says why 5 %), seed 1 for the arrivals and the noise
    variable DARK_RATE_HZ 200e3
    variable DARK_N 2000
    variable DARK_XTALK 0.05
    variable DARK_SEED 1
    # histogram bin, as the model bench's: about half the 1-pe ToT spread
    variable DARK_BIN_NS 0.5
}

proc records::dark_count {argv} {
    variable ROOT
    variable BUILD
    variable DARK_RATE_HZ
    variable DARK_N
    variable DARK_XTALK
    variable DARK_SEED
    variable DARK_BIN_NS
    variable MISS_PCT
    if {[llength $argv] != 3} {
        error "usage: tclsh records/dark_count.tcl PARAMS TRANSISTOR_RUNS CSV"
    }
    lassign $argv params runs csv
    set tr [transistor_runs $runs]
    if {![dict exists $tr 1]} { error "no transistor run at 1 pe in $runs (typ_npe_1.0)" }
    set tot1 [lindex [dict get $tr 1] 0]

    # arrivals
    set arr [file join $ROOT model arrivals.tcl]
    if {![file exists $arr]} { error "arrival generator not found: $arr" }
    set ev [run "the arrival generator" [info nameofexecutable] $arr $DARK_RATE_HZ $DARK_N $DARK_XTALK $DARK_SEED]
    set evfile [file join $ROOT $BUILD dark_events.txt]
    spit $evfile "$ev\n"
    set events [tot::read_events $evfile]
    if {[llength $events] != $DARK_N} {
        error "the arrival generator gave [llength $events] events, not $DARK_N"
    }
    set npes [dict create]
    foreach e $events { dict incr npes [lindex $e 1] }
    set span [expr {([lindex $events end 0] - [lindex $events 0 0]) * 1e-9}]

    # the model, noise on
    set exe [build_model]
    set pulses [run_model $exe $params $evfile [file join $ROOT $BUILD dark_pulses.txt] $DARK_SEED 1]
    set tots [hist::tots $pulses]
    set counts [hist::bin $tots $DARK_BIN_NS]
    set peak [hist::peak $counts $DARK_BIN_NS]
    set e [err_pct $peak $tot1]
    set check [expr {abs($e) > $MISS_PCT ? "miss" : "ok"}]

    set rows {}
    set k 0
    foreach c $counts {
        lappend rows [format "%.4f,%d" [hist::centre $k $DARK_BIN_NS] $c]
        incr k
    }
    set mix {}
    foreach n [lsort -integer [dict keys $npes]] { lappend mix "$n pe [dict get $npes $n]" }
    set head "# records/dark_count.tcl: model (iverilog -g2012, [join [set [namespace current]::SOURCES] { }]) at typ, parameters\
        [file normalize $params], noise on, seed $DARK_SEED; events: tclsh model/arrivals.tcl $DARK_RATE_HZ $DARK_N $DARK_XTALK\
        $DARK_SEED ([join $mix {, }]); ToT histogram in [format %g $DARK_BIN_NS] ns bins (meas/hist.tcl), [llength $tots]\
        pulses; first peak [format %.3f $peak] ns against the transistors' 1-pe ToT [format %.3f $tot1] ns (signoff sim\
        signoff/sabit.toml tot_pe --corner typ, extracted core): error [format %+.2f $e] %, $check (a miss beyond [format %g $MISS_PCT] %)"
    set head [string map [list "$ROOT/" ""] $head]
    spit $csv "$head\nbin_centre_ns,count\n[join $rows \n]\n"
    puts [format "dark_events = %d" [llength $events]]
    puts "dark_mix: [join $mix {, }]"
    puts [format "dark_rate_hz = %.6g" [expr {([llength $events] - 1) / $span}]]
    puts [format "dark_pulses = %d" [llength $tots]]
    puts [format "hist_peak_ns = %.6g" $peak]
    puts [format "tot_1pe_tr_ns = %.6g" $tot1]
    puts [format "dark_peak_err_pct = %.4g" $e]
    puts "dark_count: first peak [format %.3f $peak] ns against [format %.3f $tot1] ns on transistors, [format %+.2f $e] % ($check)"
    puts "dark_count: wrote $csv"
}

if {[info exists ::argv0] &&
    [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {records::dark_count $::argv} msg]} {
        puts stderr "dark_count.tcl: error: $msg"
        exit 1
    }
    exit 0
}
