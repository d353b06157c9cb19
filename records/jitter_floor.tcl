# jitter_floor.tcl - the jitter floor at one photoelectron: the ideal 6.5 mW front end and the design's input noise

source [file join [file dirname [file normalize [info script]]] tot_curve.tcl]

namespace eval records {
    variable FLOOR_DECK benches/jitter_floor.sp
    # per case (a, b): floor_T_KEY
    variable FLOOR_KEYS {ps p1_mhz p2_mhz p3_mhz p4_mhz evals other_noise_pct en_check_nv_rthz in_check_pa_rthz}
    # the deck's noise against the densities asked (relative), and the noise from elsewhere (%)
    variable CHECK_TOL 1e-3
    variable OTHER_PCT 0.1
}

# the jitter bench's run at one corner (signoff sim signoff/sabit.toml jitter --corner C --out OUT, folder
# OUT/spec/jitter/C): post.log's figures -> dict sigma_ps en_nv_rthz in_pa_rthz in_fit_dev_pct
proc records::jitter_run {dir} {
    set log [file join $dir run.log]
    set text [slurp $log "jitter run log"]
    if {[regexp -line {^\s*Error.*$} $text line]} { error "$log: $line" }
    set plog [file join $dir post.log]
    set f [figures [slurp $plog "jitter post log"] $plog]
    set out [dict create]
    foreach k {sigma_ps en_nv_rthz in_pa_rthz in_fit_dev_pct} {
        set x [need $f $k $plog]
        if {$x < 0 || ($x == 0 && $k ne "in_fit_dev_pct")} { error "$plog: $k = $x is out of range" }
        dict set out $k $x
    }
    return $out
}

# the floor deck's output -> dict {a {KEY value ...} b {...}}; its own checks are held here
# (an Error line, a missing figure, a noise other than asked)
proc records::floor_figures {text what en_b in_b} {
    variable FLOOR_KEYS
    variable CHECK_TOL
    variable OTHER_PCT
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|error)} $line]} { error "$what: $line" }
        # its own figures; the measures of the search print other names
        if {[regexp {^(floor_[ab]_|en_[ab]_|in_[ab]_|ideal_|rin_)} $line]} { lappend lines $line }
    }
    set f [figures [join $lines \n] $what]
    set asked [dict create a [list [need $f en_a_nv_rthz $what] [need $f in_a_pa_rthz $what]] b [list $en_b $in_b]]
    lassign [dict get $asked b] en in
    if {abs([need $f en_b_nv_rthz $what] / $en - 1) > $CHECK_TOL || abs([need $f in_b_pa_rthz $what] / $in - 1) > $CHECK_TOL} {
        error "$what: (b) ran at e_n [dict get $f en_b_nv_rthz], i_n [dict get $f in_b_pa_rthz], not $en, $in"
    }
    set out [dict create]
    foreach t {a b} {
        set d [dict create]
        foreach k $FLOOR_KEYS { dict set d $k [need $f floor_${t}_$k $what] }
        lassign [dict get $asked $t] en in
        dict set d en_nv_rthz $en
        dict set d in_pa_rthz $in
        if {[dict get $d ps] <= 0} { error "$what: floor_${t}_ps = [dict get $d ps] is not positive" }
        foreach {k want} [list en_check_nv_rthz $en in_check_pa_rthz $in] {
            if {abs([dict get $d $k] / $want - 1) > $CHECK_TOL} {
                error "$what: floor_${t}_$k = [dict get $d $k], asked $want"
            }
        }
        if {abs([dict get $d other_noise_pct]) > $OTHER_PCT} {
            error "$what: floor_${t}_other_noise_pct = [dict get $d other_noise_pct]: noise from elsewhere than the two noise resistors"
        }
        dict set out $t $d
    }
    return $out
}

proc records::jitter_floor {argv} {
    variable ROOT
    variable FLOOR_DECK
    if {[llength $argv] != 2} {
        error "usage: tclsh records/jitter_floor.tcl JITTER_RUN CSV"
    }
    lassign $argv rundir csv
    set j [jitter_run $rundir]
    set corner [file tail [file normalize $rundir]]
    set en [dict get $j en_nv_rthz]
    set in [dict get $j in_pa_rthz]
    set deck [file join $ROOT $FLOOR_DECK]
    slurp $deck "floor deck"
    set text [run "the floor deck" ngspice -n -b -D en_b=$en -D in_b=$in $deck]
    set fl [floor_figures $text $FLOOR_DECK $en $in]

    set rows {}
    foreach t {a b} {
        set d [dict get $fl $t]
        set row [list $t]
        foreach k {en_nv_rthz in_pa_rthz ps p1_mhz p2_mhz p3_mhz p4_mhz evals} {
            lappend row [format %.6g [dict get $d $k]]
        }
        lappend rows [join $row ,]
    }
    set head "# records/jitter_floor.tcl: ngspice -b $FLOOR_DECK (ideal elements, 85 C, Rin 20 ohm, four real poles\
        placed by its grid search); a: the ideal 6.5 mW front end; b: e_n and i_n (meas/jitter.tcl, fit over 10-300 MHz)\
        of signoff sim signoff/sabit.toml jitter --corner $corner (extracted core), whose sigma_ps is\
        [format %.2f [dict get $j sigma_ps]]"
    spit $csv "$head\ncase,en_nv_rthz,in_pa_rthz,floor_ps,p1_mhz,p2_mhz,p3_mhz,p4_mhz,evals\n[join $rows \n]\n"
    set a [dict get $fl a]
    set b [dict get $fl b]
    puts [format "floor (a), the ideal 6.5 mW front end (e_n %.4g nV/rtHz, i_n %.4g pA/rtHz): %.1f ps" \
              [dict get $a en_nv_rthz] [dict get $a in_pa_rthz] [dict get $a ps]]
    puts [format "floor (b), the design's input noise at %s (e_n %.4g nV/rtHz, i_n %.4g pA/rtHz, fit within %.1f %%): %.1f ps" \
              $corner $en $in [dict get $j in_fit_dev_pct] [dict get $b ps]]
    puts [format "the jitter bench at %s: %.1f ps" $corner [dict get $j sigma_ps]]
    puts "jitter_floor: wrote $csv"
}

if {[info exists ::argv0] &&
    [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {records::jitter_floor $::argv} msg]} {
        puts stderr "jitter_floor.tcl: error: $msg"
        exit 1
    }
    exit 0
}
