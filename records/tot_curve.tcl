# tot_curve.tcl - the model's time over threshold from 1 to 20 photoelectrons at typ, against the transistors

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] meas wave.tcl]
source [file join [file dirname $here] meas tot.tcl]
source [file join [file dirname $here] meas hist.tcl]

namespace eval records {
    variable ROOT [file dirname [file dirname [file normalize [info script]]]]
    # the model, as the project builds it
    variable SOURCES {model/sabit_channel.sv model/sabit_model_tb.sv}
    variable BUILD build/records
    # events: npe = 1 .. 20, one every 2 us from 1 us (the coupling recovers in about 0.2 us)
    variable NPE_MAX 20
    variable FIRST_NS 1000.0
    variable SPACING_NS 2000.0
    variable SEED 1
    # a model ToT further than this from the transistors' is a miss
    variable MISS_PCT 10.0
}

# text of a file, or an error naming it
proc records::slurp {path what} {
    if {![file exists $path]} { error "$what not found: $path" }
    if {[catch {open $path r} fh]} { error "cannot open $what $path: $fh" }
    set text [read $fh]
    close $fh
    return $text
}

proc records::spit {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# a command's output; its failure, or a line of it that reads as an error, is an error
proc records::run {what args} {
    if {[catch {exec {*}$args 2>@1} out opts]} {
        error "$what failed: [join $args { }]\n$out"
    }
    foreach line [split $out \n] {
        if {[regexp {^\s*(ERROR|FATAL|Error|Fatal|error:)} $line]} {
            error "$what: [join $args { }]: $line"
        }
    }
    return $out
}

# the model's executable, compiled from its sources
proc records::build_model {} {
    variable ROOT
    variable SOURCES
    variable BUILD
    set srcs {}
    foreach s $SOURCES {
        set p [file join $ROOT $s]
        if {![file exists $p]} { error "model source not found: $p" }
        lappend srcs $p
    }
    set exe [file join $ROOT $BUILD sabit_model]
    file mkdir [file dirname $exe]
    file delete -force $exe
    run "iverilog" iverilog -g2012 -o $exe {*}$srcs
    if {![file exists $exe]} { error "iverilog wrote no $exe" }
    return $exe
}

# one model run -> its pulses {rise_ns fall_ns}; the model's own summary lines ("model: ...") are printed
proc records::run_model {exe params events out seed noise} {
    variable ROOT
    variable SOURCES
    slurp $params "model parameter file"
    # the parameters come from the model bench's fits: they must be newer than the model and its bench
    foreach s [list {*}$SOURCES benches/model.tcl] {
        if {[file mtime [file join $ROOT $s]] > [file mtime $params]} {
            error "$s is newer than the parameters $params: run the model bench again"
        }
    }
    file delete -force $out
    set log [run "the model" vvp -n $exe +params=$params +events=$events +out=$out +seed=$seed +noise=$noise]
    foreach line [split $log \n] {
        if {[string match "model: *" $line]} { puts $line }
    }
    return [hist::read_pulses $out]
}

# "name = number" lines of a text -> dict; a name given twice or a value that is not a number is an error
proc records::figures {text what} {
    set d [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} { continue }
        set x [wave::number $value]
        if {$x eq ""} { error "$what: $name = '$value' is not a finite number" }
        if {[dict exists $d $name]} { error "$what: $name is printed twice" }
        dict set d $name $x
    }
    return $d
}

# one figure of a dict, or an error naming the file
proc records::need {d name what} {
    if {![dict exists $d $name]} { error "$what: no figure $name" }
    return [dict get $d $name]
}

# transistor runs of the tot_pe bench (signoff sim ... tot_pe --corner typ --at npe=...):
# folder RUNS/typ_npe_N.0/run.log -> dict npe {tot_ns delay_ns}
proc records::transistor_runs {runs} {
    if {![file isdirectory $runs]} { error "transistor runs not found: $runs" }
    set out [dict create]
    foreach dir [lsort [glob -nocomplain -directory $runs -type d typ_npe_*]] {
        if {![regexp {^typ_npe_([0-9]+)(\.0)?$} [file tail $dir] -> n]} {
            error "transistor run folder [file tail $dir]: npe is not a whole number"
        }
        set n [scan $n %d]
        set log [file join $dir run.log]
        set text [slurp $log "transistor run log"]
        if {[regexp -line {^Error: tot_pe: .*$} $text line]} { error "$log: $line" }
        set f [figures $text $log]
        if {[need $f pulses $log] != 1} { error "$log: [dict get $f pulses] pulses, want one" }
        set tot [need $f tot_ns $log]
        set dly [need $f delay_ns $log]
        if {$tot <= 0} { error "$log: tot_ns = $tot is not positive" }
        dict set out $n [list $tot $dly]
    }
    if {[dict size $out] == 0} { error "no transistor run in $runs (typ_npe_*)" }
    return $out
}

# signed error of a against b, in percent
proc records::err_pct {a b} {
    return [expr {($a - $b) / $b * 100.0}]
}

proc records::tot_curve {argv} {
    variable ROOT
    variable BUILD
    variable NPE_MAX
    variable FIRST_NS
    variable SPACING_NS
    variable SEED
    variable MISS_PCT
    if {[llength $argv] != 3} {
        error "usage: tclsh records/tot_curve.tcl PARAMS TRANSISTOR_RUNS CSV"
    }
    lassign $argv params runs csv
    set tr [transistor_runs $runs]

    # model: one event per npe, noise off
    set ev ""
    set starts {}
    for {set n 1} {$n <= $NPE_MAX} {incr n} {
        set t [expr {$FIRST_NS + ($n - 1) * $SPACING_NS}]
        append ev [format "%.1f %d\n" $t $n]
        lappend starts $t
    }
    set evfile [file join $ROOT $BUILD tot_curve_events.txt]
    spit $evfile $ev
    tot::read_events $evfile
    set exe [build_model]
    set pulses [run_model $exe $params $evfile [file join $ROOT $BUILD tot_curve_pulses.txt] $SEED 0]
    set mine [hist::per_event $pulses $starts]

    set rows {}
    set lines {}
    set misses {}
    set n 0
    foreach p $mine t0 $starts {
        incr n
        lassign $p r f
        set tm [expr {$f - $r}]
        set dm [expr {$r - $t0}]
        if {[dict exists $tr $n]} {
            lassign [dict get $tr $n] tt dt
            set e [err_pct $tm $tt]
            set check [expr {abs($e) > $MISS_PCT ? "miss" : "ok"}]
            if {$check eq "miss"} { lappend misses [format "%d pe (%+.1f %%)" $n $e] }
            lappend rows [format "%d,%.4f,%.4f,%.2f,%s" $n $tm $tt $e $check]
            lappend lines [format "tot_%dpe: model %.3f ns, transistors %.3f ns, error %+.2f %% (%s); delay: model %.3f ns, transistors %.3f ns, error %+.2f %%" \
                               $n $tm $tt $e $check $dm $dt [err_pct $dm $dt]]
        } else {
            lappend rows [format "%d,%.4f,,," $n $tm]
            lappend lines [format "tot_%dpe: model %.3f ns; delay: model %.3f ns" $n $tm $dm]
        }
    }
    foreach n [dict keys $tr] {
        if {$n < 1 || $n > $NPE_MAX} { error "transistor run at $n pe is outside 1 to $NPE_MAX" }
    }
    set head "# records/tot_curve.tcl: model (iverilog -g2012, [join [set [namespace current]::SOURCES] { }]) at typ, parameters\
        [file normalize $params], one event per npe every [format %g $SPACING_NS] ns, noise off, seed $SEED;\
        transistors: signoff sim signoff/sabit.toml tot_pe --corner typ --at npe=[join [lsort -integer [dict keys $tr]] ,]\
        (extracted core); check: a miss where |error| > [format %g $MISS_PCT] %"
    set head [string map [list "$ROOT/" ""] $head]
    spit $csv "$head\nnpe,tot_model_ns,tot_transistor_ns,err_pct,check\n[join $rows \n]\n"
    puts [join $lines \n]
    puts "tot_curve: [dict size $tr] transistor points, [llength $misses] over [format %g $MISS_PCT] %[expr {[llength $misses] ? ": [join $misses {, }]" : ""}]"
    puts "tot_curve: wrote $csv"
}

if {[info exists ::argv0] &&
    [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {records::tot_curve $::argv} msg]} {
        puts stderr "tot_curve.tcl: error: $msg"
        exit 1
    }
    exit 0
}
