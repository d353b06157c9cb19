# meas.test - tests of meas/wave.tcl, meas/jitter.tcl and meas/tot.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set meas [file join [file dirname $here] meas]
source [file join $meas wave.tcl]
source [file join $meas jitter.tcl]
source [file join $meas tot.tcl]

set tmpbase [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set tmp [file join $tmpbase sabit-meas-[pid]]
file mkdir $tmp

# ---------------------------------------------------------------- utilities

# write a file in the temporary folder, return its path
proc wfile {name text} {
    set path [file join $::tmp $name]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# write a wrdata-style file: header "time VEC", rows as ngspice prints them
proc write_wave {name vec times values} {
    set text [format " %-15s %-15s\n" time $vec]
    foreach t $times v $values {
        append text [format " %.12e  %.12e \n" $t $v]
    }
    return [wfile $name $text]
}

# value of a piecewise-linear waveform PTS {t0 v0 t1 v1 ...} at T
proc pwl_at {pts t} {
    if {$t <= [lindex $pts 0]} { return [lindex $pts 1] }
    set n [llength $pts]
    for {set i 0} {$i + 3 < $n} {incr i 2} {
        lassign [lrange $pts $i [expr {$i + 3}]] t0 v0 t1 v1
        if {$t <= $t1} { return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}] }
    }
    return [lindex $pts end]
}

# sample times: a regular grid of STEP from 0 to TEND merged with the PWL corners
proc grid {tend step {pts {}}} {
    set ts {}
    set n [expr {int(round($tend / $step))}]
    for {set i 0} {$i <= $n} {incr i} { lappend ts [expr {$i * $step}] }
    foreach {t v} $pts { if {$t >= 0 && $t <= $tend} { lappend ts $t } }
    set ts [lsort -real -unique $ts]
    set out {}
    foreach t $ts {
        if {[llength $out] == 0 || $t - [lindex $out end] > 1e-15} { lappend out $t }
    }
    return $out
}

proc write_pwl {name vec pts tend step} {
    set ts [grid $tend $step $pts]
    set vs {}
    foreach t $ts { lappend vs [pwl_at $pts $t] }
    return [write_wave $name $vec $ts $vs]
}

# run a meas script as a program: {exit-status stdout stderr}
proc run {script args} {
    set outf [file join $::tmp stdout.txt]
    set errf [file join $::tmp stderr.txt]
    set status [catch {exec [info nameofexecutable] [file join $::meas $script] {*}$args > $outf 2> $errf} msg opts]
    if {$status} {
        set ec [dict get $opts -errorcode]
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    set fh [open $outf r]; set out [read $fh]; close $fh
    set fh [open $errf r]; set err [read $fh]; close $fh
    return [list $status $out $err]
}

# the number printed as "NAME = number" in OUT, or "none"
proc fig {out name} {
    if {[regexp -line "^[string map {( \\( ) \\)} $name] = (\\S+)\$" $out -> v]} { return $v }
    return none
}

# 1 if |got/want - 1| <= tol
proc near {got want tol} {
    expr {$got ne "none" && abs($got / $want - 1.0) <= $tol}
}

# a run that must fail: status, whether stdout is empty, and whether stderr matches PATTERN
proc fails {result pattern} {
    lassign $result status out err
    list [expr {$status != 0}] [expr {[string trim $out] eq ""}] [regexp -nocase -- $pattern $err]
}

set ns 1e-9
set ps 1e-12

# ---------------------------------------------------------------- wave.tcl

set okwave [write_wave ok.txt v(cin) {0 1e-9 2e-9} {0.3 0.29 0.28}]

test wave-1 {reads the scale and an asked vector by name} -body {
    set d [wave::read $okwave {v(cin)}]
    list [dict get $d time] [dict get $d v(cin)]
} -result {{0.0 1e-9 2e-9} {0.3 0.29 0.28}}

test wave-2 {picks the asked column among several} -body {
    set f [wfile three.txt " time v(a) v(b)\n 0 1 10\n 1e-9 2 20\n"]
    dict get [wave::read $f {v(b)}] v(b)
} -result {10.0 20.0}

test wave-3 {missing file fails} -body {
    wave::read [file join $tmp nosuch.txt] {v(cin)}
} -returnCodes error -match glob -result {*not found*}

test wave-4 {empty file fails} -body {
    wave::read [wfile empty.txt ""] {v(cin)}
} -returnCodes error -match glob -result {*empty*}

test wave-5 {header without data rows fails} -body {
    wave::read [wfile hdr.txt " time v(cin)\n"] {v(cin)}
} -returnCodes error -match glob -result {*0 data rows*}

test wave-6 {header without the asked vector fails} -body {
    wave::read $okwave {v(out)}
} -returnCodes error -match glob -result {*no vector 'v(out)'*}

test wave-7 {row with a wrong column count fails} -body {
    wave::read [wfile cols.txt " time v(cin)\n 0 0.3\n 1e-9 0.29 0.1\n"] {v(cin)}
} -returnCodes error -match glob -result {*line 3: 3 columns*}

test wave-8 {non-number fails} -body {
    wave::read [wfile nan.txt " time v(cin)\n 0 0.3\n 1e-9 nan\n"] {v(cin)}
} -returnCodes error -match glob -result {*'nan' is not a finite number*}

test wave-9 {garbled number fails} -body {
    wave::read [wfile garb.txt " time v(cin)\n 0 0.3\n 1e-9 0.2x9\n"] {v(cin)}
} -returnCodes error -match glob -result {*'0.2x9' is not a finite number*}

test wave-10 {repeated time fails} -body {
    wave::read [wfile rep.txt " time v(cin)\n 0 0.3\n 1e-9 0.29\n 1e-9 0.28\n"] {v(cin)}
} -returnCodes error -match glob -result {*line 4: time * does not increase*}

test wave-11 {decreasing time fails} -body {
    wave::read [wfile dec.txt " time v(cin)\n 0 0.3\n 2e-9 0.29\n 1e-9 0.28\n"] {v(cin)}
} -returnCodes error -match glob -result {*does not increase*}

test wave-12 {headerless file (numbers first) fails} -body {
    wave::read [wfile nohdr.txt " 0 0.3\n 1e-9 0.29\n"] {v(cin)}
} -returnCodes error -match glob -result {*not vector names*}

test wave-13 {a leading zero is decimal, not octal} -body {
    wave::number 010
} -result 10.0

# ASCII raw file as ngspice writes it: NAMES and one point of VALUES
proc raw_text {names values {flags real} {plot "Integrated Noise"}} {
    set t "Title: synthetic\nDate: today\nPlotname: $plot\nFlags: $flags\n"
    append t "No. Variables: [llength $names]\nNo. Points: 1\nVariables:\n"
    set k 0
    foreach n $names {
        append t "\t$k\t$n\t[expr {[string match i(* $n] ? {current} : {voltage}}]\n"
        incr k
    }
    append t "Values:\n"
    set k 0
    foreach v $values {
        if {$k == 0} { append t " 0\t$v\n" } else { append t "\t$v\n" }
        incr k
    }
    return $t
}
proc write_raw {name names values args} {
    wfile $name [raw_text $names $values {*}$args]
}

test wave-14 {raw: names with spaces, values in order} -body {
    set f [write_raw r1.raw {v(a) {v(b_body 1/f noise)} i(c)} {1.5e-3 0 -2e-6}]
    set r [wave::read_raw $f]
    list [dict get $r plotname] [dict get $r names] [dict get $r points]
} -result {{Integrated Noise} {v(a) {v(b_body 1/f noise)} i(c)} {{0.0015 0.0 -2e-6}}}

test wave-15 {raw: complex plot fails} -body {
    wave::read_raw [write_raw r2.raw {v(a) v(b)} {1 2} complex]
} -returnCodes error -match glob -result {*only real plots*}

test wave-16 {raw: truncated values fail} -body {
    set t [raw_text {v(a) v(b) v(c)} {1 2 3}]
    wave::read_raw [wfile r3.raw [string range $t 0 [string last "\t3" $t]-1]]
} -returnCodes error -match glob -result {*truncated at point 0, variable 2*}

test wave-17 {raw: a value that is not a number fails} -body {
    wave::read_raw [write_raw r4.raw {v(a) v(b)} {1 nan}]
} -returnCodes error -match glob -result {*'nan' is not a finite number*}

test wave-18 {raw: a second plot fails} -body {
    set t [raw_text {v(a) v(b)} {1 2}]
    wave::read_raw [wfile r5.raw "$t$t"]
} -returnCodes error -match glob -result {*one plot only*}

test wave-19 {raw: a wrdata file is not a raw file} -body {
    wave::read_raw $okwave
} -returnCodes error -match glob -result {*not a raw-file header line*}

test wave-20 {raw: missing file fails} -body {
    wave::read_raw [file join $tmp nosuch.raw]
} -returnCodes error -match glob -result {*not found*}

test wave-21 {raw: variable count short of the header's fails} -body {
    set t [raw_text {v(a) v(b)} {1 2}]
    wave::read_raw [wfile r6.raw [string map {"No. Variables: 2" "No. Variables: 3"} $t]]
} -returnCodes error -match glob -result {*variable 2 expected*}

# ---------------------------------------------------------------- jitter.tcl

# Linear falling edge: cin 0.30 V, from 5 ns falls at 10 mV/ns to 0.28 V at 7 ns,
# holds, returns to 0.30 V by 20 ns. vth 0.29 V is crossed at 6 ns.
set lin {0 0.30 5e-9 0.30 7e-9 0.28 9e-9 0.28 20e-9 0.30 30e-9 0.30}
set linwave [write_pwl lin.txt v(cin) $lin 30e-9 10e-12]
# sigma_v = sqrt(1.0^2 + 0.5^2) mV = 1.11803 mV -> 111.803 ps at 10 mV/ns
set noise [wfile noise.txt "vth = 0.29\nsigma_cin_v = 1.0e-3\nsigma_comp_v = 0.5e-3\n"]

test jitter-1 {linear edge: slope, sigma_v and sigma_ps exact} -body {
    lassign [run jitter.tcl $linwave $noise] status out err
    # printed to 6 significant digits
    list $status [near [fig $out slope_mv_ns] 10.0 1e-5] \
        [near [fig $out sigma_v_uv] 1118.034 1e-5] [near [fig $out sigma_ps] 111.8034 1e-5]
} -result {0 1 1 1}

test jitter-2 {output is exactly three "name = number" lines} -body {
    lassign [run jitter.tcl $linwave $noise] status out err
    regexp -all -line {^[a-z_]+ = \S+$} $out
} -result 3

# Raised-cosine dip of depth A over 2T: v = b - A (1 - cos(pi t / T)) / 2 after t0.
# At half depth (t = t0 + T/2) the slope is -A pi / (2 T) (the steepest point).
# Irregular steps (7 and 13 ps alternating) as a simulator's adaptive step gives.
proc cosdip {name b A T t0 tend {sign -1}} {
    set ts {}; set vs {}
    set t 0.0; set i 0
    while {$t <= $tend} {
        lappend ts $t
        set x [expr {$t - $t0}]
        if {$x <= 0 || $x >= 2 * $T} { lappend vs $b } else {
            lappend vs [expr {$b + $sign * $A * (1 - cos(acos(-1) * $x / $T)) / 2}]
        }
        set t [expr {$t + (($i % 2) ? 13e-12 : 7e-12)}]
        incr i
    }
    return [write_wave $name v(cin) $ts $vs]
}

test jitter-3 {curved edge: slope within 1% of the analytic A*pi/(2T)} -body {
    # A 14 mV, T 4 ns -> 5.4978 mV/ns; vth at half depth
    set f [cosdip cos.txt 0.30 0.014 4e-9 5e-9 30e-9]
    set n [wfile ncos.txt "vth = 0.293\nsigma_cin_v = 0.5e-3\nsigma_comp_v = 0.3e-3\n"]
    lassign [run jitter.tcl $f $n] status out err
    set want_slope [expr {14.0 * acos(-1) / 8.0}]
    set want_ps [expr {hypot(0.5e-3, 0.3e-3) / ($want_slope * 1e6) * 1e12}]
    list $status [near [fig $out slope_mv_ns] $want_slope 0.01] [near [fig $out sigma_ps] $want_ps 0.01]
} -result {0 1 1}

# SiPM-like dip: v = b - A f(t - t0), f = (1 - e^(-x/1.22ns)) e^(-x/4.22ns) scaled
# to peak 1; vth at half the peak. The crossing and the slope there are found
# here by bisection and the analytic derivative.
proc sipm_f {x} {
    if {$x <= 0} { return 0.0 }
    expr {(1 - exp(-$x / 1.22e-9)) * exp(-$x / 4.22e-9)}
}
proc sipm_df {x} {
    expr {exp(-$x / 1.22e-9) / 1.22e-9 * exp(-$x / 4.22e-9)
          - (1 - exp(-$x / 1.22e-9)) * exp(-$x / 4.22e-9) / 4.22e-9}
}
test jitter-4 {SiPM-shaped edge: slope and sigma_ps within 2% of the analytic answer} -body {
    set tau1 1.22e-9; set tau2 4.22e-9
    set xpk [expr {$tau1 * log(($tau1 + $tau2) / $tau1)}]
    set fpk [sipm_f $xpk]
    set A 0.012; set b 0.30; set t0 5e-9
    set ts {}; set vs {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 10e-12}]
        lappend ts $t
        lappend vs [expr {$b - $A * [sipm_f [expr {$t - $t0}]] / $fpk}]
    }
    set f [write_wave sipm.txt v(cin) $ts $vs]
    # half-peak crossing on the leading edge by bisection
    set lo 0.0; set hi $xpk
    for {set k 0} {$k < 100} {incr k} {
        set m [expr {($lo + $hi) / 2}]
        if {[sipm_f $m] / $fpk < 0.5} { set lo $m } else { set hi $m }
    }
    set slope [expr {$A * [sipm_df $lo] / $fpk * 1e-6}]
    set n [wfile nsipm.txt "vth = [expr {$b - $A / 2}]\nsigma_cin_v = 0.6e-3\nsigma_comp_v = 0.2e-3\n"]
    lassign [run jitter.tcl $f $n] status out err
    set want_ps [expr {hypot(0.6e-3, 0.2e-3) / ($slope * 1e6) * 1e12}]
    list $status [near [fig $out slope_mv_ns] $slope 0.02] [near [fig $out sigma_ps] $want_ps 0.02]
} -result {0 1 1}

test jitter-5 {the FIRST falling crossing is measured (second edge twice as steep)} -body {
    set pts {0 0.30 5e-9 0.30 7e-9 0.28 9e-9 0.28 20e-9 0.30
             30e-9 0.30 31e-9 0.28 33e-9 0.28 45e-9 0.30 50e-9 0.30}
    set f [write_pwl two.txt v(cin) $pts 50e-9 10e-12]
    lassign [run jitter.tcl $f $noise] status out err
    list $status [near [fig $out slope_mv_ns] 10.0 1e-5]
} -result {0 1}

test jitter-6 {a local fit, not the whole edge: steepening below vth does not matter} -body {
    # 10 mV/ns down to 0.2895 V, then 40 mV/ns: the fit (+-100 ps) spans only the first part
    set pts {0 0.30 5e-9 0.30 6.05e-9 0.2895 6.5e-9 0.2715 9e-9 0.2715 20e-9 0.30 30e-9 0.30}
    set f [write_pwl knee.txt v(cin) $pts 30e-9 10e-12]
    set n [wfile nknee.txt "vth = 0.2905\nsigma_cin_v = 1.0e-3\nsigma_comp_v = 0.5e-3\n"]
    lassign [run jitter.tcl $f $n] status out err
    list $status [near [fig $out slope_mv_ns] 10.0 1e-5]
} -result {0 1}

test jitter-7 {swapped edge (cin pulse goes up through vth) fails} -body {
    set f [cosdip up.txt 0.30 0.014 4e-9 5e-9 30e-9 +1]
    set n [wfile nup.txt "vth = 0.307\nsigma_cin_v = 1.0e-3\nsigma_comp_v = 0.5e-3\n"]
    fails [run jitter.tcl $f $n] {swapped edge}
} -result {1 1 1}

test jitter-8 {no crossing (vth below the pulse) fails} -body {
    set n [wfile nlow.txt "vth = 0.25\nsigma_cin_v = 1.0e-3\nsigma_comp_v = 0.5e-3\n"]
    fails [run jitter.tcl $linwave $n] {no falling crossing}
} -result {1 1 1}

test jitter-9 {truncated: ends before cin is back above vth fails} -body {
    set f [write_pwl trunc.txt v(cin) $lin 8e-9 10e-12]
    fails [run jitter.tcl $f $noise] {truncated}
} -result {1 1 1}

test jitter-10 {truncated: ends inside the fit window fails} -body {
    set f [write_pwl trunc2.txt v(cin) $lin 6.05e-9 10e-12]
    fails [run jitter.tcl $f $noise] {truncated}
} -result {1 1 1}

test jitter-11 {fit window: a waveform ending inside it fails even once back above vth} -body {
    # crossing at 6 ns, back above vth at 6.03 ns, ends at 6.06 ns
    set t {}; set v {}
    foreach {a b} {0 0.30 5.9e-9 0.30 5.95e-9 0.2950 6.0e-9 0.2900 6.01e-9 0.2890
                   6.02e-9 0.2895 6.03e-9 0.2905 6.06e-9 0.2950} { lappend t $a; lappend v $b }
    jitter::fit_slope $t $v 6e-9
} -returnCodes error -match glob -result {truncated waveform: ends at * inside the fit window*}

test jitter-12 {too few samples in the fit window fails} -body {
    set f [write_pwl coarse.txt v(cin) $lin 30e-9 100e-12]
    fails [run jitter.tcl $f $noise] {samples within}
} -result {1 1 1}

test jitter-13 {noise file without sigma_comp_v fails} -body {
    set n [wfile nmiss.txt "vth = 0.29\nsigma_cin_v = 1.0e-3\n"]
    fails [run jitter.tcl $linwave $n] {no value for sigma_comp_v}
} -result {1 1 1}

test jitter-14 {noise file with a garbled line fails} -body {
    set n [wfile ngarb.txt "vth = 0.29\nsigma_cin_v 1.0e-3\nsigma_comp_v = 0.5e-3\n"]
    fails [run jitter.tcl $linwave $n] {garbled}
} -result {1 1 1}

test jitter-15 {noise value with a unit suffix fails} -body {
    set n [wfile nunit.txt "vth = 0.29 V\nsigma_cin_v = 1.0e-3\nsigma_comp_v = 0.5e-3\n"]
    fails [run jitter.tcl $linwave $n] {garbled}
} -result {1 1 1}

test jitter-16 {noise value NaN fails} -body {
    set n [wfile nnan.txt "vth = 0.29\nsigma_cin_v = nan\nsigma_comp_v = 0.5e-3\n"]
    fails [run jitter.tcl $linwave $n] {not a finite number}
} -result {1 1 1}

test jitter-17 {noise value Inf fails} -body {
    set n [wfile ninf.txt "vth = 0.29\nsigma_cin_v = 1.0e-3\nsigma_comp_v = inf\n"]
    fails [run jitter.tcl $linwave $n] {not a finite number}
} -result {1 1 1}

test jitter-18 {zero sigma fails} -body {
    set n [wfile nzero.txt "vth = 0.29\nsigma_cin_v = 0\nsigma_comp_v = 0.5e-3\n"]
    fails [run jitter.tcl $linwave $n] {must be > 0}
} -result {1 1 1}

test jitter-19 {negative sigma fails} -body {
    set n [wfile nneg.txt "vth = 0.29\nsigma_cin_v = 1.0e-3\nsigma_comp_v = -0.5e-3\n"]
    fails [run jitter.tcl $linwave $n] {must be > 0}
} -result {1 1 1}

test jitter-20 {missing noise file fails} -body {
    fails [run jitter.tcl $linwave [file join $tmp nosuch.txt]] {not found}
} -result {1 1 1}

test jitter-21 {missing waveform file fails} -body {
    fails [run jitter.tcl [file join $tmp nosuch.txt] $noise] {not found}
} -result {1 1 1}

test jitter-22 {waveform without v(cin) fails} -body {
    set f [write_pwl wout.txt v(out) $lin 30e-9 10e-12]
    fails [run jitter.tcl $f $noise] {no vector 'v\(cin\)'}
} -result {1 1 1}

test jitter-23 {garbled waveform row fails} -body {
    set f [wfile wgarb.txt " time v(cin)\n 0 0.3\n 1e-9 0.3 0.1\n"]
    fails [run jitter.tcl $f $noise] {columns}
} -result {1 1 1}

test jitter-24 {missing argument fails} -body {
    fails [run jitter.tcl $linwave] {usage}
} -result {1 1 1}

test jitter-25 {noise value given twice fails} -body {
    set n [wfile ndup.txt "vth = 0.29\nvth = 0.28\nsigma_cin_v = 1.0e-3\nsigma_comp_v = 0.5e-3\n"]
    fails [run jitter.tcl $linwave $n] {twice}
} -result {1 1 1}

test jitter-26 {a crossing whose local fit is not falling fails (10 ps notch on a steep rise)} -body {
    # flat at 0.30 V, a 10 ps drop to 0.28 V at 5 ns, then rising at 1 V/ns
    set pts {0 0.30 5e-9 0.30 5.01e-9 0.28 5.2e-9 0.47 30e-9 0.47}
    set f [write_pwl notch.txt v(cin) $pts 30e-9 10e-12]
    fails [run jitter.tcl $f $noise] {not negative}
} -result {1 1 1}

test jitter-27 {a hierarchical cin vector (v(xdut.xch.cin)) is read} -body {
    set f [write_pwl hier.txt v(xdut.xch.cin) $lin 30e-9 10e-12]
    lassign [run jitter.tcl $f $noise] status out err
    list $status [near [fig $out sigma_ps] 111.8034 1e-5]
} -result {0 1}

test jitter-28 {two cin vectors fail} -body {
    set f [wfile twocin.txt " time v(cin) v(x.cin)\n 0 0.3 0.3\n 1e-9 0.3 0.3\n"]
    fails [run jitter.tcl $f $noise] {2 cin vectors}
} -result {1 1 1}

# noise totals at cin: six devices, known answers (V rms)
#   n.x1.xm1.nsg13_lv_nmos  mechanisms 3e-4, 4e-4, 0 (flicker twice): 5e-4; its own total (9e-3) is ignored
#   n.x1.xr1.nr1            mechanisms 'body thermal noise' 6e-4, 'end 1 resistance thermal noise' 8e-4: 1e-3
#   r.xs.xbw.rw             thermal 2e-4, 1overf 0: 2e-4
#   rvth                    thermal 1e-4 (written first, as the scale), 1overf 0: 1e-4
#   n.x1.xm2.nsg13_lv_pmos  idid 7e-4: 7e-4
#   n.x1.xm3.nsg13_lv_nmos  idid 5e-5: 5e-5 (sixth, not printed)
# total sqrt(sum of squares) = 1.3473e-3
proc noise_raw {name {order {}} {total {}}} {
    set e {
        n.x1.xm1.nsg13_lv_nmos 9e-3 n.x1.xm1.nsg13_lv_nmos_flicker 0 n.x1.xm1.nsg13_lv_nmos_flicker 3e-4
        n.x1.xm1.nsg13_lv_nmos_idid 4e-4
        n.x1.xr1.nr1 7e-3 {n.x1.xr1.nr1_body thermal noise} 6e-4 {n.x1.xr1.nr1_end 1 resistance thermal noise} 8e-4
        r.xs.xbw.rw 2e-4 r.xs.xbw.rw_thermal 2e-4 r.xs.xbw.rw_1overf 0
        rvth 1e-4 rvth_1overf 0
        n.x1.xm2.nsg13_lv_pmos 7e-4 n.x1.xm2.nsg13_lv_pmos_idid 7e-4
        n.x1.xm3.nsg13_lv_nmos 5e-5 n.x1.xm3.nsg13_lv_nmos_idid 5e-5
    }
    set pairs {}
    foreach {n v} $e { lappend pairs [list $n $v] }
    if {$order eq "reverse"} { set pairs [lreverse $pairs] }
    if {$total eq ""} { set total [expr {sqrt(25e-8 + 1e-6 + 4e-8 + 1e-8 + 49e-8 + 25e-10)}] }
    # the scale: a mechanism moved to the front, as ngspice writes it
    set names [list v(onoise_total_rvth_thermal) i(inoise_total) v(onoise_total)]
    set values [list 1e-4 1e-12 $total]
    foreach p $pairs {
        lassign $p n v
        lappend names "i(inoise_total_$n)" "v(onoise_total_$n)"
        lappend values 1e-13 $v
    }
    write_raw $name $names $values
}
set ntotal [expr {sqrt(25e-8 + 1e-6 + 4e-8 + 1e-8 + 49e-8 + 25e-10)}]
set nsix [wfile nsix.txt "vth = 0.29\nsigma_cin_v = $ntotal\nsigma_comp_v = 0.5e-3\n"]

test jitter-29 {contributors: mechanisms summed per device, largest first} -body {
    lassign [jitter::contributors [noise_raw six.raw]] total list
    set r [list [near $total $ntotal 1e-9]]
    foreach e $list { lappend r [lindex $e 0] [format %.4g [lindex $e 1]] }
    return $r
} -result {1 n.x1.xr1.nr1 0.001 n.x1.xm2.nsg13_lv_pmos 0.0007 n.x1.xm1.nsg13_lv_nmos 0.0005 r.xs.xbw.rw 0.0002 rvth 0.0001 n.x1.xm3.nsg13_lv_nmos 5e-05}

test jitter-30 {contributors: the same ranking with the entries in reverse order} -body {
    set r {}
    foreach e [lindex [jitter::contributors [noise_raw rev.raw reverse]] 1] { lappend r [lindex $e 0] }
    return $r
} -result {n.x1.xr1.nr1 n.x1.xm2.nsg13_lv_pmos n.x1.xm1.nsg13_lv_nmos r.xs.xbw.rw rvth n.x1.xm3.nsg13_lv_nmos}

test jitter-31 {figure names: type tag off, dots to underscores} -body {
    lmap d {n.xdut.xch.xpre.xmf.nsg13_lv_nmos r.xs.xbw.rw rvth n.x1.xr1.nr1} { jitter::figure_name $d }
} -result {noise_xdut_xch_xpre_xmf_nsg13_lv_nmos_uv noise_xs_xbw_rw_uv noise_rvth_uv noise_x1_xr1_nr1_uv}

test jitter-32 {with the noise totals: three figures and the five largest devices in uV} -body {
    lassign [run jitter.tcl $linwave $nsix [noise_raw six.raw]] status out err
    set r [list $status]
    foreach line [split [string trim $out] \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> n v]} { lappend r $n [format %.4g $v] }
    }
    return $r
} -result {0 slope_mv_ns 10 sigma_v_uv 1429 sigma_ps 142.9 noise_x1_xr1_nr1_uv 1000 noise_x1_xm2_nsg13_lv_pmos_uv 700 noise_x1_xm1_nsg13_lv_nmos_uv 500 noise_xs_xbw_rw_uv 200 noise_rvth_uv 100}

test jitter-33 {devices that do not add up to onoise_total fail} -body {
    fails [run jitter.tcl $linwave $nsix [noise_raw short.raw {} 2.0e-3]] {do not add up|add up to}
} -result {1 1 1}

test jitter-34 {noise totals of another run (onoise_total != sigma_cin_v) fail} -body {
    fails [run jitter.tcl $linwave $noise [noise_raw six.raw]] {not the same run}
} -result {1 1 1}

test jitter-35 {noise totals without per-device entries fail} -body {
    set f [write_raw bare.raw {v(onoise_total) i(inoise_total)} {1e-3 1e-12}]
    fails [run jitter.tcl $linwave $noise $f] {points-per-summary}
} -result {1 1 1}

test jitter-36 {missing noise totals file fails} -body {
    fails [run jitter.tcl $linwave $noise [file join $tmp nosuch.raw]] {not found}
} -result {1 1 1}

test jitter-37 {garbled noise totals file fails} -body {
    set t [string map {"\t7e-4\n" "\t7e-4x\n"} [raw_text {v(onoise_total) v(onoise_total_rvth)} {1e-3 7e-4}]]
    fails [run jitter.tcl $linwave $noise [wfile garb.raw $t]] {not a finite number}
} -result {1 1 1}

# input noise at `in`: series e_n and parallel i_n from the noise referred to the SiPM current.
# The bench SiPM's network; a spectrum made here from its impedances (Zct = 1/(j w Ct), Zb = R + j w L):
#   S = |i_n + e_n Y| / |T|,  T = Zct / (Zct + Zb),  Y = j w Cp + 1 / (Zct + Zb)
# (i_n and e_n uncorrelated: S^2 = (i_n^2 + e_n^2 |Y|^2) / |T|^2), dec 20 from 10 kHz to 10 GHz.
set net {sipm_ct_f 45.9e-12 pad_c_f 0.15e-12 bw_l_h 1.5e-9 bw_r_ohm 0.15}
proc cmul {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}] }
proc cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi) / $d}] [expr {($ai*$br - $ar*$bi) / $d}]
}
proc cabs2 {a} { lassign $a ar ai; expr {$ar*$ar + $ai*$ai} }
proc sipm_s {net en in f} {
    set w [expr {2 * acos(-1) * $f}]
    set zct [list 0.0 [expr {-1.0 / ($w * [dict get $net sipm_ct_f])}]]
    set zb [list [dict get $net bw_r_ohm] [expr {$w * [dict get $net bw_l_h]}]]
    set zs [list [expr {[lindex $zct 0] + [lindex $zb 0]}] [expr {[lindex $zct 1] + [lindex $zb 1]}]]
    set t [cdiv $zct $zs]
    set y [cdiv {1.0 0.0} $zs]
    set y [list [lindex $y 0] [expr {[lindex $y 1] + $w * [dict get $net pad_c_f]}]]
    expr {sqrt(($in * $in + $en * $en * [cabs2 $y]) / [cabs2 $t])}
}
# SCALE: a command prefix given f and s, returning the density written (default: s)
proc in_spectrum {name en in {fmax 1e10} {scale {}}} {
    set text " frequency        inoise_spectrum\n"
    for {set k 0} {$k <= 120} {incr k} {
        set f [expr {1e4 * pow(10, $k / 20.0)}]
        if {$f > $fmax * 1.0001} { break }
        set s [sipm_s $::net $en $in $f]
        if {$scale ne ""} { set s [{*}$scale $f $s] }
        append text [format " %.12e  %.12e \n" $f $s]
    }
    wfile $name $text
}
proc fit_of {file {net {}}} {
    if {$net eq ""} { set net $::net }
    set w [wave::read $file {inoise_spectrum}]
    jitter::fit_input_noise [dict get $w time] [dict get $w inoise_spectrum] $net
}
set inok [in_spectrum in_ok.txt 0.6e-9 7e-12]
set nnet [wfile nnet.txt "vth = 0.29\nsigma_cin_v = $ntotal\nsigma_comp_v = 0.5e-3\nsipm_ct_f = 4.59e-11\npad_c_f = 1.5e-13\nbw_l_h = 1.5e-9\nbw_r_ohm = 0.15\n"]

test jitter-38 {too many arguments fail} -body {
    fails [run jitter.tcl $linwave $nnet [noise_raw six.raw] $inok extra] {usage}
} -result {1 1 1}

test jitter-39 {input noise: e_n and i_n of a known spectrum} -body {
    set r [fit_of $inok]
    list [near [dict get $r en_v] 0.6e-9 1e-6] [near [dict get $r in_a] 7e-12 1e-6] \
        [expr {[dict get $r dev] < 1e-6}] [dict get $r points]
} -result {1 1 1 30}

test jitter-40 {input noise: the terms the other way round (e_n 0.3, i_n 14 pA)} -body {
    set r [fit_of [in_spectrum in_swap.txt 0.3e-9 14e-12]]
    list [near [dict get $r en_v] 0.3e-9 1e-6] [near [dict get $r in_a] 14e-12 1e-6]
} -result {1 1}

test jitter-41 {input noise: below the bond wire's resonance |T| ~ 1, |Y| ~ w (Ct + Cp)} -body {
    lassign [jitter::network_terms $net 1e6] t2 g
    list [near $t2 1.0 1e-3] [near $g [expr {pow(2 * acos(-1) * 1e6 * 46.05e-12, 2)}] 1e-3]
} -result {1 1}

# ten times the density below 5 MHz and above 1 GHz
proc outside {f s} { expr {($f < 5e6 || $f > 1e9) ? 10 * $s : $s} }
test jitter-42 {input noise: what lies outside 10-300 MHz does not count} -body {
    set r [fit_of [in_spectrum in_out.txt 0.6e-9 7e-12 1e10 outside]]
    list [near [dict get $r en_v] 0.6e-9 1e-6] [near [dict get $r in_a] 7e-12 1e-6]
} -result {1 1}

test jitter-43 {input noise: Ct taken twice as large gives about half the e_n} -body {
    set r [fit_of $inok [dict replace $net sipm_ct_f 91.8e-12]]
    near [dict get $r en_v] 0.3e-9 0.1
} -result 1

# 20 % more in the middle of the band: the fit's deviation shows it
proc bump {f s} { expr {($f > 5e7 && $f < 1e8) ? 1.2 * $s : $s} }
test jitter-44 {input noise: a spectrum off the model reports its deviation} -body {
    set r [fit_of [in_spectrum in_bump.txt 0.6e-9 7e-12 1e10 bump]]
    expr {[dict get $r dev] > 0.05 && [dict get $r dev] < 0.2}
} -result 1

test jitter-45 {four arguments: en_nv_rthz, in_pa_rthz and in_fit_dev_pct besides the rest} -body {
    lassign [run jitter.tcl $linwave $nnet [noise_raw six.raw] $inok] status out err
    list $status [near [fig $out en_nv_rthz] 0.6 1e-5] [near [fig $out in_pa_rthz] 7.0 1e-5] \
        [expr {[fig $out in_fit_dev_pct] < 1e-3}] [near [fig $out sigma_ps] 142.9 1e-3]
} -result {0 1 1 1 1}

test jitter-46 {input noise that ends inside the band fails (truncated)} -body {
    fails [run jitter.tcl $linwave $nnet [noise_raw six.raw] [in_spectrum in_short.txt 0.6e-9 7e-12 1e8]] {truncated}
} -result {1 1 1}

# falling as 1/f through the band: no positive e_n^2
proc flicker {f s} { expr {1e-11 * 1e7 / $f} }
test jitter-47 {input noise that falls with frequency fails (no positive series term)} -body {
    fails [run jitter.tcl $linwave $nnet [noise_raw six.raw] [in_spectrum in_fl.txt 0.6e-9 7e-12 1e10 flicker]] {does not fit}
} -result {1 1 1}

test jitter-48 {a garbled input noise row fails} -body {
    set t [string map {"e-12 \n" "e-12x \n"} [read [set fh [open $inok]]]][close $fh]
    fails [run jitter.tcl $linwave $nnet [noise_raw six.raw] [wfile in_garb.txt $t]] {not a finite number}
} -result {1 1 1}

proc zero {f s} { expr {($f > 1e8 && $f < 1.2e8) ? 0.0 : $s} }
test jitter-49 {a zero density in the band fails} -body {
    fails [run jitter.tcl $linwave $nnet [noise_raw six.raw] [in_spectrum in_zero.txt 0.6e-9 7e-12 1e10 zero]] {not positive}
} -result {1 1 1}

test jitter-50 {four arguments with a noise file that lacks the SiPM's network fail} -body {
    fails [run jitter.tcl $linwave $nsix [noise_raw six.raw] $inok] {no value for sipm_ct_f}
} -result {1 1 1}

test jitter-51 {input noise without an inoise_spectrum vector fails} -body {
    fails [run jitter.tcl $linwave $nnet [noise_raw six.raw] [wfile in_name.txt " frequency onoise_spectrum\n 1e4 1e-9\n 1e5 1e-9\n"]] {inoise_spectrum}
} -result {1 1 1}

test jitter-52 {a missing input noise file fails} -body {
    fails [run jitter.tcl $linwave $nnet [noise_raw six.raw] [file join $tmp nosuch_in.txt]] {not found}
} -result {1 1 1}

# ---------------------------------------------------------------- tot.tcl

set VL 1.2
# logic output with pulses {rise_s fall_s ...}: 50 ps edges centred on each
# time, so each threshold crossing lies exactly at the given time
proc out_pts {pulses {idle 0.0} {high 1.2}} {
    set pts [list 0 $idle]
    foreach {r f} $pulses {
        lappend pts [expr {$r - 25e-12}] $idle [expr {$r + 25e-12}] $high \
                    [expr {$f - 25e-12}] $high [expr {$f + 25e-12}] $idle
    }
    return $pts
}
proc out_wave {name pulses tend {idle 0.0} {high 1.2}} {
    write_pwl $name v(out) [out_pts $pulses $idle $high] $tend 1e-9
}
# events at 10 + 200 k ns; pulses rise DELAY ns after each start, last TOT ns
proc train {name npes tots delays {tend {}}} {
    set ev ""; set pulses {}
    set k 0
    foreach n $npes w $tots d $delays {
        set t0 [expr {10.0 + 200.0 * $k}]
        append ev "$t0 $n\n"
        if {$w ne "-"} {
            lappend pulses [expr {($t0 + $d) * 1e-9}] [expr {($t0 + $d + $w) * 1e-9}]
        }
        incr k
    }
    if {$tend eq ""} { set tend [expr {(10.0 + 200.0 * $k + 20.0) * 1e-9}] }
    list [out_wave $name.txt $pulses $tend] [wfile $name.ev $ev]
}
proc tots {out n} {
    set r {}
    for {set k 1} {$k <= $n} {incr k} { lappend r [fig $out tot_${k}_ns] }
    return $r
}
proc exact {got want} {
    foreach g $got w $want {
        if {$g eq "none" || abs($g - $w) > 1e-6} { return 0 }
    }
    return 1
}

test tot-1 {train 1,2,3,1,2,3: exact ToT, no wrong pulse, rising, delay} -body {
    lassign [train t1 {1 2 3 1 2 3} {10 20 30 11 21 31} {3 3 3 3 3 3}] w e
    lassign [run tot.tcl $w $e $VL] status out err
    list $status [fig $out wrong_pulses] [exact [tots $out 6] {10 20 30 11 21 31}] \
        [fig $out tot_rising] [exact [fig $out delay_1pe_ns] 3]
} -result {0 0 1 1 1}

test tot-2 {output: wrong_pulses, tot_1..6, tot_rising, delay_1pe_ns and nothing else} -body {
    lassign [train t1 {1 2 3 1 2 3} {10 20 30 11 21 31} {3 3 3 3 3 3}] w e
    lassign [run tot.tcl $w $e $VL] status out err
    set names {}
    foreach line [split [string trim $out] \n] {
        if {![regexp {^(\S+) = \S+$} $line -> name]} { return "bad line '$line'" }
        lappend names $name
    }
    return $names
} -result {wrong_pulses tot_1_ns tot_2_ns tot_3_ns tot_4_ns tot_5_ns tot_6_ns tot_rising delay_1pe_ns}

foreach {id tl want} {
    3 {1 2 3} 1
    4 {1 3 2} 0
    5 {3 2 1} 0
    6 {2 2 3} 0
    7 {1 2 2} 0
    8 {2 1 3} 0
} {
    test tot-$id "ToT [join $tl ,] for 1,2,3 pe gives tot_rising $want" -body {
        lassign [train o$id {1 2 3} $tl {3 3 3}] w e
        lassign [run tot.tcl $w $e $VL] status out err
        list $status [fig $out wrong_pulses] [fig $out tot_rising]
    } -result [list 0 0 $want]
}

test tot-9 {second repetition out of order (10,20,30,10,30,20) gives 0} -body {
    lassign [train r2 {1 2 3 1 2 3} {10 20 30 10 30 20} {3 3 3 3 3 3}] w e
    lassign [run tot.tcl $w $e $VL] status out err
    list $status [fig $out tot_rising] [regexp {tot_6_ns > tot_5_ns does not hold} $err]
} -result {0 0 1}

test tot-10 {runs are compared only within themselves (30 then 5 is no fall)} -body {
    lassign [train r3 {1 2 3 1 2 3} {10 20 30 5 6 7} {3 3 3 3 3 3}] w e
    lassign [run tot.tcl $w $e $VL] status out err
    list $status [fig $out tot_rising]
} -result {0 1}

test tot-11 {equal npe throughout: no comparison, tot_rising 0} -body {
    lassign [train r4 {1 1 1} {10 20 30} {3 3 3}] w e
    lassign [run tot.tcl $w $e $VL] status out err
    list $status [fig $out tot_rising]
} -result {0 0}

test tot-12 {delay_1pe_ns is the mean over 1-pe events only} -body {
    lassign [train d1 {1 2 3 1 2 3} {10 20 30 11 21 31} {3 1 1 5 1 1}] w e
    lassign [run tot.tcl $w $e $VL] status out err
    list $status [exact [fig $out delay_1pe_ns] 4]
} -result {0 1}

test tot-13 {a missed event: wrong_pulses 1, its ToT 0, not rising} -body {
    lassign [train m1 {1 2 3 1 2 3} {10 20 - 11 21 31} {3 3 3 3 3 3}] w e
    lassign [run tot.tcl $w $e $VL] status out err
    list $status [fig $out wrong_pulses] [fig $out tot_3_ns] [fig $out tot_rising]
} -result {0 1 0 0}

test tot-14 {two pulses in one window: wrong_pulses 1} -body {
    set ev [wfile dbl.ev "10 1\n210 2\n410 3\n"]
    set w [out_wave dbl.txt {13e-9 23e-9 213e-9 233e-9 300e-9 305e-9 413e-9 443e-9} 630e-9]
    lassign [run tot.tcl $w $ev $VL] status out err
    list $status [fig $out wrong_pulses] [exact [tots $out 3] {10 20 30}]
} -result {0 1 1}

test tot-15 {pulse before the first event counts as wrong} -body {
    set ev [wfile pre.ev "10 1\n210 2\n410 3\n"]
    set w [out_wave pre.txt {2e-9 4e-9 13e-9 23e-9 213e-9 233e-9 413e-9 443e-9} 630e-9]
    lassign [run tot.tcl $w $ev $VL] status out err
    list $status [fig $out wrong_pulses] [fig $out tot_rising]
} -result {0 1 1}

test tot-16 {pulse after the last window counts as wrong} -body {
    set ev [wfile post.ev "10 1\n210 2\n410 3\n"]
    set w [out_wave post.txt {13e-9 23e-9 213e-9 233e-9 413e-9 443e-9 615e-9 620e-9} 640e-9]
    lassign [run tot.tcl $w $ev $VL] status out err
    list $status [fig $out wrong_pulses]
} -result {0 1}

test tot-17 {pulse still high at the last window's end counts as wrong} -body {
    set ev [wfile late.ev "10 1\n210 2\n410 3\n"]
    set w [out_wave late.txt {13e-9 23e-9 213e-9 233e-9 413e-9 620e-9} 640e-9]
    lassign [run tot.tcl $w $ev $VL] status out err
    list $status [fig $out wrong_pulses] [fig $out tot_3_ns]
} -result {0 1 0}

test tot-18 {swapped edge: output idles high fails} -body {
    set ev [wfile sw.ev "10 1\n210 2\n410 3\n"]
    set w [out_wave sw.txt {13e-9 23e-9 213e-9 233e-9 413e-9 443e-9} 630e-9 1.2 0.0]
    fails [run tot.tcl $w $ev $VL] {swapped edge}
} -result {1 1 1}

test tot-19 {swapped edge: a window's first crossing is falling fails} -body {
    set ev [wfile sw2.ev "10 1\n210 2\n410 3\n"]
    set w [out_wave sw2.txt {5e-9 23e-9 213e-9 233e-9 413e-9 443e-9} 630e-9]
    fails [run tot.tcl $w $ev $VL] {swapped edge.*falling}
} -result {1 1 1}

test tot-20 {truncated: ends before the last window ends fails} -body {
    lassign [train tr1 {1 2 3} {10 20 30} {3 3 3} 500e-9] w e
    fails [run tot.tcl $w $e $VL] {truncated}
} -result {1 1 1}

test tot-21 {truncated: ends while out is high fails} -body {
    set ev [wfile tr2.ev "10 1\n210 2\n410 3\n"]
    set w [write_pwl tr2.txt v(out) [concat [out_pts {13e-9 23e-9 213e-9 233e-9}] {413e-9 0 413.05e-9 1.2}] 630e-9 1e-9]
    fails [run tot.tcl $w $ev $VL] {truncated.*high}
} -result {1 1 1}

test tot-22 {events out of order fail} -body {
    lassign [train oo {1 2 3} {10 20 30} {3 3 3}] w e
    set ev [wfile oo2.ev "10 1\n410 3\n210 2\n"]
    fails [run tot.tcl $w $ev $VL] {not after the previous}
} -result {1 1 1}

test tot-23 {events file with a garbled line fails} -body {
    lassign [train g1 {1 2 3} {10 20 30} {3 3 3}] w e
    set ev [wfile g1b.ev "10 1\n210\n410 3\n"]
    fails [run tot.tcl $w $ev $VL] {garbled}
} -result {1 1 1}

test tot-24 {events file with a non-integer npe fails} -body {
    lassign [train g2 {1 2 3} {10 20 30} {3 3 3}] w e
    set ev [wfile g2b.ev "10 1\n210 2.5\n410 3\n"]
    fails [run tot.tcl $w $ev $VL] {positive integer}
} -result {1 1 1}

test tot-25 {missing events file fails} -body {
    lassign [train g3 {1 2 3} {10 20 30} {3 3 3}] w e
    fails [run tot.tcl $w [file join $tmp nosuch.ev] $VL] {not found}
} -result {1 1 1}

test tot-26 {missing waveform file fails} -body {
    lassign [train g4 {1 2 3} {10 20 30} {3 3 3}] w e
    fails [run tot.tcl [file join $tmp nosuch.txt] $e $VL] {not found}
} -result {1 1 1}

test tot-27 {waveform without v(out) fails} -body {
    lassign [train g5 {1 2 3} {10 20 30} {3 3 3}] w e
    set f [write_pwl g5c.txt v(cin) [out_pts {13e-9 23e-9}] 630e-9 1e-9]
    fails [run tot.tcl $f $e $VL] {no vector 'v\(out\)'}
} -result {1 1 1}

test tot-28 {missing argument fails} -body {
    lassign [train g6 {1 2 3} {10 20 30} {3 3 3}] w e
    fails [run tot.tcl $w $e] {usage}
} -result {1 1 1}

test tot-29 {VLOGIC not a positive number fails} -body {
    lassign [train g7 {1 2 3} {10 20 30} {3 3 3}] w e
    list [fails [run tot.tcl $w $e 1.2V] {VLOGIC}] [fails [run tot.tcl $w $e -1.2] {VLOGIC}]
} -result {{1 1 1} {1 1 1}}

test tot-30 {a single event fails (the last window has no length)} -body {
    lassign [train g8 {1 2 3} {10 20 30} {3 3 3}] w e
    fails [run tot.tcl $w [wfile one.ev "10 1\n"] $VL] {need at least 2}
} -result {1 1 1}

test tot-31 {threshold is VLOGIC/2: a 0.5 V glitch on a 1.2 V swing is no pulse} -body {
    set ev [wfile gl.ev "10 1\n210 2\n410 3\n"]
    set pts [concat [out_pts {13e-9 23e-9 213e-9 233e-9 413e-9 443e-9}] {500e-9 0 500.1e-9 0.5 500.2e-9 0}]
    set w [write_pwl gl.txt v(out) $pts 630e-9 1e-9]
    lassign [run tot.tcl $w $ev $VL] status out err
    lassign [run tot.tcl $w $ev 0.8] status2 out2 err2
    list $status [fig $out wrong_pulses] $status2 [fig $out2 wrong_pulses]
} -result {0 0 0 1}

test tot-32 {no 1-pe event with a pulse fails (delay undefined)} -body {
    lassign [train nd {1 2 3} {- 20 30} {3 3 3}] w e
    fails [run tot.tcl $w $e $VL] {delay_1pe_ns undefined}
} -result {1 1 1}

# noisy run: a second waveform whose figures end in _noisy
test tot-33 {noisy run: its own figures, the plain ones unchanged} -body {
    lassign [train n1 {1 2 3 1 2 3} {10 20 30 11 21 31} {3 3 3 3 3 3}] w e
    # event 2 doubled (a second pulse at 280 ns), event 6 ToT 31 -> 25
    set nw [out_wave n1n.txt {13e-9 23e-9 213e-9 233e-9 280e-9 282e-9 413e-9 443e-9
                              613e-9 624e-9 813e-9 834e-9 1013e-9 1038e-9} 1230e-9]
    lassign [run tot.tcl $w $e $VL $nw] status out err
    list $status [fig $out wrong_pulses] [fig $out tot_rising] [exact [fig $out delay_1pe_ns] 3] \
        [fig $out wrong_pulses_noisy] [exact [tots $out 6] {10 20 30 11 21 31}] \
        [exact [lmap k {1 2 3 4 5 6} {fig $out tot_${k}_ns_noisy}] {10 20 30 11 21 25}] \
        [fig $out tot_rising_noisy]
} -result {0 0 1 1 1 1 1 0}

test tot-34 {noisy run: names, and no delay for it} -body {
    lassign [train n2 {1 2 3 1 2 3} {10 20 30 11 21 31} {3 3 3 3 3 3}] w e
    lassign [run tot.tcl $w $e $VL $w] status out err
    set names {}
    foreach line [split [string trim $out] \n] {
        if {![regexp {^(\S+) = \S+$} $line -> name]} { return "bad line '$line'" }
        lappend names $name
    }
    return $names
} -result {wrong_pulses tot_1_ns tot_2_ns tot_3_ns tot_4_ns tot_5_ns tot_6_ns tot_rising delay_1pe_ns wrong_pulses_noisy tot_1_ns_noisy tot_2_ns_noisy tot_3_ns_noisy tot_4_ns_noisy tot_5_ns_noisy tot_6_ns_noisy tot_rising_noisy}

test tot-35 {noisy run without a clean 1-pe pulse is still measured} -body {
    lassign [train n3 {1 2 3} {10 20 30} {3 3 3}] w e
    lassign [train n3n {1 2 3} {- 20 30} {3 3 3}] nw ne
    lassign [run tot.tcl $w $e $VL $nw] status out err
    list $status [fig $out wrong_pulses_noisy] [fig $out tot_1_ns_noisy] [fig $out delay_1pe_ns]
} -result {0 1 0 3}

test tot-36 {noisy run: missing file fails, nothing printed} -body {
    lassign [train n4 {1 2 3} {10 20 30} {3 3 3}] w e
    fails [run tot.tcl $w $e $VL [file join $tmp nosuch.txt]] {not found}
} -result {1 1 1}

test tot-37 {noisy run: swapped edge fails} -body {
    lassign [train n5 {1 2 3} {10 20 30} {3 3 3}] w e
    set nw [out_wave n5n.txt {13e-9 23e-9 213e-9 233e-9 413e-9 443e-9} 630e-9 1.2 0.0]
    fails [run tot.tcl $w $e $VL $nw] {noisy run.*swapped edge}
} -result {1 1 1}

test tot-38 {noisy run: truncated waveform fails} -body {
    lassign [train n6 {1 2 3} {10 20 30} {3 3 3}] w e
    lassign [train n6n {1 2 3} {10 20 30} {3 3 3} 500e-9] nw ne
    fails [run tot.tcl $w $e $VL $nw] {noisy run.*truncated}
} -result {1 1 1}

test tot-39 {five arguments fail} -body {
    lassign [train n7 {1 2 3} {10 20 30} {3 3 3}] w e
    fails [run tot.tcl $w $e $VL $w $w] {usage}
} -result {1 1 1}

# ---------------------------------------------------------------- wave::ngspice_error

test ngspice-error-1 {a clean log reports no error} -body {
    wave::ngspice_error "Circuit: deck\nDoing analysis at TEMP = 27\nNote: Simulation executed\n"
} -result {}

test ngspice-error-2 {the first error line is reported, trimmed} -body {
    wave::ngspice_error "Circuit: deck\n  Error: no such vector v(x)\nError on line 3\n"
} -result {Error: no such vector v(x)}

test ngspice-error-3 {a gmin-stepping method giving way is not an error, a timestep too small is} -body {
    wave::ngspice_error "Warning: gmin stepping failed\ndoAnalyses: TRAN:  Timestep too small\n"
} -result {doAnalyses: TRAN:  Timestep too small}

test ngspice-error-4 {a failed measure is an error} -body {
    wave::ngspice_error "meas tran cin_min failed!\n"
} -result {meas tran cin_min failed!}


test ngspice-log-1 {a run's log and its stderr are read together} -body {
    set log [wfile run.log "Circuit: deck\nNote: Simulation executed\n"]
    wfile run.log.err "Error: unknown subckt: xdut\n"
    wave::ngspice_log_error $log
} -result {Error: unknown subckt: xdut}

test ngspice-log-2 {a missing stderr file is an error} -body {
    set log [wfile lonely.log "Circuit: deck\n"]
    wave::ngspice_log_error $log
} -returnCodes error -match glob -result {wave: file not found: *lonely.log.err}

# ---------------------------------------------------------------- end

file delete -force $tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]

