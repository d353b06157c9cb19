# fit.tcl - numerics and fits of the channel model's parameters

namespace eval fit {
    variable PI 3.141592653589793
}

# ---------------------------------------------------------------- tables

# a wrdata file (header line, then numbers) -> rows of at least ncol numbers; at least three rows
proc fit::read_rows {path ncol} {
    if {![file exists $path]} { error "no $path" }
    set f [open $path]
    set lines [split [string trim [read $f]] \n]
    close $f
    set rows {}
    foreach line [lrange $lines 1 end] {
        set r [regexp -all -inline {\S+} $line]
        if {[llength $r] < $ncol} { error "$path: short line '$line'" }
        foreach x $r {
            if {![string is double -strict $x] || $x != $x || abs($x) > 1e300} { error "$path: '$x' is not a number" }
        }
        lappend rows $r
    }
    if {[llength $rows] < 3} { error "$path: [llength $rows] rows" }
    return $rows
}

# ---------------------------------------------------------------- complex numbers {re im}

proc fit::c+ {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc fit::c- {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc fit::c* {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc fit::c/ {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} { error "complex division by zero: {$a} / {$b}" }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc fit::cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
# a^n, n >= 0 whole
proc fit::cpow {a n} {
    set r {1.0 0.0}
    for {set i 0} {$i < $n} {incr i} { set r [c* $r $a] }
    return $r
}
# sum of c_k s^k
proc fit::cpoly {coef s} {
    set r {0.0 0.0}
    for {set k [expr {[llength $coef] - 1}]} {$k >= 0} {incr k -1} {
        set r [c+ [c* $r $s] [list [lindex $coef $k] 0.0]]
    }
    return $r
}

# ---------------------------------------------------------------- general

# roots {re im} -> a complex pair once (im > 0), real roots (|im| <= 1e-6 |root|) with im = 0
proc fit::pairs {list} {
    set out {}
    foreach r $list {
        lassign $r re im
        if {abs($im) <= 1e-6 * hypot($re, $im)} { lappend out [list $re 0.0] } elseif {$im > 0} { lappend out [list $re $im] }
    }
    return $out
}

# least squares A x = b (rows of A, b) by Householder QR, columns scaled to unit norm first; an empty
# column or a rank-deficient A fails
proc fit::lsq {A b} {
    set m [llength $A]
    set n [llength [lindex $A 0]]
    if {$n == 0} { error "least squares with no unknowns" }
    if {$m < $n} { error "least squares with $m equations for $n unknowns" }
    if {[llength $b] != $m} { error "least squares with $m equations and [llength $b] right-hand sides" }
    set scale {}
    for {set j 0} {$j < $n} {incr j} {
        set s 0.0
        foreach r $A { set s [expr {$s + [lindex $r $j] ** 2}] }
        if {$s == 0} { error "least squares: an empty column" }
        lappend scale [expr {sqrt($s)}]
    }
    set R {}
    foreach r $A {
        if {[llength $r] != $n} { error "least squares: a row of [llength $r] for $n unknowns" }
        set row {}
        for {set j 0} {$j < $n} {incr j} { lappend row [expr {[lindex $r $j] / [lindex $scale $j]}] }
        lappend R $row
    }
    set y $b
    for {set j 0} {$j < $n} {incr j} {
        set norm 0.0
        for {set i $j} {$i < $m} {incr i} { set norm [expr {$norm + [lindex $R $i $j] ** 2}] }
        set norm [expr {sqrt($norm)}]
        # columns have unit norm: a column within 1e-12 of the span of those before it is rank deficient
        if {$norm < 1e-12} { error "least squares: rank deficient" }
        set a [lindex $R $j $j]
        set alpha [expr {$a > 0 ? -$norm : $norm}]
        set v {}
        for {set i 0} {$i < $m} {incr i} {
            lappend v [expr {$i < $j ? 0.0 : ($i == $j ? $a - $alpha : [lindex $R $i $j])}]
        }
        set vv 0.0
        foreach x $v { set vv [expr {$vv + $x * $x}] }
        if {$vv == 0} continue
        for {set c $j} {$c < $n} {incr c} {
            set d 0.0
            for {set i $j} {$i < $m} {incr i} { set d [expr {$d + [lindex $v $i] * [lindex $R $i $c]}] }
            set d [expr {2.0 * $d / $vv}]
            for {set i $j} {$i < $m} {incr i} { lset R $i $c [expr {[lindex $R $i $c] - $d * [lindex $v $i]}] }
        }
        set d 0.0
        for {set i $j} {$i < $m} {incr i} { set d [expr {$d + [lindex $v $i] * [lindex $y $i]}] }
        set d [expr {2.0 * $d / $vv}]
        for {set i $j} {$i < $m} {incr i} { lset y $i [expr {[lindex $y $i] - $d * [lindex $v $i]}] }
    }
    set x [lrepeat $n 0.0]
    for {set j [expr {$n - 1}]} {$j >= 0} {incr j -1} {
        set s [lindex $y $j]
        for {set c [expr {$j + 1}]} {$c < $n} {incr c} { set s [expr {$s - [lindex $R $j $c] * [lindex $x $c]}] }
        lset x $j [expr {$s / [lindex $R $j $j]}]
    }
    set out {}
    for {set j 0} {$j < $n} {incr j} { lappend out [expr {[lindex $x $j] / [lindex $scale $j]}] }
    return $out
}

# roots of sum c_k s^k (real c, c_n != 0, n >= 1) by Durand-Kerner: n roots {re im}, each checked
proc fit::roots {coef} {
    variable PI
    set n [expr {[llength $coef] - 1}]
    if {$n < 1} { error "roots of {$coef}: no polynomial of degree 1 or more" }
    set an [lindex $coef end]
    if {$an == 0} { error "roots of {$coef}: the leading coefficient is zero" }
    set mono {}
    foreach c $coef { lappend mono [expr {double($c) / $an}] }
    set bound 1.0
    foreach c [lrange $mono 0 end-1] { set bound [expr {max($bound, 1.0 + abs($c))}] }
    set z {}
    for {set k 0} {$k < $n} {incr k} {
        set ang [expr {2.0 * $PI * $k / $n + 0.4}]
        lappend z [list [expr {0.5 * $bound * cos($ang)}] [expr {0.5 * $bound * sin($ang)}]]
    }
    for {set it 0} {$it < 2000} {incr it} {
        set moved 0.0
        for {set k 0} {$k < $n} {incr k} {
            set zk [lindex $z $k]
            set num [cpoly $mono $zk]
            set den {1.0 0.0}
            for {set j 0} {$j < $n} {incr j} {
                if {$j != $k} { set den [c* $den [c- $zk [lindex $z $j]]] }
            }
            if {[cabs $den] == 0} { set den {1e-30 0.0} }
            set d [c/ $num $den]
            lset z $k [c- $zk $d]
            set moved [expr {max($moved, [cabs $d] / max(1e-30, [cabs $zk]))}]
        }
        if {$moved < 1e-14} break
    }
    foreach r $z {
        if {[cabs [cpoly $mono $r]] > 1e-6 * max(1.0, [cabs [cpow $r $n]])} { error "no root found for {$coef}" }
    }
    return $z
}

# Nelder-Mead: minimum of the command prefix fun (called with a parameter list) from x0, first simplex
# x0 + step along each axis; reflection 1, expansion 2, contraction 1/2, shrink 1/2; at most iters steps,
# or until the simplex's values agree to 1e-10 relative. -> {x f(x)}
proc fit::nm {fun x0 step iters} {
    set n [llength $x0]
    if {$n == 0} { error "Nelder-Mead with no parameters" }
    set pts [list $x0]
    for {set i 0} {$i < $n} {incr i} {
        set x $x0
        lset x $i [expr {[lindex $x $i] + $step}]
        lappend pts $x
    }
    set vals {}
    foreach p $pts { lappend vals [{*}$fun $p] }
    for {set it 0} {$it < $iters} {incr it} {
        set order [lsort -real -indices $vals]
        set p2 {}; set v2 {}
        foreach i $order { lappend p2 [lindex $pts $i]; lappend v2 [lindex $vals $i] }
        set pts $p2; set vals $v2
        if {abs([lindex $vals end] - [lindex $vals 0]) <= 1e-10 * (abs([lindex $vals 0]) + 1e-20)} break
        set c [lrepeat $n 0.0]
        foreach p [lrange $pts 0 end-1] {
            for {set i 0} {$i < $n} {incr i} { lset c $i [expr {[lindex $c $i] + [lindex $p $i] / $n}] }
        }
        set worst [lindex $pts end]
        set xr {}; set xe {}; set xc {}
        for {set i 0} {$i < $n} {incr i} {
            set ci [lindex $c $i]
            set wi [lindex $worst $i]
            lappend xr [expr {2 * $ci - $wi}]
            lappend xe [expr {3 * $ci - 2 * $wi}]
            lappend xc [expr {0.5 * ($ci + $wi)}]
        }
        set fr [{*}$fun $xr]
        if {$fr < [lindex $vals 0]} {
            set fe [{*}$fun $xe]
            if {$fe < $fr} { lset pts end $xe; lset vals end $fe } else { lset pts end $xr; lset vals end $fr }
        } elseif {$fr < [lindex $vals end-1]} {
            lset pts end $xr; lset vals end $fr
        } else {
            set fc [{*}$fun $xc]
            if {$fc < [lindex $vals end]} {
                lset pts end $xc; lset vals end $fc
            } else {
                set best [lindex $pts 0]
                for {set k 1} {$k <= $n} {incr k} {
                    set p {}
                    foreach a $best b [lindex $pts $k] { lappend p [expr {0.5 * ($a + $b)}] }
                    lset pts $k $p
                    lset vals $k [{*}$fun $p]
                }
            }
        }
    }
    set i [lindex [lsort -real -indices $vals] 0]
    return [list [lindex $pts $i] [lindex $vals $i]]
}

# crossings of level th in t, y, linearly interpolated: {time rising}, rising 1 when y goes from below th
# to th or above, 0 when it goes from th or above to below
proc fit::crossings {t y th} {
    if {[llength $t] != [llength $y]} { error "crossings: [llength $t] times for [llength $y] values" }
    set out {}
    set n [llength $y]
    for {set i 0} {$i < $n - 1} {incr i} {
        set a [lindex $y $i]
        set b [lindex $y [expr {$i + 1}]]
        if {($a < $th) != ($b < $th)} {
            set ta [lindex $t $i]
            set tb [lindex $t [expr {$i + 1}]]
            lappend out [list [expr {$ta + ($th - $a) / ($b - $a) * ($tb - $ta)}] [expr {$b >= $th}]]
        }
    }
    return $out
}

# linear interpolation of y(x), x rising; outside the table it holds the end value (no extrapolation)
proc fit::interp {xs ys x} {
    set n [llength $xs]
    if {$n == 0 || [llength $ys] != $n} { error "interpolation in a table of [llength $xs] x and [llength $ys] y" }
    if {$x <= [lindex $xs 0]} { return [lindex $ys 0] }
    if {$x >= [lindex $xs end]} { return [lindex $ys end] }
    set lo 0; set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $xs $mid] <= $x} { set lo $mid } else { set hi $mid }
    }
    set x0 [lindex $xs $lo]; set x1 [lindex $xs $hi]
    return [expr {[lindex $ys $lo] + ($x - $x0) / ($x1 - $x0) * ([lindex $ys $hi] - [lindex $ys $lo])}]
}

# ---------------------------------------------------------------- the preamplifier

# Zt(s) = N(s) / D(s), D(0) = 1, nz zeros and np poles, from ac = {f hr hi} rows (s in Grad/s), by
# Sanathanan-Koerner iterations: each a least squares of w (N(s) - H D(s)) = 0, w = 1 / (|H| |D_prev(s)|).
# -> {N's coefficients, D's coefficients (D_0 = 1), rms log error (log|N/DH| and its phase)}
proc fit::rational {ac nz np {iters 30}} {
    variable PI
    if {[llength $ac] < $nz + $np + 1} { error "rational fit of $nz zeros and $np poles to [llength $ac] points" }
    set dprev {}
    foreach p $ac { lappend dprev 1.0 }
    for {set it 0} {$it < $iters} {incr it} {
        set A {}; set b {}
        foreach p $ac dp $dprev {
            lassign $p f hr hi
            set s [list 0.0 [expr {2 * $PI * $f / 1e9}]]
            set H [list $hr $hi]
            set w [expr {1.0 / ([cabs $H] * $dp)}]
            set rr {}; set ri {}
            for {set k 0} {$k <= $nz} {incr k} {
                set sk [cpow $s $k]
                lappend rr [expr {-$w * [lindex $sk 0]}]
                lappend ri [expr {-$w * [lindex $sk 1]}]
            }
            for {set k 1} {$k <= $np} {incr k} {
                set hk [c* $H [cpow $s $k]]
                lappend rr [expr {$w * [lindex $hk 0]}]
                lappend ri [expr {$w * [lindex $hk 1]}]
            }
            lappend A $rr $ri
            lappend b [expr {-$w * $hr}] [expr {-$w * $hi}]
        }
        set x [lsq $A $b]
        set num [lrange $x 0 $nz]
        set den [concat 1.0 [lrange $x [expr {$nz + 1}] end]]
        set dprev {}
        foreach p $ac {
            set s [list 0.0 [expr {2 * $PI * [lindex $p 0] / 1e9}]]
            lappend dprev [cabs [cpoly $den $s]]
        }
    }
    set err 0.0
    foreach p $ac {
        lassign $p f hr hi
        set s [list 0.0 [expr {2 * $PI * $f / 1e9}]]
        set e [c/ [c/ [cpoly $num $s] [cpoly $den $s]] [list $hr $hi]]
        set err [expr {$err + log([cabs $e]) ** 2 + atan2([lindex $e 1], [lindex $e 0]) ** 2}]
    }
    return [list $num $den [expr {sqrt($err / [llength $ac])}]]
}

# the clip: pout's drop against the linear drop x = Zt(0) I, drop = x / (1 + (x/Vc)^m)^(1/m); dc rows
# {I pout}, the first at rest (I = 0, pout = p0). Squared error in V^2
proc fit::clip_err {dc zt vc mm} {
    set p0 [lindex $dc 0 1]
    set e 0.0
    foreach r $dc {
        set x [expr {$zt * [lindex $r 0]}]
        set e [expr {$e + ($x / pow(1.0 + pow($x / $vc, $mm), 1.0 / $mm) - ($p0 - [lindex $r 1])) ** 2}]
    }
    return $e
}

# Vc and m by least squares: a grid (Vc 0.1 to 1.2 V by 20 mV, m 1 to 6 by 0.25), then a finer one
# (1 mV, 0.01) around its best. -> {squared error, Vc, m}
proc fit::clip {dc zt} {
    set best {}
    for {set vc 0.1} {$vc <= 1.2} {set vc [expr {$vc + 0.02}]} {
        for {set mm 1.0} {$mm <= 6.0} {set mm [expr {$mm + 0.25}]} {
            set e [clip_err $dc $zt $vc $mm]
            if {$best eq "" || $e < [lindex $best 0]} { set best [list $e $vc $mm] }
        }
    }
    lassign $best e v1 m1
    for {set vc [expr {$v1 - 0.02}]} {$vc <= $v1 + 0.02} {set vc [expr {$vc + 0.001}]} {
        for {set mm [expr {$m1 - 0.25}]} {$mm <= $m1 + 0.25} {set mm [expr {$mm + 0.01}]} {
            if {$vc <= 0 || $mm <= 0.5} continue
            set e [clip_err $dc $zt $vc $mm]
            if {$e < [lindex $best 0]} { set best [list $e $vc $mm] }
        }
    }
    if {!([lindex $best 0] < 1e300)} { error "the output clip: no fit" }
    return $best
}

# ---------------------------------------------------------------- coupling and shaping

proc fit::softplus {y} { expr {$y > 30 ? $y : ($y < -30 ? exp($y) : log(1.0 + exp($y)))} }

# Mb: I(v) = Is ln^2(1 + exp((v - v0)/(2 vs))), v from rest, Is set by I(0) = isrc; pts {v I}.
# Sum of squared log errors
proc fit::mb_err {pts isrc s v0} {
    # in logs, so that a steep curve far from v0 does not underflow
    set lis [expr {log($isrc) - 2 * [log_softplus [expr {-$v0 / (2 * $s)}]]}]
    set e 0.0
    foreach p $pts {
        set ll [log_softplus [expr {([lindex $p 0] - $v0) / (2 * $s)}]]
        set e [expr {$e + ($lis + 2 * $ll - log([lindex $p 1])) ** 2}]
    }
    return $e
}

# ln(softplus(y)), y itself far below zero
proc fit::log_softplus {y} { expr {$y < -30 ? $y : log([softplus $y])} }

# vs and v0 by a grid (vs 1 to 80 mV by 1 mV, v0 -200 to 200 mV by 10 mV or vs, the smaller), then a finer one (0.1 mV,
# 0.5 mV) around its best, then one at 0.02 mV and vs/20 (at most 0.5 mV). -> {sum of squared log errors, vs, v0}
proc fit::mb {pts isrc} {
    if {[llength $pts] == 0} { error "Mb: no points" }
    set best {}
    for {set i 1} {$i <= 80} {incr i} {
        set s [expr {0.001 * $i}]
        set dv [expr {min(0.01, $s)}]
        for {set v0 -0.2} {$v0 <= 0.2} {set v0 [expr {$v0 + $dv}]} {
            set e [mb_err $pts $isrc $s $v0]
            if {$best eq "" || $e < [lindex $best 0]} { set best [list $e $s $v0] }
        }
    }
    lassign $best e s1 v1
    for {set s [expr {$s1 - 0.002}]} {$s <= $s1 + 0.002} {set s [expr {$s + 0.0001}]} {
        for {set v0 [expr {$v1 - 0.01}]} {$v0 <= $v1 + 0.01} {set v0 [expr {$v0 + 0.0005}]} {
            if {$s <= 0} continue
            set e [mb_err $pts $isrc $s $v0]
            if {$e < [lindex $best 0]} { set best [list $e $s $v0] }
        }
    }
    # a steep curve (vs of a millivolt or less): v0 again at a twentieth of vs
    lassign $best e s2 v2
    set dv [expr {min(0.0005, $s2 / 20.0)}]
    for {set s [expr {$s2 - 0.0002}]} {$s <= $s2 + 0.0002} {set s [expr {$s + 0.00002}]} {
        for {set v0 [expr {$v2 - 0.001}]} {$v0 <= $v2 + 0.001} {set v0 [expr {$v0 + $dv}]} {
            if {$s <= 0} continue
            set e [mb_err $pts $isrc $s $v0]
            if {$e < [lindex $best 0]} { set best [list $e $s $v0] }
        }
    }
    if {!([lindex $best 0] < 1e300)} { error "Mb: no fit" }
    return $best
}

# cin/pb = T(s) = 1 / (1 + s t1 + s t2 / (1 + s t3)) (Rsh into C1 and into R2 in series with C2):
# y = 1/T - 1 = s (t1 + t2) + s^2 t1 t3 - s t3 y, linear in a = t1 + t2, b = t1 t3, c = t3; up to 300 MHz.
# rows {f cin_re cin_im pb_re pb_im}; whole: t1, t2, t3 must all be positive (else t1 + t2 alone).
# -> {t1 t2 t3} in s
proc fit::shaping {rows {whole 1}} {
    variable PI
    set A {}; set b {}
    foreach r $rows {
        lassign $r f cr ci br bi
        if {$f > 3e8} continue
        set T [c/ [list $cr $ci] [list $br $bi]]
        set y [c- [c/ {1.0 0.0} $T] {1.0 0.0}]
        set s [list 0.0 [expr {2 * $PI * $f * 1e-9}]]
        set w [expr {1.0 / ([cabs $y] + 1e-3)}]
        set c1 $s
        set c2 [c* $s $s]
        set c3 [c* {-1.0 0.0} [c* $s $y]]
        lappend A [list [expr {$w * [lindex $c1 0]}] [expr {$w * [lindex $c2 0]}] [expr {$w * [lindex $c3 0]}]]
        lappend A [list [expr {$w * [lindex $c1 1]}] [expr {$w * [lindex $c2 1]}] [expr {$w * [lindex $c3 1]}]]
        lappend b [expr {$w * [lindex $y 0]}] [expr {$w * [lindex $y 1]}]
    }
    lassign [lsq $A $b] a bb c
    set t3 [expr {$c * 1e-9}]
    set t1 [expr {$bb / $c * 1e-9}]
    set t2 [expr {$a * 1e-9 - $t1}]
    if {$whole && !($t1 > 0 && $t2 > 0 && $t3 > 0)} { error "shaping fit with t1 $t1 t2 $t2 t3 $t3" }
    if {!($t1 + $t2 > 0)} { error "shaping fit with t1 + t2 = [expr {$t1 + $t2}]" }
    return [list $t1 $t2 $t3]
}

# pb's node: s Cc (pb - pout) + s Cpb pb + gmb pb + (pb - cin)/Rsh = 0 -> with B = pb/pout, T = cin/pb:
# s Cc (1 - 1/B) + s Cpb + G (1 - T) = -gmb, linear in Cc, Cpb, G; up to 1 GHz. rows as for shaping.
# -> {Cc Cpb G}, each positive
proc fit::coupling {rows gmb {taur 0.0}} {
    lassign [coupling_res $rows $gmb $taur] cc cpb gsh
    if {!($cc > 0 && $cpb > 0 && $gsh > 0)} { error "coupling fit: Cc $cc, Cpb $cpb, 1/Rsh $gsh" }
    return [list $cc $cpb $gsh]
}

# the same with pb's conductance gmb / (1 + s taur) (a restorer whose gain stage has a pole) -> {Cc Cpb 1/Rsh
# sum of squared residuals}
proc fit::coupling_res {rows gmb taur} {
    variable PI
    set A {}; set b {}
    foreach r $rows {
        lassign $r f cr ci br bi
        if {$f > 1e9} continue
        set B [list $br $bi]
        set T [c/ [list $cr $ci] $B]
        set s [list 0.0 [expr {2 * $PI * $f}]]
        set k1 [c* $s [c- {1.0 0.0} [c/ {1.0 0.0} $B]]]
        set k3 [c- {1.0 0.0} $T]
        set y [c/ [list [expr {-$gmb}] 0.0] [list 1.0 [expr {2 * $PI * $f * $taur}]]]
        lappend A [list [lindex $k1 0] [lindex $s 0] [lindex $k3 0]] [list [lindex $k1 1] [lindex $s 1] [lindex $k3 1]]
        lappend b [lindex $y 0] [lindex $y 1]
    }
    set x [lsq $A $b]
    set e 0.0
    foreach row $A bb $b {
        set p 0.0
        foreach a $row xx $x { set p [expr {$p + $a * $xx}] }
        set e [expr {$e + ($p - $bb) ** 2}]
    }
    return [list {*}$x $e]
}

# pb's conductance with a pole: taur by a grid (0, then 0.5 ns to 200 ns, 20 points a decade) for the least
# residual of fit::coupling_res with Cc, Cpb and 1/Rsh all positive -> {Cc Cpb 1/Rsh taur}
proc fit::coupling_tau {rows gmb} {
    set best {}
    set taus [list 0.0]
    for {set k 0} {$k <= 52} {incr k} { lappend taus [expr {0.5e-9 * 10 ** ($k / 20.0)}] }
    foreach tau $taus {
        lassign [coupling_res $rows $gmb $tau] cc cpb gsh e
        if {!($cc > 0 && $cpb > 0 && $gsh > 0)} continue
        if {$best eq "" || $e < [lindex $best 4]} { set best [list $cc $cpb $gsh $tau $e] }
    }
    if {$best eq ""} { error "coupling fit: no pole of pb's conductance gives Cc, Cpb and 1/Rsh all positive" }
    return [lrange $best 0 3]
}

# the comparator input's low-frequency capacitance against vd = vth - cin, cpts {vd C}:
# C = Ca - Cb w(vd), w = (1 + tanh((vd - vd0)/vw))/2; Ca, Cb by least squares on a grid of vd0 (-150 to
# 150 mV by 2.5 mV) and vw (5 to 300 mV by 2.5 mV), where Cb >= 0 and C1 + Cb (w(vdr) - 1) stays above
# C1 / 5. -> {squared error, Ca, Cb, vd0, vw}
proc fit::cin_cap {cpts c1 vdr} {
    set best {}
    for {set vd0 -0.15} {$vd0 <= 0.15} {set vd0 [expr {$vd0 + 0.0025}]} {
        for {set vw 0.005} {$vw <= 0.3} {set vw [expr {$vw + 0.0025}]} {
            set sw 0.0; set sww 0.0; set sc 0.0; set scw 0.0; set n 0
            foreach p $cpts {
                set w [expr {0.5 * (1 + tanh(([lindex $p 0] - $vd0) / $vw))}]
                set sw [expr {$sw + $w}]; set sww [expr {$sww + $w * $w}]
                set sc [expr {$sc + [lindex $p 1]}]; set scw [expr {$scw + $w * [lindex $p 1]}]
                incr n
            }
            set det [expr {$n * $sww - $sw * $sw}]
            if {abs($det) < 1e-9} continue
            set ca [expr {($sc * $sww - $sw * $scw) / $det}]
            set cb [expr {-($n * $scw - $sw * $sc) / $det}]
            # the pair cannot take more than it has: C1 + Cb (w(vdr) - 1) stays above C1 / 5
            set wr [expr {0.5 * (1 + tanh(($vdr - $vd0) / $vw))}]
            if {$cb < 0 || $c1 + $cb * ($wr - 1) < 0.2 * $c1} continue
            set e 0.0
            foreach p $cpts {
                set w [expr {0.5 * (1 + tanh(([lindex $p 0] - $vd0) / $vw))}]
                set e [expr {$e + ($ca - $cb * $w - [lindex $p 1]) ** 2}]
            }
            if {$best eq "" || $e < [lindex $best 0]} { set best [list $e $ca $cb $vd0 $vw] }
        }
    }
    if {$best eq ""} { error "the comparator input's capacitance: no fit" }
    return $best
}

# ---------------------------------------------------------------- noise

# a noise spectrum, rows {f V/sqrt(Hz)}: the total power (trapezoids of the density) and the median
# frequency (half the power below it). -> {V^2 Hz}
proc fit::noise_median {sp} {
    set cum {0.0}
    set tot 0.0
    for {set i 1} {$i < [llength $sp]} {incr i} {
        lassign [lindex $sp [expr {$i - 1}]] fa sa
        lassign [lindex $sp $i] fb sb
        set tot [expr {$tot + 0.5 * ($sa * $sa + $sb * $sb) * ($fb - $fa)}]
        lappend cum $tot
    }
    if {!($tot > 0)} { error "the noise spectrum holds no power" }
    set f50 ""
    for {set i 1} {$i < [llength $sp]} {incr i} {
        set a [lindex $cum [expr {$i - 1}]]
        set b [lindex $cum $i]
        if {$f50 eq "" && $b >= 0.5 * $tot} {
            set fa [lindex $sp [expr {$i - 1}] 0]
            set fb [lindex $sp $i 0]
            set f50 [expr {$fa + (0.5 * $tot - $a) / ($b - $a) * ($fb - $fa)}]
        }
    }
    return [list $tot $f50]
}

# ---------------------------------------------------------------- the comparator and buffer

# the buffer: out crosses dvdd/2 td after cout (tt, tc) crosses vm, for the output edges oedges
# ({time rising}, from crossings) of one direction dirn (1 rising); vm on a 2.5 mV grid from lo + 10 mV to
# hi - 10 mV, the one whose delays vary least with a positive mean. -> {vm td}
proc fit::buffer {tt tc oedges lo hi dirn} {
    set best {}
    for {set vm [expr {$lo + 0.01}]} {$vm < $hi - 0.01} {set vm [expr {$vm + 0.0025}]} {
        set cc [crossings $tt $tc $vm]
        set ds {}
        foreach oe $oedges {
            if {[lindex $oe 1] != $dirn} continue
            set prev ""
            foreach c $cc { if {[lindex $c 1] == $dirn && [lindex $c 0] <= [lindex $oe 0]} { set prev [lindex $c 0] } }
            if {$prev eq ""} { set ds {}; break }
            lappend ds [expr {[lindex $oe 0] - $prev}]
        }
        if {[llength $ds] == 0} continue
        set mean 0.0
        foreach d $ds { set mean [expr {$mean + $d / [llength $ds]}] }
        set var 0.0
        foreach d $ds { set var [expr {$var + ($d - $mean) ** 2}] }
        if {$mean > 0 && ($best eq "" || $var < [lindex $best 0])} { set best [list $var $vm $mean] }
    }
    if {$best eq ""} { error "buffer: no threshold fits the [expr {$dirn ? {rising} : {falling}}] edges" }
    return [lrange $best 1 2]
}

# the comparator's dynamics, the model's equations (model/sabit_channel.sv) stepped by Heun as the model does:
#   tau dxa/dt = x - xa, dcout/dt = k vw tanh((xa - F^-1(cout))/vw), k = kr if the argument is positive else kf
# p = {kr kf tau vw}; cmp a dict: xs (x = vth - cin - vos every h seconds from t = 0), h, inv_x (F^-1 on
# a uniform grid of cout from inv_c0 by inv_dc), tx, ty (F's table: cout is clamped to ty's ends and starts
# at F(x(0))), vm_r, vm_f, td_r, td_f (the buffer). -> the output's edge times (s), rising first.
# Where k |dF^-1/dcout| h >> 1 the step's exponential factor leaves cout one step behind F(xa)
proc fit::cmp_edges {cmp p} {
    foreach key {xs h inv_x inv_c0 inv_dc tx ty vm_r vm_f td_r td_f} {
        if {![dict exists $cmp $key]} { error "the comparator's table lacks $key" }
    }
    dict with cmp {}
    lassign $p kr kf tau vw
    set lo [lindex $ty 0]; set hi [lindex $ty end]
    set x0 [lindex $xs 0]
    set xa $x0
    set c [interp $tx $ty $x0]
    set out [expr {$c >= $vm_r}]
    set edges {}
    set t 0.0
    set n [llength $xs]
    set top [expr {[llength $inv_x] - 1}]
    for {set i 0} {$i < $n - 1} {incr i} {
        set xin [lindex $xs $i]
        # stage 1
        set g [expr {($c - $inv_c0) / $inv_dc}]
        set j 0.0
        if {$g <= 0} { set fi [lindex $inv_x 0] } elseif {$g >= $top} { set fi [lindex $inv_x end] } else {
            set k [expr {int($g)}]
            set a0 [lindex $inv_x $k]; set a1 [lindex $inv_x [expr {$k + 1}]]
            set fi [expr {$a0 + ($g - $k) * ($a1 - $a0)}]
            set j [expr {($a1 - $a0) / $inv_dc}]
        }
        set arg [expr {$xa - $fi}]
        set kk [expr {$arg > 0 ? $kr : $kf}]
        set y [expr {tanh($arg / $vw)}]
        set dc1 [expr {$kk * $vw * $y}]
        set j [expr {$kk * (1.0 - $y * $y) * $j}]
        set hc [expr {$h * $j > 1.0 ? (1.0 - exp(-$h * $j)) / $j : $h}]
        set dxa1 [expr {($xin - $xa) / $tau}]
        set xa1 [expr {$xa + $h * $dxa1}]
        set c1 [expr {$c + $hc * $dc1}]
        # stage 2
        set xin [lindex $xs [expr {$i + 1}]]
        set g [expr {($c1 - $inv_c0) / $inv_dc}]
        if {$g <= 0} { set fi [lindex $inv_x 0] } elseif {$g >= $top} { set fi [lindex $inv_x end] } else {
            set k [expr {int($g)}]
            set a0 [lindex $inv_x $k]
            set fi [expr {$a0 + ($g - $k) * ([lindex $inv_x [expr {$k + 1}]] - $a0)}]
        }
        set arg [expr {$xa1 - $fi}]
        set dc2 [expr {($arg > 0 ? $kr : $kf) * $vw * tanh($arg / $vw)}]
        set xn [expr {$xa + 0.5 * $h * ($dxa1 + ($xin - $xa1) / $tau)}]
        set cn [expr {$c + 0.5 * $hc * ($dc1 + $dc2)}]
        if {$cn > $hi} { set cn $hi }
        if {$cn < $lo} { set cn $lo }
        if {!$out && $cn >= $vm_r} {
            lappend edges [expr {$t + $h * ($vm_r - $c) / ($cn - $c) + $td_r}]
            set out 1
        } elseif {$out && $cn <= $vm_f} {
            lappend edges [expr {$t + $h * ($c - $vm_f) / ($c - $cn) + $td_f}]
            set out 0
        }
        set xa $xn; set c $cn
        set t [expr {$t + $h}]
    }
    return $edges
}

# the fit's cost at lp = log {kr kf tau vw}: the sum of squared edge errors in ns^2 against edges, or
# 1e3 + the difference in count when the counts differ
proc fit::cmp_cost {cmp edges lp} {
    set p {}
    foreach v $lp { lappend p [expr {exp($v)}] }
    set e [cmp_edges $cmp $p]
    if {[llength $e] != [llength $edges]} { return [expr {1e3 + abs([llength $e] - [llength $edges])}] }
    set s 0.0
    foreach a $e b $edges { set s [expr {$s + (($a - $b) / 1e-9) ** 2}] }
    return $s
}
