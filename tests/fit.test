# fit.test - tests of meas/fit.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set meas [file join [file dirname $here] meas]
source [file join $meas fit.tcl]

set tmpbase [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set tmp [file join $tmpbase sabit-fit-[pid]]
file mkdir $tmp

set PI 3.141592653589793

# ---------------------------------------------------------------- utilities

proc wfile {name text} {
    set path [file join $::tmp $name]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# "ok" when every number of got is within tol (absolute) of want's, else what differs
proc within {got want tol} {
    if {[llength $got] != [llength $want]} { return "[llength $got] values {$got}, want [llength $want] {$want}" }
    set bad {}
    foreach g $got w $want {
        if {![string is double -strict $g] || !(abs($g - $w) <= $tol)} { lappend bad "$g (want $w)" }
    }
    expr {$bad eq "" ? "ok" : [join $bad ", "]}
}

# "ok" when every number of got is within rel (relative) of want's
proc near {got want rel} {
    if {[llength $got] != [llength $want]} { return "[llength $got] values {$got}, want [llength $want] {$want}" }
    set bad {}
    foreach g $got w $want {
        if {![string is double -strict $g] || !(abs($g - $w) <= $rel * abs($w))} { lappend bad "$g (want $w)" }
    }
    expr {$bad eq "" ? "ok" : [join $bad ", "]}
}

# "ok" when the roots {re im} are the wanted ones in any order, each within tol
proc same_roots {got want tol} {
    if {[llength $got] != [llength $want]} { return "[llength $got] roots, want [llength $want]" }
    set left $got
    foreach w $want {
        set best -1; set dbest 1e300
        for {set i 0} {$i < [llength $left]} {incr i} {
            set d [fit::cabs [fit::c- [lindex $left $i] $w]]
            if {$d < $dbest} { set dbest $d; set best $i }
        }
        if {$dbest > $tol} { return "no root near {$w} in {$got}" }
        set left [lreplace $left $best $best]
    }
    return ok
}

# coefficients (lowest first) of the product of polynomials (lowest first)
proc polymul {a b} {
    set out [lrepeat [expr {[llength $a] + [llength $b] - 1}] 0.0]
    for {set i 0} {$i < [llength $a]} {incr i} {
        for {set j 0} {$j < [llength $b]} {incr j} {
            lset out [expr {$i + $j}] [expr {[lindex $out [expr {$i + $j}]] + [lindex $a $i] * [lindex $b $j]}]
        }
    }
    return $out
}

# A x, rows of A
proc matvec {A x} {
    set out {}
    foreach r $A {
        set s 0.0
        foreach a $r v $x { set s [expr {$s + $a * $v}] }
        lappend out $s
    }
    return $out
}

# n frequencies log-spaced from f0 to f1
proc logspace {f0 f1 n} {
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out [expr {$f0 * pow($f1 / $f0, double($i) / ($n - 1))}] }
    return $out
}

# ---------------------------------------------------------------- complex arithmetic

test fit-c-1 {sum, difference, i^2 = -1, conjugate product = |a|^2} -body {
    set a {3.0 -2.0}; set b {-1.5 4.0}
    concat [fit::c- [fit::c+ $a $b] $b] [fit::c* {0.0 1.0} {0.0 1.0}] [fit::c* $a {3.0 2.0}]
} -result {3.0 -2.0 -1.0 0.0 13.0 0.0}

test fit-c-2 {(a b) / b = a; 1 / i = -i; a / a = 1} -body {
    set a {0.7 -2.5}; set b {-1.25 0.3}
    list [within [fit::c/ [fit::c* $a $b] $b] $a 1e-15] [within [fit::c/ {1.0 0.0} {0.0 1.0}] {0.0 -1.0} 0] \
        [within [fit::c/ $a $a] {1.0 0.0} 1e-15]
} -result {ok ok ok}

test fit-c-3 {division by zero fails} -body {
    fit::c/ {1.0 0.0} {0.0 0.0}
} -returnCodes error -match glob -result {complex division by zero*}

test fit-c-4 {|3 + 4i| = 5; i^4 = 1, a^0 = 1, (1 + i)^3 = -2 + 2i} -body {
    list [fit::cabs {3.0 4.0}] [fit::cabs {-3.0 -4.0}] [within [fit::cpow {0.0 1.0} 4] {1 0} 0] [fit::cpow {2.0 5.0} 0] \
        [fit::cpow {1.0 1.0} 3]
} -result {5.0 5.0 ok {1.0 0.0} {-2.0 2.0}}

test fit-c-5 {cpoly: lowest coefficient first; zero at a root} -body {
    list [fit::cpoly {1 2} {3.0 0.0}] [fit::cpoly {1 0 1} {0.0 1.0}] \
        [within [fit::cpoly {5 7 3 1} {-1.0 2.0}] {0 0} 1e-12] [fit::cpoly {1 -3 0 2} {2.0 0.0}]
} -result {{7.0 0.0} {0.0 0.0} ok {11.0 0.0}}

# ---------------------------------------------------------------- least squares

test fit-lsq-1 {exactly determined: known solution, residual ~0} -body {
    set A {{2 1 -1} {-3 -1 2} {-2 1 2}}
    set b {8 -11 -3}
    set x [fit::lsq $A $b]
    list [within $x {2 3 -1} 1e-12] [within [matvec $A $x] $b 1e-12]
} -result {ok ok}

test fit-lsq-2 {over-determined and consistent: a quadratic's coefficients back, residual ~0} -body {
    set A {}; set b {}
    for {set i 0} {$i < 10} {incr i} {
        set x [expr {0.5 * $i - 1}]
        lappend A [list 1.0 $x [expr {$x * $x}]]
        lappend b [expr {1.5 - 0.75 * $x + 0.25 * $x * $x}]
    }
    set c [fit::lsq $A $b]
    list [within $c {1.5 -0.75 0.25} 1e-12] [within [matvec $A $c] $b 1e-12]
} -result {ok ok}

test fit-lsq-3 {over-determined, inconsistent: the least-squares line (1.1 + 1.1 x) and its normal equations} -body {
    set A {{1 0} {1 1} {1 2} {1 3}}
    set b {1 3 2 5}
    set c [fit::lsq $A $b]
    set r {}
    foreach v [matvec $A $c] y $b { lappend r [expr {$y - $v}] }
    # A^T r = 0
    set s0 0.0; set s1 0.0
    foreach row $A e $r { set s0 [expr {$s0 + [lindex $row 0] * $e}]; set s1 [expr {$s1 + [lindex $row 1] * $e}] }
    list [within $c {1.1 1.1} 1e-12] [within [list $s0 $s1] {0 0} 1e-12]
} -result {ok ok}

test fit-lsq-4 {columns of very different scale} -body {
    set A {}; set b {}
    foreach f {1e5 1e6 1e7 1e8 1e9} {
        lappend A [list 1.0 [expr {$f * 1e-9}] [expr {($f * 1e-9) ** 2}]]
        lappend b [expr {2.0 + 3.0 * $f * 1e-9 - 5.0 * ($f * 1e-9) ** 2}]
    }
    within [fit::lsq $A $b] {2.0 3.0 -5.0} 1e-9
} -result ok

test fit-lsq-5 {fewer equations than unknowns, an empty column, a rank-deficient set, a short b fail} -body {
    list [catch {fit::lsq {{1 2 3} {4 5 6}} {1 2}} m1] $m1 \
        [catch {fit::lsq {{1 0} {2 0} {3 0}} {1 2 3}} m2] $m2 \
        [catch {fit::lsq {{1 1} {0 0} {0 0}} {1 2 3}} m3] $m3 \
        [catch {fit::lsq {{1 0} {0 1} {1 1}} {1 2}} m4] [string match {*right-hand sides*} $m4]
} -result {1 {least squares with 2 equations for 3 unknowns} 1 {least squares: an empty column} 1 {least squares: rank deficient} 1 1}

test fit-lsq-6 {proportional columns are rank deficient after rounding too} -body {
    list [catch {fit::lsq {{1 2} {2 4} {3 6}} {1 2 3}} m1] $m1 [catch {fit::lsq {{0.1 0.3} {0.7 2.1} {1.3 3.9}} {1 2 3}} m2] $m2
} -result {1 {least squares: rank deficient} 1 {least squares: rank deficient}}

# ---------------------------------------------------------------- roots

test fit-roots-1 {cubic with three real roots: 1, -2, 3} -body {
    # (s - 1)(s + 2)(s - 3) = s^3 - 2 s^2 - 5 s + 6
    same_roots [fit::roots {6 -5 -2 1}] {{1 0} {-2 0} {3 0}} 1e-10
} -result ok

test fit-roots-2 {cubic with a complex pair: -1, -1 +- 2i; a scaled polynomial has the same roots} -body {
    # (s + 1)(s^2 + 2 s + 5)
    list [same_roots [fit::roots {5 7 3 1}] {{-1 0} {-1 2} {-1 -2}} 1e-10] \
        [same_roots [fit::roots {-10 -14 -6 -2}] {{-1 0} {-1 2} {-1 -2}} 1e-10]
} -result {ok ok}

test fit-roots-3 {quintic: -0.5, -0.5 +- i sqrt(3)/2, 2 +- 3i} -body {
    set p [polymul [polymul {0.5 1} {1 1 1}] {13 -4 1}]
    set h [expr {sqrt(3.0) / 2}]
    same_roots [fit::roots $p] [list {-0.5 0} [list -0.5 $h] [list -0.5 -$h] {2 3} {2 -3}] 1e-9
} -result ok

test fit-roots-4 {quintic with poles in Grad/s as the transimpedance fit has them (0.05 to 20)} -body {
    # (1 + s/0.05)(1 + s/20)(1 + s/(Q w) + (s/w)^2), w = 3, Q = 2, and (1 + s/0.8)
    set p [polymul [polymul [polymul {1 20.0} {1 0.05}] [list 1 [expr {1 / 6.0}] [expr {1 / 9.0}]]] {1 1.25}]
    set wd [expr {3.0 * sqrt(1 - 1 / 16.0)}]
    same_roots [fit::roots $p] [list {-0.05 0} {-20 0} {-0.8 0} [list -0.75 $wd] [list -0.75 -$wd]] 1e-9
} -result ok

test fit-roots-5 {a zero leading coefficient or a constant fails} -body {
    list [catch {fit::roots {1 2 0}} m1] $m1 [catch {fit::roots {3}} m2] $m2
} -result {1 {roots of {1 2 0}: the leading coefficient is zero} 1 {roots of {3}: no polynomial of degree 1 or more}}

test fit-pairs-1 {a complex pair once (im > 0), real roots with im = 0} -body {
    fit::pairs {{-1 2} {-1 -2} {-3 1e-12} {4 0}}
} -result {{-1 2} {-3 0.0} {4 0.0}}

# ---------------------------------------------------------------- Nelder-Mead

proc bowl {p} {
    lassign $p x y
    expr {($x - 1.0) ** 2 + 4.0 * ($y + 2.0) ** 2 + 3.0}
}
proc rosenbrock {p} {
    lassign $p x y
    expr {100.0 * ($y - $x * $x) ** 2 + (1.0 - $x) ** 2}
}
proc offset_bowl {a p} { expr {[bowl $p] + $a} }

test fit-nm-1 {quadratic bowl from (0, 0): minimum 3 at (1, -2)} -body {
    lassign [fit::nm bowl {0.0 0.0} 0.5 500] x f
    list [within $x {1.0 -2.0} 1e-4] [within $f 3.0 1e-8]
} -result {ok ok}

test fit-nm-2 {Rosenbrock from (-1.2, 1): minimum 0 at (1, 1) within 1e-3} -body {
    lassign [fit::nm rosenbrock {-1.2 1.0} 0.5 2000] x f
    list [within $x {1.0 1.0} 1e-3] [expr {$f < 1e-8}]
} -result {ok 1}

test fit-nm-3 {a command prefix takes the parameters last; the step count bounds the work} -body {
    set calls 0
    proc counted {p} { incr ::calls; bowl $p }
    lassign [fit::nm {offset_bowl 10.0} {0.0 0.0} 0.5 500] x f
    fit::nm counted {0.0 0.0} 0.5 5
    list [within $x {1.0 -2.0} 1e-4] [within $f 13.0 1e-8] [expr {$calls <= 3 + 5 * 3}]
} -result {ok ok 1}

proc slope {p} { lindex $p 0 }
proc dip {p} { expr {([lindex $p 0] - 0.4) ** 2} }

test fit-nm-5 {one step on a slope from {0, 1}: reflection to -1, then expansion to -2} -body {
    fit::nm slope {0.0} 1.0 1
} -result {-2.0 -2.0}

test fit-nm-6 {one step into a dip at 0.4 from {0, 1}: the reflection (-1) is worse, contraction to 0.5} -body {
    lassign [fit::nm dip {0.0} 1.0 1] x f
    list $x [within $f 0.01 1e-15]
} -result {0.5 ok}

test fit-nm-4 {no parameters fails} -body {
    fit::nm bowl {} 0.5 10
} -returnCodes error -result {Nelder-Mead with no parameters}

# ---------------------------------------------------------------- crossings

proc sine {th {sign 1}} {
    set t {}; set y {}
    for {set i 0} {$i <= 200} {incr i} {
        lappend t [expr {$i * 0.01}]
        lappend y [expr {$sign * sin(2 * $::PI * $i * 0.01)}]
    }
    fit::crossings $t $y $th
}

test fit-cross-1 {sin(2 pi t) through 0.5: rising at 1/12 and 13/12, falling at 5/12 and 17/12} -body {
    set c [sine 0.5]
    set times {}; set dirs {}
    foreach x $c { lappend times [lindex $x 0]; lappend dirs [lindex $x 1] }
    list [within $times [list [expr {1 / 12.0}] [expr {5 / 12.0}] [expr {13 / 12.0}] [expr {17 / 12.0}]] 1e-4] $dirs
} -result {ok {1 0 1 0}}

test fit-cross-2 {sin through -0.5 falls first at 7/12; -sin through 0.5 crosses there too, rising} -body {
    set c [sine -0.5]
    set n [sine 0.5 -1]
    list [within [lmap x $c {lindex $x 0}] [lmap x $n {lindex $x 0}] 1e-12] [within [lindex $c 0 0] [expr {7 / 12.0}] 1e-4] \
        [lmap x $c {lindex $x 1}] [lmap x $n {lindex $x 1}]
} -result {ok ok {0 1 0 1} {1 0 1 0}}

test fit-cross-3 {a sample on the level: from below it rises there, from above it falls after it} -body {
    list [fit::crossings {0 1 2} {0.0 1.0 2.0} 1.0] [fit::crossings {0 1 2} {2.0 1.0 0.0} 1.0] \
        [fit::crossings {0 1 2} {0.0 0.5 0.9} 1.0]
} -result {{{1.0 1}} {{1.0 0}} {}}

test fit-cross-4 {times and values of different lengths fail} -body {
    fit::crossings {0 1 2} {0 1} 0.5
} -returnCodes error -result {crossings: 3 times for 2 values}

# ---------------------------------------------------------------- interpolation

test fit-interp-1 {inside the table, at its points and at its ends} -body {
    set xs {0.0 1.0 3.0}; set ys {10.0 20.0 0.0}
    list [fit::interp $xs $ys 0.5] [fit::interp $xs $ys 2.0] [fit::interp $xs $ys 1.0] \
        [fit::interp $xs $ys 0.0] [fit::interp $xs $ys 3.0]
} -result {15.0 10.0 20.0 10.0 0.0}

test fit-interp-2 {outside the table the end value holds (no extrapolation)} -body {
    set xs {0.0 1.0 3.0}; set ys {10.0 20.0 0.0}
    list [fit::interp $xs $ys -1.0] [fit::interp $xs $ys 5.0] [fit::interp {2.0} {7.0} 9.0]
} -result {10.0 0.0 7.0}

test fit-interp-3 {an empty table or one of unequal lengths fails} -body {
    list [catch {fit::interp {} {} 1.0} m1] $m1 [catch {fit::interp {0 1} {5} 0.5} m2] $m2
} -result {1 {interpolation in a table of 0 x and 0 y} 1 {interpolation in a table of 2 x and 1 y}}

# ---------------------------------------------------------------- the table reader

test fit-rows-1 {a good file: the header is skipped, rows of at least ncol numbers} -body {
    fit::read_rows [wfile good.txt " frequency v(a) v(b)\n 1e5 -2.5E-3 4\n2e5\t1.0 +3.5\n 3e5 0 -0.25 7\n\n"] 3
} -result {{1e5 -2.5E-3 4} {2e5 1.0 +3.5} {3e5 0 -0.25 7}}

test fit-rows-2 {a missing file fails} -body {
    fit::read_rows [file join $tmp nothing.txt] 2
} -returnCodes error -match glob -result {no */nothing.txt}

test fit-rows-3 {a short row fails} -body {
    fit::read_rows [wfile short.txt "f a b\n1 2 3\n4 5\n6 7 8\n"] 3
} -returnCodes error -match glob -result {*short.txt: short line '4 5'}

test fit-rows-4 {a non-numeric, NaN, infinite or overflowing field fails} -body {
    set out {}
    foreach bad {abc nan Inf 1e400 1.2.3} {
        lappend out [catch {fit::read_rows [wfile bad.txt "f a\n1 2\n3 $bad\n5 6\n"] 2} m] [string match "*'$bad' is not a number" $m]
    }
    set out
} -result {1 1 1 1 1 1 1 1 1 1}

test fit-rows-5 {fewer than three rows, or a header alone, fails} -body {
    list [catch {fit::read_rows [wfile two.txt "f a\n1 2\n3 4\n"] 2} m1] [string match {*: 2 rows} $m1] \
        [catch {fit::read_rows [wfile none.txt "f a\n"] 2} m2] [string match {*: 0 rows} $m2]
} -result {1 1 1 1}

# ---------------------------------------------------------------- the transimpedance (rational fit)

# Zt at f of -K N(s) / D(s) (s in Grad/s): rows {f re im}
proc zt_rows {K num den freqs} {
    set out {}
    foreach f $freqs {
        set s [list 0.0 [expr {2 * $::PI * $f / 1e9}]]
        set H [fit::c* [list [expr {-$K}] 0.0] [fit::c/ [fit::cpoly $num $s] [fit::cpoly $den $s]]]
        lappend out [list $f {*}$H]
    }
    return $out
}

test fit-rational-1 {one zero, two real poles: the coefficients back, rms log error ~0} -body {
    # -2000 (1 + s/5) / ((1 + s/0.3)(1 + s/2))
    set den [polymul [list 1.0 [expr {1 / 0.3}]] {1.0 0.5}]
    set ac [zt_rows 2000.0 {1.0 0.2} $den [logspace 1e5 7e8 60]]
    lassign [fit::rational $ac 1 2 30] num d rms
    list [near $num {-2000.0 -400.0} 1e-6] [near $d $den 1e-6] [expr {$rms < 1e-6}] \
        [same_roots [fit::roots $d] {{-0.3 0} {-2.0 0}} 1e-6]
} -result {ok ok 1 ok}

test fit-rational-2 {two zeros, a real pole and a complex pair (Q = 2): the poles back} -body {
    set den [polymul {1.0 2.0} [list 1.0 [expr {1 / 6.0}] [expr {1 / 9.0}]]]
    set num [polymul {1.0 0.1} {1.0 0.25}]
    set ac [zt_rows 1500.0 $num $den [logspace 1e5 7e8 80]]
    lassign [fit::rational $ac 2 3 30] n d rms
    set wd [expr {3.0 * sqrt(1 - 1 / 16.0)}]
    list [near [lindex $n 0] -1500.0 1e-6] [expr {$rms < 1e-6}] \
        [same_roots [fit::roots $d] [list {-0.5 0} [list -0.75 $wd] [list -0.75 -$wd]] 1e-5] \
        [same_roots [fit::roots $n] {{-10 0} {-4 0}} 1e-4]
} -result {ok 1 ok ok}

test fit-rational-4 {a fourth-order response fitted with three poles: the iterations, weighted 1 / |H D_prev|,
    take the rms log error from the first pass's 0.0758 to 0.0392} -body {
    set den [polymul [polymul {1.0 2.0} [list 1.0 [expr {1 / 6.0}] [expr {1 / 9.0}]]] {1.0 0.3}]
    set ac [zt_rows 1500.0 {1.0 0.1} $den [logspace 1e5 7e8 80]]
    list [within [lindex [fit::rational $ac 1 3 1] 2] 0.0758 5e-4] [within [lindex [fit::rational $ac 1 3 30] 2] 0.0392 5e-4]
} -result {ok ok}

test fit-rational-3 {too few points fails} -body {
    fit::rational {{1e6 -1 0} {2e6 -1 0}} 1 2
} -returnCodes error -result {rational fit of 1 zeros and 2 poles to 2 points}

# ---------------------------------------------------------------- the output clip

# rows {I pout}: pout = p0 - x / (1 + (x/Vc)^m)^(1/m), x = zt I
proc clip_rows {zt p0 vc m} {
    set out {}
    for {set i 0} {$i <= 50} {incr i} {
        set I [expr {$i * 10e-6}]
        set x [expr {$zt * $I}]
        lappend out [list $I [expr {$p0 - $x / pow(1.0 + pow($x / $vc, $m), 1.0 / $m)}]]
    }
    return $out
}

test fit-clip-1 {the error is zero at the parameters the data came from and not at twice Vc} -body {
    set dc [clip_rows 2000.0 0.9 0.437 2.63]
    list [expr {[fit::clip_err $dc 2000.0 0.437 2.63] < 1e-20}] [expr {[fit::clip_err $dc 2000.0 0.874 2.63] > 1e-3}]
} -result {1 1}

test fit-clip-2 {Vc and m back from synthetic data} -body {
    lassign [fit::clip [clip_rows 2000.0 0.9 0.437 2.63] 2000.0] e vc m
    list [within $vc 0.437 1e-3] [within $m 2.63 0.01] [expr {$e < 1e-8}]
} -result {ok ok 1}

test fit-clip-3 {a soft clip (m = 1.4, Vc = 0.5 V)} -body {
    lassign [fit::clip [clip_rows 2400.0 1.0 0.5 1.4] 2400.0] e vc m
    list [within $vc 0.5 1e-3] [within $m 1.4 0.01]
} -result {ok ok}

test fit-clip-4 {the fine grid stays within one coarse cell of the coarse best: a soft clip at 0.8 V, 1.4
    whose valley runs across the coarse cells stops at the fine grid's edge, 1.1 mV rms from its data} -body {
    set dc [clip_rows 2400.0 1.0 0.8 1.4]
    lassign [fit::clip $dc 2400.0] e vc m
    list [within $vc 0.78 1e-9] [within $m 1.44 1e-9] [within [expr {1e3 * sqrt($e / [llength $dc])}] 1.07 0.01]
} -result {ok ok ok}

# ---------------------------------------------------------------- Mb

# {v I}, I = Is ln^2(1 + exp((v - v0)/(2 s))), I(0) = isrc
proc mb_pts {isrc s v0} {
    set l0 [fit::softplus [expr {-$v0 / (2 * $s)}]]
    set is [expr {$isrc / ($l0 * $l0)}]
    set out {}
    for {set k -30} {$k <= 40} {incr k} {
        set v [expr {$k * 0.005}]
        set l [fit::softplus [expr {($v - $v0) / (2 * $s)}]]
        lappend out [list $v [expr {$is * $l * $l}]]
    }
    return $out
}

test fit-mb-1 {softplus: ln 2 at 0, y far above, exp(y) far below} -body {
    list [within [fit::softplus 0.0] [expr {log(2.0)}] 1e-15] [fit::softplus 40.0] [within [fit::softplus -40.0] [expr {exp(-40.0)}] 1e-30]
} -result {ok 40.0 ok}

test fit-mb-2 {vs and v0 back from synthetic data (subthreshold at rest)} -body {
    set pts [mb_pts 2e-6 0.0337 0.0425]
    lassign [fit::mb $pts 2e-6] e s v0
    list [within $s 0.0337 1e-4] [within $v0 0.0425 5e-4] [expr {$e < 1e-6}] [expr {[fit::mb_err $pts 2e-6 0.0337 0.0425] < 1e-20}]
} -result {ok ok 1 1}

test fit-mb-3 {strong inversion at rest (v0 below zero)} -body {
    lassign [fit::mb [mb_pts 5e-6 0.021 -0.118] 5e-6] e s v0
    list [within $s 0.021 1e-4] [within $v0 -0.118 5e-4]
} -result {ok ok}

test fit-mb-3b {a gain-boosted pull-down: vs a few millivolts, points at each millivolt from -60 to +30 mV} -body {
    set l0 [fit::softplus [expr {-0.0042 / (2 * 0.0029)}]]
    set is [expr {4.2e-7 / ($l0 * $l0)}]
    set pts {}
    for {set k -60} {$k <= 30} {incr k} {
        set v [expr {$k * 0.001}]
        set l [fit::softplus [expr {($v - 0.0042) / (2 * 0.0029)}]]
        lappend pts [list $v [expr {$is * $l * $l}]]
    }
    lassign [fit::mb $pts 4.2e-7] e s v0
    list [within $s 0.0029 1e-4] [within $v0 0.0042 5e-4]
} -result {ok ok}

test fit-mb-3c {a very steep pull-down (vs 0.5 mV) far from the first grid: no underflow, vs and v0 back} -body {
    set pts {}
    set l0 [fit::softplus [expr {0.0025 / (2 * 0.0005)}]]
    set is [expr {2.5e-7 / ($l0 * $l0)}]
    for {set k -1} {$k <= 11} {incr k} {
        set v [expr {$k * 0.001}]
        set l [fit::softplus [expr {($v + 0.0025) / (2 * 0.0005)}]]
        lappend pts [list $v [expr {$is * $l * $l}]]
    }
    lassign [fit::mb $pts 2.5e-7] e s v0
    list [within $s 0.0005 2e-5] [within $v0 -0.0025 1e-4]
} -result {ok ok}

test fit-mb-4 {no points fails} -body {
    fit::mb {} 1e-6
} -returnCodes error -result {Mb: no points}

# ---------------------------------------------------------------- shaping and coupling

# T(s) = 1 / (1 + s t1 + s t2 / (1 + s t3)), s = j 2 pi f
proc shaping_T {f t1 t2 t3} {
    set s [list 0.0 [expr {2 * $::PI * $f}]]
    set st3 [fit::c* $s [list $t3 0.0]]
    set d [fit::c+ [fit::c+ {1.0 0.0} [fit::c* $s [list $t1 0.0]]] \
               [fit::c/ [fit::c* $s [list $t2 0.0]] [fit::c+ {1.0 0.0} $st3]]]
    fit::c/ {1.0 0.0} $d
}

# rows {f cin pb} with pb = B(s) from the node equation of pb (coupling) or a constant
proc acc_rows {t1 t2 t3 {cc ""} {cpb 0} {g 0} {gmb 0}} {
    set out {}
    foreach f [logspace 1e5 1e9 61] {
        set T [shaping_T $f $t1 $t2 $t3]
        if {$cc eq ""} {
            set B {0.8 -0.1}
        } else {
            # B = s Cc / (s (Cc + Cpb) + G (1 - T) + gmb)
            set s [list 0.0 [expr {2 * $::PI * $f}]]
            set den [fit::c+ [fit::c* $s [list [expr {$cc + $cpb}] 0.0]] \
                         [fit::c+ [fit::c* [list $g 0.0] [fit::c- {1.0 0.0} $T]] [list $gmb 0.0]]]
            set B [fit::c/ [fit::c* $s [list $cc 0.0]] $den]
        }
        set C [fit::c* $T $B]
        lappend out [list $f {*}$C {*}$B]
    }
    return $out
}

test fit-shaping-1 {t1, t2, t3 back (2, 5, 1 ns)} -body {
    near [fit::shaping [acc_rows 2e-9 5e-9 1e-9]] {2e-9 5e-9 1e-9} 1e-6
} -result ok

test fit-shaping-2 {t1, t2, t3 back (0.5, 8, 3 ns), pb from the coupling node} -body {
    near [fit::shaping [acc_rows 0.5e-9 8e-9 3e-9 1e-12 0.2e-12 1e-4 50e-6]] {0.5e-9 8e-9 3e-9} 1e-6
} -result ok

test fit-shaping-3 {a negative t2 fails the whole fit and passes the capacitance's (t1 + t2 > 0)} -body {
    set rows [acc_rows 4e-9 -1e-9 1e-9]
    list [catch {fit::shaping $rows} m] [string match {shaping fit with t1 *} $m] [near [fit::shaping $rows 0] {4e-9 -1e-9 1e-9} 1e-6]
} -result {1 1 ok}

test fit-shaping-4 {t1 + t2 <= 0 fails either way} -body {
    fit::shaping [acc_rows 1e-9 -3e-9 1e-9] 0
} -returnCodes error -match glob -result {shaping fit with t1 + t2 = *}

test fit-coupling-1 {Cc, Cpb and 1/Rsh back (1 pF, 0.2 pF, 10 kOhm; gm 50 uS)} -body {
    near [fit::coupling [acc_rows 2e-9 5e-9 1e-9 1e-12 0.2e-12 1e-4 50e-6] 50e-6] {1e-12 0.2e-12 1e-4} 1e-6
} -result ok

# rows as acc_rows with pb's conductance gmb / (1 + s taur)
proc acc_rows_tau {t1 t2 t3 cc cpb g gmb taur} {
    set out {}
    foreach f [logspace 1e5 1e9 61] {
        set T [shaping_T $f $t1 $t2 $t3]
        set s [list 0.0 [expr {2 * $::PI * $f}]]
        set y [fit::c/ [list $gmb 0.0] [list 1.0 [expr {2 * $::PI * $f * $taur}]]]
        set den [fit::c+ [fit::c* $s [list [expr {$cc + $cpb}] 0.0]] \
                     [fit::c+ [fit::c* [list $g 0.0] [fit::c- {1.0 0.0} $T]] $y]]
        set B [fit::c/ [fit::c* $s [list $cc 0.0]] $den]
        lappend out [list $f {*}[fit::c* $T $B] {*}$B]
    }
    return $out
}

test fit-coupling-1b {with a pole in pb's conductance (gm 100 uS, 10 ns): the pole found on its grid, Cc, Cpb, 1/Rsh back} -body {
    set taur [expr {0.5e-9 * 10 ** (26 / 20.0)}]
    lassign [fit::coupling_tau [acc_rows_tau 2e-9 5e-9 1e-9 3e-12 0.1e-12 1e-4 100e-6 $taur] 100e-6] cc cpb g t
    list [near [list $cc $cpb $g] {3e-12 0.1e-12 1e-4} 1e-6] [expr {abs($t / $taur - 1) < 1e-9}]
} -result {ok 1}

test fit-coupling-1c {the pole left out where there is one misfits: the residual is larger without it} -body {
    set rows [acc_rows_tau 2e-9 5e-9 1e-9 3e-12 0.1e-12 1e-4 100e-6 1e-8]
    expr {[lindex [fit::coupling_res $rows 100e-6 0.0] 3] > 100 * [lindex [fit::coupling_res $rows 100e-6 1e-8] 3]}
} -result 1

test fit-coupling-2 {a negative capacitance fails} -body {
    fit::coupling [acc_rows 2e-9 5e-9 1e-9 1e-12 -0.2e-12 1e-4 50e-6] 50e-6
} -returnCodes error -match glob -result {coupling fit: Cc *}

# ---------------------------------------------------------------- the comparator's input capacitance

proc cap_pts {ca cb vd0 vw} {
    set out {}
    foreach vd {-0.0075 -0.1 -0.05 -0.02 -0.0075 0.0075 0.02 0.05 0.1} {
        lappend out [list $vd [expr {$ca - $cb * 0.5 * (1 + tanh(($vd - $vd0) / $vw))}]]
    }
    return $out
}

test fit-cap-1 {Ca, Cb, vd0, vw back (0.32 pF, 0.15 pF, 40 mV, 60 mV)} -body {
    lassign [fit::cin_cap [cap_pts 0.32e-12 0.15e-12 0.04 0.06] 0.25e-12 -0.0075] e ca cb vd0 vw
    list [near [list $ca $cb] {0.32e-12 0.15e-12} 1e-6] [within [list $vd0 $vw] {0.04 0.06} 1e-9] [expr {$e < 1e-40}]
} -result {ok ok 1}

test fit-cap-2 {a capacitance rising with vd (Cb < 0) has no fit} -body {
    fit::cin_cap [cap_pts 0.32e-12 -0.15e-12 0.04 0.06] 0.25e-12 -0.0075
} -returnCodes error -result {the comparator input's capacitance: no fit}

# ---------------------------------------------------------------- noise

test fit-noise-1 {two real poles at fc: total A^2 fc pi/4, median 0.4416 fc} -body {
    set fc 1e7; set a 1e-8
    set sp {}
    foreach f [logspace 1e3 1e11 401] { lappend sp [list $f [expr {$a / (1 + ($f / $fc) ** 2)}]] }
    lassign [fit::noise_median $sp] tot f50
    list [near $tot [expr {$a * $a * $fc * $PI / 4}] 2e-3] [near $f50 [expr {0.4416 * $fc}] 2e-3]
} -result {ok ok}

test fit-noise-2 {a spectrum without power fails} -body {
    fit::noise_median {{1e3 0} {1e4 0} {1e5 0}}
} -returnCodes error -result {the noise spectrum holds no power}

# ---------------------------------------------------------------- the buffer

# cout: three pulses with different rise and fall times (ns); out's edges td after cout crosses vm
proc buffer_case {vm_r td_r vm_f td_f} {
    set shape {{10 1 20 1.5} {40 2 50 3} {70 4 85 0.8}}
    set tt {}; set tc {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 0.05}]
        set c 0.0
        foreach p $shape {
            lassign $p t0 tr t1 tf
            if {$t >= $t0 && $t < $t1} { set c [expr {min(1.2, 1.2 * ($t - $t0) / $tr)}] }
            if {$t >= $t1 && $t < $t1 + $tf} { set c [expr {1.2 - 1.2 * ($t - $t1) / $tf}] }
        }
        lappend tt [expr {$t * 1e-9}]; lappend tc $c
    }
    set oedges {}
    foreach e [fit::crossings $tt $tc $vm_r] { if {[lindex $e 1]} { lappend oedges [list [expr {[lindex $e 0] + $td_r}] 1] } }
    foreach e [fit::crossings $tt $tc $vm_f] { if {![lindex $e 1]} { lappend oedges [list [expr {[lindex $e 0] + $td_f}] 0] } }
    list $tt $tc [lsort -real -index 0 $oedges]
}

test fit-buffer-1 {the rising and the falling threshold and delay back, told apart} -body {
    lassign [buffer_case 0.61 0.3e-9 0.585 0.2e-9] tt tc oedges
    list [within [fit::buffer $tt $tc $oedges 0.0 1.2 1] {0.61 0.3e-9} 1e-12] \
        [within [fit::buffer $tt $tc $oedges 0.0 1.2 0] {0.585 0.2e-9} 1e-12]
} -result {ok ok}

test fit-buffer-2 {no edges of that direction fails} -body {
    lassign [buffer_case 0.61 0.3e-9 0.585 0.2e-9] tt tc oedges
    fit::buffer $tt $tc [lsearch -all -inline -index 1 -exact $oedges 1] 0.0 1.2 0
} -returnCodes error -result {buffer: no threshold fits the falling edges}

# ---------------------------------------------------------------- the comparator's dynamics

# F linear: cout = 6 (x + 0.1), 0 to 1.2 V over x = -0.1 to 0.1; x steps from -50 mV to +50 mV at 10 ns
# and back at 60 ns, sampled every 100 ps to 100 ns
proc cmp_case {vm_r vm_f td_r td_f} {
    set tx {-0.1 0.1}; set ty {0.0 1.2}
    set ni 512
    set dc [expr {1.2 / ($ni - 1)}]
    set inv_x {}
    for {set k 0} {$k < $ni} {incr k} { lappend inv_x [fit::interp $ty $tx [expr {$k * $dc}]] }
    set xs {}
    for {set i 0} {$i < 1000} {incr i} { lappend xs [expr {$i >= 100 && $i < 600 ? 0.05 : -0.05}] }
    dict create xs $xs h 100e-12 inv_x $inv_x inv_c0 0.0 inv_dc $dc tx $tx ty $ty \
        vm_r $vm_r vm_f $vm_f td_r $td_r td_f $td_f
}
# a fast comparator follows F(xa): the input's step is at 9.95 ns and 59.95 ns (Heun takes it as a ramp
# over the step), xa = x_hi - 0.1 exp(-t/tau) crosses F^-1(vm) = vm/6 - 0.1, and in this stiff limit the
# step's exponential factor leaves cout one step (h = 100 ps) behind F(xa)
proc fast_edges {tau vm_r vm_f td_r td_f} {
    list [expr {9.95e-9 + $tau * log(0.1 / (0.05 - ($vm_r / 6 - 0.1))) + 100e-12 + $td_r}] \
        [expr {59.95e-9 + $tau * log(0.1 / (($vm_f / 6 - 0.1) + 0.05)) + 100e-12 + $td_f}]
}

test fit-cmp-1 {a fast comparator: the edges where F(xa) crosses vm, plus td (tau 2 ns)} -body {
    set cmp [cmp_case 0.7 0.5 0.2e-9 0.35e-9]
    within [fit::cmp_edges $cmp {1e14 1e14 2e-9 0.05}] [fast_edges 2e-9 0.7 0.5 0.2e-9 0.35e-9] 10e-12
} -result ok

test fit-cmp-2 {other thresholds and delays (tau 1 ns): the rising edge's vm and td, the falling edge's} -body {
    set cmp [cmp_case 0.8 0.45 0.35e-9 0.1e-9]
    within [fit::cmp_edges $cmp {1e14 1e14 1e-9 0.05}] [fast_edges 1e-9 0.8 0.45 0.35e-9 0.1e-9] 10e-12
} -result ok

test fit-cmp-3 {a slew-limited comparator: rise at kr vw, fall at kf vw (0.2 and 0.5 V/ns)} -body {
    set cmp [cmp_case 0.7 0.5 0.2e-9 0.35e-9]
    # cout from F(-50 mV) = 0.3 V to 0.7 V at 0.2 V/ns (2 ns), from 0.9 V to 0.5 V at 0.5 V/ns (0.8 ns), after
    # the step at 9.95 or 59.95 ns, plus td and 50 ps (the input's lag through tau = 100 ps)
    set e1 [fit::cmp_edges $cmp {2e10 5e10 0.1e-9 0.01}]
    set e2 [fit::cmp_edges $cmp {5e10 2e10 0.1e-9 0.01}]
    list [within $e1 {12.2e-9 61.15e-9} 20e-12] [within $e2 {11.0e-9 62.35e-9} 20e-12]
} -result {ok ok}

test fit-cmp-4 {the cost: zero on the edges' own parameters, in ns^2, and 1e3 + the count's difference} -body {
    set cmp [cmp_case 0.7 0.5 0.2e-9 0.35e-9]
    set p {1e14 1e14 2e-9 0.05}
    set lp [lmap v $p {expr {log($v)}}]
    set e [fit::cmp_edges $cmp $p]
    set late [lmap t $e {expr {$t + 0.1e-9}}]
    list [within [fit::cmp_cost $cmp $e $lp] 0 1e-20] [within [fit::cmp_cost $cmp $late $lp] 0.02 1e-9] \
        [fit::cmp_cost $cmp [lrange $e 0 0] $lp] [fit::cmp_cost $cmp [concat $e 1e-7 2e-7 3e-7] $lp]
} -result {ok ok 1001.0 1003.0}

test fit-cmp-5 {Nelder-Mead on the cost gives tau back from the edges of a fast comparator} -body {
    set cmp [cmp_case 0.7 0.5 0.2e-9 0.35e-9]
    set edges [fit::cmp_edges $cmp {1e14 1e14 2e-9 0.05}]
    set lp [lmap v {3e14 3e14 3e-9 0.03} {expr {log($v)}}]
    lassign [fit::nm [list fit::cmp_cost $cmp $edges] $lp 0.4 100] lp v
    lassign [fit::nm [list fit::cmp_cost $cmp $edges] $lp 0.1 60] lp v
    list [near [expr {exp([lindex $lp 2])}] 2e-9 0.01] [expr {$v < 1e-4}]
} -result {ok 1}

test fit-cmp-6 {Nelder-Mead gives the slews back from the edges of a slew-limited comparator} -body {
    set cmp [cmp_case 0.7 0.5 0.2e-9 0.35e-9]
    set edges [fit::cmp_edges $cmp {2e10 5e10 0.1e-9 0.01}]
    set lp [lmap v {4e10 3e10 0.1e-9 0.01} {expr {log($v)}}]
    lassign [fit::nm [list fit::cmp_cost $cmp $edges] $lp 0.4 100] lp v
    lassign [fit::nm [list fit::cmp_cost $cmp $edges] $lp 0.1 60] lp v
    lassign [lmap x $lp {expr {exp($x)}}] kr kf tau vw
    list [near [list [expr {$kr * $vw}] [expr {$kf * $vw}]] {2e8 5e8} 0.05] [expr {$v < 1e-4}]
} -result {ok 1}

test fit-cmp-7 {a missing entry of the comparator's table fails} -body {
    fit::cmp_edges [dict remove [cmp_case 0.7 0.5 0.2e-9 0.35e-9] vm_f] {1e14 1e14 2e-9 0.05}
} -returnCodes error -result {the comparator's table lacks vm_f}

cleanupTests
file delete -force $tmp
