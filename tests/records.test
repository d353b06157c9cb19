# records.test - tests of records/timing_curve.tcl and records/jitter_floor.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set records [file join [file dirname $here] records]
source [file join $records jitter_floor.tcl]

set tmpbase [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set tmp [file join $tmpbase sabit-records-[pid]]
file mkdir $tmp

# ---------------------------------------------------------------- utilities

proc wfile {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

proc slurp {path} {
    set fh [open $path r]
    set t [read $fh]
    close $fh
    return $t
}

# a script of records/ as a program: {exit-status stdout stderr}
proc run {script args} {
    set outf [file join $::tmp stdout.txt]
    set errf [file join $::tmp stderr.txt]
    set status [catch {exec [info nameofexecutable] [file join $::records $script] {*}$args > $outf 2> $errf} msg opts]
    if {$status} {
        set ec [dict get $opts -errorcode]
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    return [list $status [slurp $outf] [slurp $errf]]
}

# a run that must fail: status, whether stdout is empty, and whether stderr matches PATTERN
proc fails {result pattern} {
    lassign $result status out err
    list [expr {$status != 0}] [expr {[string trim $out] eq ""}] [regexp -nocase -- $pattern $err]
}

# one timing run folder DIR/CORNER_npe_N.0 with meas/jitter.tcl's three figures
proc timing_run {dir corner n sigma_ps slope sigma_uv {log "Note: Simulation executed\n"}} {
    set d [file join $dir ${corner}_npe_$n.0]
    wfile [file join $d run.log] $log
    wfile [file join $d post.log] "slope_mv_ns = $slope\nsigma_v_uv = $sigma_uv\nsigma_ps = $sigma_ps\n"
    return $d
}

# two corners at 1, 2 and 20 pe: sigma_ps = sigma_v / slope
proc timing_set {name} {
    set typ [file join $::tmp $name typ]
    set sh [file join $::tmp $name sh]
    timing_run $typ typ 1 315.52 4.1276 1302.3
    timing_run $typ typ 2 180.00 7.235 1302.3
    timing_run $typ typ 20 60.25 21.615 1302.3
    timing_run $sh slow_hot 20 69.36 18.819 1305.4
    timing_run $sh slow_hot 1 356.80 3.6586 1305.4
    timing_run $sh slow_hot 2 200.10 6.5237 1305.4
    list $typ $sh
}

# ---------------------------------------------------------------- timing_curve.tcl

test timing-1 {two corners: one row per size, rising, corners in the order given} -body {
    lassign [timing_set t1] typ sh
    set csv [file join $tmp t1.csv]
    lassign [run timing_curve.tcl $csv $typ $sh] status out err
    set lines [split [string trim [slurp $csv]] \n]
    list $status [string match "# records/timing_curve.tcl: signoff sim signoff/sabit.toml timing --corner typ and --corner slow_hot --at npe=1,2,20 *" [lindex $lines 0]] \
        [lrange $lines 1 end] [regexp -line {^timing slow_hot: 1 pe 356.8 ps, 2 pe 200.1 ps, 20 pe 69.4 ps$} $out]
} -result {0 1 {npe,sigma_typ_ps,sigma_slow_hot_ps,slope_typ_mv_ns,slope_slow_hot_mv_ns 1,315.52,356.80,4.1276,3.6586 2,180.00,200.10,7.2350,6.5237 20,60.25,69.36,21.6150,18.8190} 1}

test timing-2 {the corners the other way round: their columns swap} -body {
    lassign [timing_set t2] typ sh
    set csv [file join $tmp t2.csv]
    lassign [run timing_curve.tcl $csv $sh $typ] status out err
    list $status [lindex [split [slurp $csv] \n] 1] [lindex [split [slurp $csv] \n] 2]
} -result {0 npe,sigma_slow_hot_ps,sigma_typ_ps,slope_slow_hot_mv_ns,slope_typ_mv_ns 1,356.80,315.52,3.6586,4.1276}

test timing-3 {a garbled figure fails} -body {
    lassign [timing_set t3] typ sh
    wfile [file join $sh slow_hot_npe_2.0 post.log] "slope_mv_ns = 6.5x\nsigma_v_uv = 1305.4\nsigma_ps = 200.1\n"
    fails [run timing_curve.tcl [file join $tmp t3.csv] $typ $sh] {not a finite number}
} -result {1 1 1}

test timing-4 {a missing figure fails} -body {
    lassign [timing_set t4] typ sh
    wfile [file join $sh slow_hot_npe_2.0 post.log] "slope_mv_ns = 6.5\nsigma_v_uv = 1305.4\n"
    fails [run timing_curve.tcl [file join $tmp t4.csv] $typ $sh] {no figure sigma_ps}
} -result {1 1 1}

test timing-5 {a missing post log fails} -body {
    lassign [timing_set t5] typ sh
    file delete [file join $typ typ_npe_20.0 post.log]
    fails [run timing_curve.tcl [file join $tmp t5.csv] $typ $sh] {not found}
} -result {1 1 1}

test timing-6 {an Error line in a run's log fails} -body {
    lassign [timing_set t6] typ sh
    timing_run $typ typ 2 180.00 7.235 1302.3 "Error: jitter: npe below 1\n"
    fails [run timing_curve.tcl [file join $tmp t6.csv] $typ $sh] {npe below 1}
} -result {1 1 1}

test timing-7 {no run at 1 pe fails} -body {
    lassign [timing_set t7] typ sh
    file delete -force [file join $sh slow_hot_npe_1.0]
    fails [run timing_curve.tcl [file join $tmp t7.csv] $typ $sh] {no run at 1 pe}
} -result {1 1 1}

test timing-8 {corners run at different sizes fail} -body {
    lassign [timing_set t8] typ sh
    file delete -force [file join $sh slow_hot_npe_2.0]
    fails [run timing_curve.tcl [file join $tmp t8.csv] $typ $sh] {runs 1,20 pe}
} -result {1 1 1}

test timing-9 {a noise at 20 pe other than at 1 pe fails} -body {
    lassign [timing_set t9] typ sh
    timing_run $typ typ 20 60.25 21.615 1402.3
    fails [run timing_curve.tcl [file join $tmp t9.csv] $typ $sh] {not that of 1 pe}
} -result {1 1 1}

test timing-10 {a non-positive sigma fails} -body {
    lassign [timing_set t10] typ sh
    timing_run $typ typ 2 -180.00 7.235 1302.3
    fails [run timing_curve.tcl [file join $tmp t10.csv] $typ $sh] {not positive}
} -result {1 1 1}

test timing-11 {an empty or missing run folder fails} -body {
    file mkdir [file join $tmp t11]
    list {*}[fails [run timing_curve.tcl [file join $tmp t11.csv] [file join $tmp t11]] {no timing run}] \
        {*}[fails [run timing_curve.tcl [file join $tmp t11.csv] [file join $tmp nosuch]] {not found}]
} -result {1 1 1 1 1 1}

test timing-12 {no run folder given fails} -body {
    fails [run timing_curve.tcl [file join $tmp t12.csv]] {usage}
} -result {1 1 1}

# ---------------------------------------------------------------- jitter_floor.tcl

# the floor deck's output: its figures among the measures of its search (sl is printed many times)
proc floor_text {args} {
    set d [dict create \
        ideal_pair_ma 5.146667e+00 en_a_nv_rthz 2.231784e-01 in_a_pa_rthz 5.000000e+00 rin_ohm 2.000000e+01 \
        en_b_nv_rthz 0.704149 in_b_pa_rthz 7.87314 \
        floor_a_ps 140.148 floor_a_p1_mhz 200 floor_a_p2_mhz 200 floor_a_p3_mhz 237.841 floor_a_p4_mhz 237.841 \
        floor_a_evals 280 floor_a_other_noise_pct -2.22045E-14 floor_a_en_check_nv_rthz 0.223178 floor_a_in_check_pa_rthz 5 \
        floor_b_ps 333.915 floor_b_p1_mhz 118.921 floor_b_p2_mhz 141.421 floor_b_p3_mhz 141.421 floor_b_p4_mhz 141.421 \
        floor_b_evals 435 floor_b_other_noise_pct -2.22045E-14 floor_b_en_check_nv_rthz 0.704149 floor_b_in_check_pa_rthz 7.87316]
    foreach {k v} $args {
        if {$v eq "-"} { dict unset d $k } else { dict set d $k $v }
    }
    set t "Circuit: * jitter_floor\npk                  =  1.446935e-05 at=  1.646140e-08\nsl                  =  1.881603e+03\nsl                  =  2.263756e+03\n"
    dict for {k v} $d { append t "$k = $v\n" }
    return $t
}

test floor-1 {the deck's figures for (a) and (b), its search's measures left aside} -body {
    set r [records::floor_figures [floor_text] deck 0.704149 7.87314]
    list [dict get $r a ps] [dict get $r a en_nv_rthz] [dict get $r a in_pa_rthz] [dict get $r a p3_mhz] \
        [dict get $r b ps] [dict get $r b en_nv_rthz] [dict get $r b in_pa_rthz] [dict get $r b evals]
} -result {140.148 0.2231784 5.0 237.841 333.915 0.704149 7.87314 435.0}

test floor-2 {an Error line fails} -body {
    records::floor_figures "[floor_text]Error: jitter_floor: the slope at the threshold is not positive\n" deck 0.704149 7.87314
} -returnCodes error -match glob -result {deck: Error: jitter_floor: the slope*}

test floor-3 {a missing floor of (b) fails} -body {
    records::floor_figures [floor_text floor_b_ps -] deck 0.704149 7.87314
} -returnCodes error -match glob -result {*no figure floor_b_ps*}

test floor-4 {series noise twice the asked fails} -body {
    records::floor_figures [floor_text floor_a_en_check_nv_rthz 0.446356] deck 0.704149 7.87314
} -returnCodes error -match glob -result {*floor_a_en_check_nv_rthz = 0.446356, asked 0.2231784*}

test floor-5 {parallel noise half the asked fails} -body {
    records::floor_figures [floor_text floor_b_in_check_pa_rthz 3.93658] deck 0.704149 7.87314
} -returnCodes error -match glob -result {*floor_b_in_check_pa_rthz*}

test floor-6 {noise from elsewhere than the two noise resistors fails} -body {
    records::floor_figures [floor_text floor_b_other_noise_pct 5.0] deck 0.704149 7.87314
} -returnCodes error -match glob -result {*other_noise_pct = 5.0*}

test floor-7 {(b) run at another noise than asked fails} -body {
    records::floor_figures [floor_text] deck 0.6 7.87314
} -returnCodes error -match glob -result {*(b) ran at e_n 0.704149*}

test floor-8 {a garbled floor fails} -body {
    records::floor_figures [floor_text floor_a_ps 140.1x] deck 0.704149 7.87314
} -returnCodes error -match glob -result {*not a finite number*}

# a jitter bench run folder: run.log and post.log
proc jitter_dir {name post {log "Note: Simulation executed\n"}} {
    set d [file join $::tmp $name slow_hot]
    wfile [file join $d run.log] $log
    wfile [file join $d post.log] $post
    return $d
}
set jpost "slope_mv_ns = 3.65857\nsigma_v_uv = 1305.39\nsigma_ps = 356.804\nlargest noise contributors at cin, uV rms, largest first:\nnoise_xf3_uv = 737.197\ninput noise at in, series and parallel, fit over 10-300 MHz:\nen_nv_rthz = 0.704149\nin_pa_rthz = 7.87314\nin_fit_dev_pct = 7.82181\n"

test floor-9 {the jitter bench's run: sigma_ps, e_n, i_n and the fit's deviation} -body {
    records::jitter_run [jitter_dir j1 $jpost]
} -result {sigma_ps 356.804 en_nv_rthz 0.704149 in_pa_rthz 7.87314 in_fit_dev_pct 7.82181}

test floor-10 {a jitter run without e_n fails} -body {
    records::jitter_run [jitter_dir j2 [string map {"en_nv_rthz = 0.704149\n" ""} $jpost]]
} -returnCodes error -match glob -result {*no figure en_nv_rthz*}

test floor-11 {a garbled i_n fails} -body {
    records::jitter_run [jitter_dir j3 [string map {"7.87314" "7.87.314"} $jpost]]
} -returnCodes error -match glob -result {*not a finite number*}

test floor-12 {a negative e_n fails} -body {
    records::jitter_run [jitter_dir j4 [string map {"= 0.704149" "= -0.704149"} $jpost]]
} -returnCodes error -match glob -result {*out of range*}

test floor-13 {an Error in the jitter run's log fails} -body {
    records::jitter_run [jitter_dir j5 $jpost "Error: jitter: the 1-pe pre-run gave no peak at cin\n"]
} -returnCodes error -match glob -result {*no peak at cin*}

test floor-14 {a missing run folder fails, and so does a wrong argument count} -body {
    list {*}[fails [run jitter_floor.tcl [file join $tmp nosuch] [file join $tmp f.csv]] {not found}] \
        {*}[fails [run jitter_floor.tcl [file join $tmp f.csv]] {usage}]
} -result {1 1 1 1 1 1}

# ---------------------------------------------------------------- end

file delete -force $tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
