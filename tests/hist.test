# hist.test - tests of meas/hist.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set meas [file join [file dirname $here] meas]
source [file join $meas hist.tcl]

set tmpbase [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set tmp [file join $tmpbase sabit-hist-[pid]]
file mkdir $tmp

# ---------------------------------------------------------------- utilities

proc wfile {name text} {
    set path [file join $::tmp $name]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# normal CDF (Abramowitz and Stegun 7.1.26, error below 1.5e-7)
proc phi {x} {
    set z [expr {abs($x) / sqrt(2.0)}]
    set t [expr {1.0 / (1.0 + 0.3275911 * $z)}]
    set y [expr {1.0 - (((((1.061405429 * $t - 1.453152027) * $t) + 1.421413741) * $t - 0.284496736) * $t
                        + 0.254829592) * $t * exp(-$z * $z)}]
    return [expr {$x >= 0 ? 0.5 * (1.0 + $y) : 0.5 * (1.0 - $y)}]
}

# inverse normal CDF by bisection
proc phinv {p} {
    set lo -10.0; set hi 10.0
    for {set k 0} {$k < 60} {incr k} {
        set m [expr {0.5 * ($lo + $hi)}]
        if {[phi $m] < $p} { set lo $m } else { set hi $m }
    }
    return [expr {0.5 * ($lo + $hi)}]
}

# N ToTs of a gaussian cluster at MU, rms SIGMA, at its quantiles (no sampling noise)
proc cluster {n mu sigma} {
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        lappend out [expr {$mu + $sigma * [phinv [expr {($i + 0.5) / $n}]]}]
    }
    return $out
}

# seeded gaussian ToTs (Park-Miller and Box-Muller)
proc lcg {} {
    set ::seed [expr {($::seed * 16807) % 2147483647}]
    return [expr {double($::seed) / 2147483647.0}]
}
proc gauss_cluster {n mu sigma} {
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set u1 [lcg]; set u2 [lcg]
        lappend out [expr {$mu + $sigma * sqrt(-2.0 * log($u1)) * cos(2.0 * acos(-1) * $u2)}]
    }
    return $out
}

# ToTs -> model output file, pulses 1 us apart in a shuffled order of ToT
proc write_tots {name tots} {
    set ::seed 12345
    set keyed {}
    foreach x $tots { lappend keyed [list [lcg] $x] }
    set text "# rise_ns fall_ns\n"
    set t 1000.0
    foreach p [lsort -real -index 0 $keyed] {
        append text [format "%.6f %.6f\n" $t [expr {$t + [lindex $p 1]}]]
        set t [expr {$t + 1000.0}]
    }
    return [wfile $name $text]
}

# run hist.tcl as a program: {exit-status stdout stderr}
proc run {args} {
    set outf [file join $::tmp stdout.txt]
    set errf [file join $::tmp stderr.txt]
    set status [catch {exec [info nameofexecutable] [file join $::meas hist.tcl] {*}$args > $outf 2> $errf} msg opts]
    if {$status} {
        set ec [dict get $opts -errorcode]
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    set fh [open $outf r]; set out [read $fh]; close $fh
    set fh [open $errf r]; set err [read $fh]; close $fh
    return [list $status $out $err]
}

proc fig {out name} {
    if {[regexp -line "^$name = (\\S+)\$" $out -> v]} { return $v }
    return none
}

# a run that must fail: status, whether stdout is empty, and whether stderr matches PATTERN
proc fails {result pattern} {
    lassign $result status out err
    list [expr {$status != 0}] [expr {[string trim $out] eq ""}] [regexp -nocase -- $pattern $err]
}

# 1-pe at 9.8 ns, 2-pe at 14.5 ns, 3-pe at 16.3 ns (the train's ToTs at typ), in shares N1 N2 N3
proc spectrum {n1 n2 n3} {
    concat [cluster $n1 9.8 0.45] [cluster $n2 14.5 0.5] [cluster $n3 16.3 0.5]
}

# ---------------------------------------------------------------- binning

test hist-bin-1 {bins from zero, edges to the upper bin} -body {
    hist::bin {0.1 0.3 0.35 1.0} 0.25
} -result {1 2 0 0 1}

test hist-bin-2 {bin centres} -body {
    list [hist::centre 0 0.25] [hist::centre 39 0.25]
} -result {0.125 9.875}

test hist-bin-3 {a ToT of zero or below fails} -body {
    hist::bin {1.0 -0.5} 0.25
} -returnCodes error -match glob -result {*'-0.5' is not a positive number*}

test hist-bin-4 {too many bins fail} -body {
    hist::bin {1000.0} 1e-3
} -returnCodes error -match glob -result {*too narrow*}

test hist-bin-5 {bin width: zero, negative and text fail} -body {
    list [catch {hist::width 0}] [catch {hist::width -0.25}] [catch {hist::width abc}] [hist::width 0.25]
} -result {1 1 1 0.25}

# ---------------------------------------------------------------- pulses to events

test hist-ev-1 {one pulse per window, in event order; the last window as long as the last spacing} -body {
    hist::per_event {{107.4 117.2} {1006.9 1021.4} {1904.0 1929.0}} {100.0 1000.0 1900.0}
} -result {{107.4 117.2} {1006.9 1021.4} {1904.0 1929.0}}

test hist-ev-2 {a window without a pulse fails} -body {
    hist::per_event {{107.4 117.2} {1904.0 1929.0}} {100.0 1000.0 1900.0}
} -returnCodes error -match glob -result {0 pulses in the window of the event at 1000.0 ns*}

test hist-ev-3 {two pulses in one window fail} -body {
    hist::per_event {{107.4 117.2} {130.0 131.0} {1006.9 1021.4} {1904.0 1929.0}} {100.0 1000.0 1900.0}
} -returnCodes error -match glob -result {2 pulses in the window of the event at 100.0 ns*}

test hist-ev-4 {a pulse before the first event fails} -body {
    hist::per_event {{50.0 60.0} {107.4 117.2} {1006.9 1021.4} {1904.0 1929.0}} {100.0 1000.0 1900.0}
} -returnCodes error -match glob -result {1 pulses outside*}

test hist-ev-5 {a pulse after the last window fails} -body {
    hist::per_event {{107.4 117.2} {1006.9 1021.4} {1904.0 1929.0} {2900.0 2901.0}} {100.0 1000.0 1900.0}
} -returnCodes error -match glob -result {1 pulses outside*}

test hist-ev-6 {a pulse that runs into the next window fails} -body {
    hist::per_event {{107.4 1001.0} {1006.9 1021.4} {1904.0 1929.0}} {100.0 1000.0 1900.0}
} -returnCodes error -match glob -result {*falls at 1001.0 ns, after its window ends at 1000.0 ns}

test hist-ev-7 {one event alone fails} -body {
    hist::per_event {{107.4 117.2}} {100.0}
} -returnCodes error -match glob -result {1 event(s), need at least 2*}

# ---------------------------------------------------------------- peak rule

test hist-peak-1 {parabola through the peak and its neighbours} -body {
    hist::peak {0 2 8 6 0} 1.0
} -result 2.75

test hist-peak-2 {parabola leans the other way when the left neighbour is larger} -body {
    hist::peak {0 6 8 2 0} 1.0
} -result 2.25

test hist-peak-3 {a plateau of two bins gives the centre between them} -body {
    hist::peak {0 0 5 5 0 0} 1.0
} -result 3.0

test hist-peak-4 {a bump with under 5 % of the events is passed over} -body {
    hist::peak {0 3 0 0 0 0 0 0 0 0 40 100 40 0} 1.0
} -result 11.5

test hist-peak-5 {a bump with 5 % or more is the first peak, though smaller than the next} -body {
    hist::peak {0 10 0 0 0 0 0 0 0 0 40 100 40 0} 1.0
} -result 1.5

test hist-peak-6 {a flank that is not the greatest within the window is passed over} -body {
    # 0.25 ns bins: bin 4 tops its neighbours but bin 6 (0.5 ns on) is greater
    hist::peak {0 0 2 10 12 11 30 50 30 0} 0.25
} -result 1.875

test hist-peak-7 {an empty histogram fails} -body {
    hist::peak {0 0 0} 1.0
} -returnCodes error -match glob -result {*empty histogram*}

# ---------------------------------------------------------------- spectra

test hist-1 {1-pe, 2-pe and a smaller 3-pe cluster: peak within half a bin of 9.8 ns} -body {
    set w 0.25
    set x [hist::peak [hist::bin [spectrum 800 300 100] $w] $w]
    expr {abs($x - 9.8) <= $w / 2}
} -result 1

test hist-2 {bin width 0.5 ns: the peak in ns, not in bins or half bins} -body {
    # a bin index read as ns gives 19.5, a half-width scale 4.9: each twice wrong
    set w 0.5
    set x [hist::peak [hist::bin [spectrum 800 300 100] $w] $w]
    list [expr {abs($x - 9.8) <= $w / 2}] [expr {$x > 9.0 && $x < 10.6}]
} -result {1 1}

test hist-3 {the same peak at bin widths 0.1, 0.2 and 0.4 ns} -body {
    set out {}
    foreach w {0.1 0.2 0.4} {
        set x [hist::peak [hist::bin [spectrum 800 300 100] $w] $w]
        lappend out [expr {abs($x - 9.8) <= $w / 2}]
    }
    set out
} -result {1 1 1}

test hist-4 {2-pe cluster larger than the 1-pe one: the 1-pe peak is still the first} -body {
    set w 0.25
    set x [hist::peak [hist::bin [spectrum 300 900 100] $w] $w]
    expr {abs($x - 9.8) <= $w / 2}
} -result 1

test hist-5 {1-pe cluster alone at 14.5 ns, 2-pe absent: the peak moves with the data} -body {
    set w 0.25
    set x [hist::peak [hist::bin [cluster 500 14.5 0.5] $w] $w]
    expr {abs($x - 14.5) <= $w / 2}
} -result 1

test hist-6 {seeded sampled spectrum (2,000 events) with a sparse short-ToT tail} -body {
    set ::seed 20240611
    set tots [concat [gauss_cluster 1500 9.8 0.45] [gauss_cluster 400 14.5 0.5] [gauss_cluster 100 16.3 0.5]]
    # 40 short pulses spread over 0.5 to 8 ns
    for {set i 0} {$i < 40} {incr i} { lappend tots [expr {0.5 + 7.5 * [lcg]}] }
    set w 0.2
    set x [hist::peak [hist::bin $tots $w] $w]
    expr {abs($x - 9.8) <= 0.2}
} -result 1

# ---------------------------------------------------------------- the program

test hist-cli-1 {prints the events and the first peak from a model output file} -body {
    set f [write_tots spec.txt [spectrum 800 300 100]]
    lassign [run 0.25 $f] status out err
    set x [fig $out hist_peak_ns]
    list $status [fig $out hist_events] [expr {$x ne "none" && abs($x - 9.8) <= 0.125}]
} -result {0 1200 1}

test hist-cli-2 {reads comment lines and blank lines after the header} -body {
    set f [wfile cmt.txt "# rise_ns fall_ns\n# run 1\n\n10.0 19.8\n 30.0   39.8 \n"]
    lassign [run 1.0 $f] status out err
    list $status [fig $out hist_events] [fig $out hist_peak_ns]
} -result {0 2 9.5}

test hist-cli-3 {missing file fails} -body {
    fails [run 0.25 [file join $tmp nosuch.txt]] {not found}
} -result {1 1 1}

test hist-cli-4 {empty file fails} -body {
    fails [run 0.25 [wfile empty.txt ""]] {empty}
} -result {1 1 1}

test hist-cli-5 {header without pulses fails} -body {
    fails [run 0.25 [wfile hdr.txt "# rise_ns fall_ns\n"]] {no pulse}
} -result {1 1 1}

test hist-cli-6 {a file without the header (an events file) fails} -body {
    fails [run 0.25 [wfile ev.txt "100 1\n300 2\n"]] {not the header}
} -result {1 1 1}

test hist-cli-7 {garbled line (three fields) fails} -body {
    fails [run 0.25 [wfile g3.txt "# rise_ns fall_ns\n10 19.8\n30 39.8 1\n"]] {line 3: garbled}
} -result {1 1 1}

test hist-cli-8 {non-numeric value fails} -body {
    fails [run 0.25 [wfile nn.txt "# rise_ns fall_ns\n10 19.8\n30 nan\n"]] {line 3: .* not a finite number}
} -result {1 1 1}

test hist-cli-9 {garbled number fails} -body {
    fails [run 0.25 [wfile gn.txt "# rise_ns fall_ns\n10 19.8\n30 3x9.8\n"]] {line 3: .* not a finite number}
} -result {1 1 1}

test hist-cli-10 {negative time fails} -body {
    fails [run 0.25 [wfile neg.txt "# rise_ns fall_ns\n-10 -0.2\n30 39.8\n"]] {line 2: rise at -10.0 ns}
} -result {1 1 1}

test hist-cli-11 {fall before rise (negative ToT) fails} -body {
    fails [run 0.25 [wfile swp.txt "# rise_ns fall_ns\n10 19.8\n39.8 30\n"]] {line 3: fall at 30.0 ns is not after the rise}
} -result {1 1 1}

test hist-cli-12 {zero ToT fails} -body {
    fails [run 0.25 [wfile zero.txt "# rise_ns fall_ns\n10 19.8\n30 30\n"]] {line 3: fall .* not after the rise}
} -result {1 1 1}

test hist-cli-13 {a pulse that rises before the previous one falls fails} -body {
    fails [run 0.25 [wfile ovl.txt "# rise_ns fall_ns\n10 19.8\n15 25\n"]] {line 3: rise at 15.0 ns is not after the previous fall}
} -result {1 1 1}

test hist-cli-14 {bad bin width fails} -body {
    set f [write_tots w.txt [cluster 50 9.8 0.45]]
    list [fails [run 0 $f] {bin width}] [fails [run -0.25 $f] {bin width}] [fails [run abc $f] {bin width}]
} -result {{1 1 1} {1 1 1} {1 1 1}}

test hist-cli-15 {wrong argument count fails} -body {
    fails [run 0.25] {usage}
} -result {1 1 1}

cleanupTests
file delete -force $tmp
