# recovery.test - tests of meas/recovery.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set meas [file join [file dirname $here] meas]

set tmpbase [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set tmp [file join $tmpbase sabit-recovery-[pid]]
file mkdir $tmp

proc run {args} {
    set outf [file join $::tmp stdout.txt]
    set errf [file join $::tmp stderr.txt]
    set status [catch {exec [info nameofexecutable] [file join $::meas recovery.tcl] {*}$args > $outf 2> $errf} msg opts]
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

proc fails {result pattern} {
    lassign $result status out err
    list [expr {$status != 0}] [expr {[string trim $out] eq ""}] [regexp -nocase -- $pattern $err]
}

set VL 1.2

# a wrdata file of v(out) in folder DIR: high (VL) during each {rise_ns fall_ns} of PULSES (0.1 ns edges), to TEND ns
proc owave {dir name pulses tend {start_high 0}} {
    file mkdir $dir
    set text [format " %-15s %-15s\n" time v(out)]
    set step 0.05
    set n [expr {int(round($tend / $step))}]
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$i * $step}]
        set o 0.0
        if {$start_high && $t < 5.0} { set o $::VL }
        foreach p $pulses {
            lassign $p r f
            if {$t >= $r && $t < $f} { set o $::VL }
        }
        append text [format " %.12e  %.12e \n" [expr {$t * 1e-9}] $o]
    }
    set fh [open [file join $dir $name] w]
    puts -nonewline $fh $text
    close $fh
}

# a run folder: lone 1-pe at 20 ns with ToT 10 ns; big events at 20 ns with ToT BIGTOT; a 1-pe event at 20 + s,
# its own pulse when s >= SMIN (delay 7 ns, ToT TOT(s)), merged into the big pulse below
proc folder {dir npe spacings bigtot smin tot200} {
    owave $dir rec_lone.txt {{27 37}} 90
    foreach s $spacings {
        set t1 [expr {20.0 + $s}]
        if {$s >= $smin} {
            set w [expr {$s == [lindex $spacings end] ? $tot200 : 10.0}]
            set p [list [list 27 [expr {27 + $bigtot}]] [list [expr {$t1 + 7}] [expr {$t1 + 7 + $w}]]]
        } else {
            set p [list [list 27 [expr {27 + $bigtot}]]]
        }
        owave $dir rec_${npe}_$s $p [expr {80 + $s}]
    }
}

set S20 {30 35 40 45 50 200}
set S200 {50 60 70 80 200}

test recovery-1 {known answer: least spacing and the ToT error after each large event} -body {
    set d [file join $tmp k1]
    folder $d 20 $S20 25 45 9.5
    folder $d 200 $S200 40 70 10.4
    set r [run $VL $d 20 20 20:[join $S20 ,] 200:[join $S200 ,]]
    set o [lindex $r 1]
    list [lindex $r 0] [fig $o tot_lone_ns] [fig $o space_20pe_ns] [fig $o tot_err_20pe_pct] [fig $o tot_dev_20pe_pct] \
        [fig $o space_200pe_ns] [format %.3f [fig $o tot_err_200pe_pct]] [format %.3f [fig $o tot_dev_200pe_pct]]
} -result {0 10 45 5 -5 70 4.000 4.000}

test recovery-2 {spacings listed out of order give the same answer} -body {
    set d [file join $tmp k1]
    set r [run $VL $d 20 20 20:200,45,30,50,35,40 200:80,50,200,60,70]
    set o [lindex $r 1]
    list [lindex $r 0] [fig $o space_20pe_ns] [fig $o space_200pe_ns]
} -result {0 45 70}

test recovery-3 {a miss below a hit: the least spacing is where every larger one gives its own pulse} -body {
    set d [file join $tmp k3]
    folder $d 20 $S20 25 30 10
    # 40 ns: the 1-pe event gives no pulse of its own
    owave $d rec_20_40 {{27 52}} 120
    set r [run $VL $d 20 20 20:[join $S20 ,]]
    list [lindex $r 0] [fig [lindex $r 1] space_20pe_ns]
} -result {0 45}

test recovery-4 {no own pulse even at the largest spacing: twice that spacing and a 100 % ToT error} -body {
    set d [file join $tmp k4]
    folder $d 20 $S20 25 1000 10
    set r [run $VL $d 20 20 20:[join $S20 ,]]
    set o [lindex $r 1]
    list [lindex $r 0] [fig $o space_20pe_ns] [fig $o tot_err_20pe_pct] [regexp {no own pulse} [lindex $r 2]]
} -result {0 400 100 1}

test recovery-5 {a pulse that rises late (outside the event's window) is not the event's own} -body {
    set d [file join $tmp k5]
    folder $d 20 {30 200} 25 30 10
    owave $d rec_20_30 {{27 52} {85 95}} 110
    set r [run $VL $d 20 20 20:30,200]
    list [lindex $r 0] [fig [lindex $r 1] space_20pe_ns]
} -result {0 200}

test recovery-6 {a third pulse (chatter) is not one pulse of its own} -body {
    set d [file join $tmp k6]
    folder $d 20 {30 200} 25 30 10
    owave $d rec_20_30 {{27 52} {57 62} {64 66}} 110
    set r [run $VL $d 20 20 20:30,200]
    list [lindex $r 0] [fig [lindex $r 1] space_20pe_ns]
} -result {0 200}

test recovery-7 {out stuck high to the end: no own pulse} -body {
    set d [file join $tmp k7]
    folder $d 20 {30 200} 25 30 10
    owave $d rec_20_30 {{27 52} {57 200}} 110
    set r [run $VL $d 20 20 20:30,200]
    list [lindex $r 0] [fig [lindex $r 1] space_20pe_ns]
} -result {0 200}

test recovery-8 {swapped edge: out starts high} -body {
    set d [file join $tmp k8]
    folder $d 20 {30 200} 25 30 10
    owave $d rec_20_30 {{27 52}} 110 1
    fails [run $VL $d 20 20 20:30,200] {swapped edge}
} -result {1 1 1}

test recovery-9 {truncated run: ends before the 1-pe event's window} -body {
    set d [file join $tmp k9]
    folder $d 20 {30 200} 25 30 10
    owave $d rec_20_30 {{27 52}} 60
    fails [run $VL $d 20 20 20:30,200] {truncated}
} -result {1 1 1}

test recovery-10 {a missing run fails} -body {
    set d [file join $tmp k10]
    folder $d 20 {30 200} 25 30 10
    fails [run $VL $d 20 20 20:30,35,200] {not found|no such|cannot}
} -result {1 1 1}

test recovery-11 {a lone run with no pulse fails} -body {
    set d [file join $tmp k11]
    folder $d 20 {30 200} 25 30 10
    owave $d rec_lone.txt {} 90
    fails [run $VL $d 20 20 20:30,200] {lone}
} -result {1 1 1}

test recovery-12 {garbled run list, repeated spacing, repeated size, bad VLOGIC, missing folder} -body {
    set d [file join $tmp k1]
    list [lindex [fails [run $VL $d 20 20 20-30,200] {garbled}] 0] \
        [lindex [fails [run $VL $d 20 20 20:30,30,200] {twice}] 0] \
        [lindex [fails [run $VL $d 20 20 20:30,200 20:30,200] {twice}] 0] \
        [lindex [fails [run x $d 20 20 20:30,200] {VLOGIC}] 0] \
        [lindex [fails [run $VL [file join $tmp nowhere] 20 20 20:30,200] {not found}] 0] \
        [lindex [fails [run $VL $d 20 20] {usage}] 0]
} -result {1 1 1 1 1 1}

test recovery-13 {a garbled wave file fails} -body {
    set d [file join $tmp k13]
    folder $d 20 {30 200} 25 30 10
    set fh [open [file join $d rec_20_30] w]; puts $fh " time v(out)\n 0.0 0.0\n 1e-9 abc"; close $fh
    lindex [fails [run $VL $d 20 20 20:30,200] {.}] 0
} -result 1

file delete -force $tmp
cleanupTests
