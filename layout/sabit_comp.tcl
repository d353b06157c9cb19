# SABIT comparator layout

# Writes build/layout/sabit_comp.gds. Units um. Rows from the bottom: A1, the NMOS loads and mirrors
# (one interdigitated array); A2, the cascodes M5c and M6c, the bias devices and the clamp Mcl; B,
# the input pair in two common-centroid rows in its own n-well (on cs1); C1, the PMOS mirror M10/M11
# (interdigitated) and its cascodes; C2, the tail MT and the PMOS bias devices. The rppd bias
# resistors stand right of the pair, each drawn as straight segments in series. Metal3 straps run
# across each array, metal4 lanes along the core, metal5 tracks across the pair's rows.

# device table: finger width w, length l (as the schematic's w/ng and l)
array set dev {
    LOAD  {w 4 l 1}
    CASC  {w 4 l 0.5 nf 4}
    M812  {w 5 l 0.5}
    MB    {w 5 l 0.5}
    MCL   {w 4 l 0.5}
    PAIR  {w 5 l 0.5}
    M1011 {w 5 l 0.5}
    PCAS  {w 5 l 0.5 nf 8}
    MT    {w 5 l 0.5 nf 10}
    M13   {w 5 l 0.5}
    M9    {w 2 l 1}
    RN2   {w 0.5 l 10 seg 1}
    RN    {w 0.5 l 17.5 seg 4}
    RPC   {w 0.5 l 18.34 seg 3}
}
# resistors: Rn2 10 um; Rn 70 um as 4 x 17.5; Rpc 55 um as 3 x 18.34 (55.02 um)
# drain strips, each shared by the two fingers beside it, from the left; a dummy at each end.
# Loads: M3 (d1) and M4 (d2) ABBA in the middle, M5 (f1) and M6 (f2) around them; gates d1 for M3
# and M5, d2 for M4 and M6.
set load_drains {f1 f2 f1 f2 d1 d2 d2 d1 f2 f1 f2 f1}
set load_gate {f1 d1 f2 d2 d1 d1 d2 d2}
# input pair: A = M1 (drain d1, gate inn), B = M2 (drain d2, gate inp); rows ABBA... and BAAB...
set pair_rows {
    {d1 d2 d2 d1 d1 d2 d2 d1 d1 d2 d2 d1}
    {d2 d1 d1 d2 d2 d1 d1 d2 d2 d1 d1 d2}
}
set pair_gate {d1 inn d2 inp}
# PMOS mirror M10 (s10) and M11 (s11), both gates on e1, ABBA
set m1011_drains {s10 s11 s11 s10 s10 s11 s11 s10}

source [file join [file dirname [info script]] draw.tcl]
set out [start_cell sabit_comp]

proc rx {nf name} {return [expr {$nf * ([d $name l] + 0.38) / 2.0 + 0.66}]}
proc ry {name} {return [expr {[d $name w] / 2.0 + 0.74}]}
set XL 1.0
set G 0.4

# strips and per-finger gates of an array with shared drains, sources on src, a dummy at each end
proc array_nets {drains src gatemap} {
    set strips [list $src $src]
    set gates [list $src]
    foreach dn $drains {
        set g [dict get $gatemap $dn]
        lappend strips $dn $src
        lappend gates $g $g
    }
    lappend strips $src
    lappend gates $src
    return [list $strips $gates]
}
proc alt {nf a b} {
    set s {}
    for {set i 0} {$i <= $nf} {incr i} {lappend s [expr {$i % 2 ? $b : $a}]}
    return $s
}
array set ::sext {xm13 0.3 xm9 0.3}

# ---- row A1: loads
lassign [array_nets $load_drains avss $load_gate] strips gates
set nf [expr {[llength $strips] - 1}]
set yA1 [expr {0.5 + [ry LOAD]}]
set bl [mos xload sg13_lv_nmos [d LOAD w] [d LOAD l] $nf [expr {$XL + [rx $nf LOAD]}] $yA1 $gates $strips {avss f1 f2 d1 d2}]
# ---- row A2: cascodes, M8/M12, M12b/M8c, the clamp
set yA2 [expr {[lindex $bl 3] + $G + [ry M812]}]
set nc [d CASC nf]
set b5c [mos xm5c sg13_lv_nmos [d CASC w] [d CASC l] $nc [expr {$XL + [rx $nc CASC]}] $yA2 vnc [alt $nc f1 e1]]
set b6c [mos xm6c sg13_lv_nmos [d CASC w] [d CASC l] $nc [expr {[lindex $b5c 2] + $G + [rx $nc CASC]}] $yA2 vnc [alt $nc f2 out]]
set b812 [mos xm812 sg13_lv_nmos [d M812 w] [d M812 l] 2 [expr {[lindex $b6c 2] + $G + [rx 2 M812]}] $yA2 nb {nb avss pb}]
set bmb [mos xmb sg13_lv_nmos [d MB w] [d MB l] 2 [expr {[lindex $b812 2] + $G + [rx 2 MB]}] $yA2 {nb nc} {vpc avss nc}]
set bcl [mos xmcl sg13_lv_nmos [d MCL w] [d MCL l] 2 [expr {22.2 + [rx 2 MCL]}] $yA2 vcl {out avdd out}]
set yA2t [lindex $b812 3]
# ---- row B: the input pair, n-well on cs1
set nwB [expr {$yA2t + 1.5}]
set y [expr {$nwB + 0.31 + [ry PAIR]}]
set yB {}
foreach row $pair_rows {
    lassign [array_nets $row cs1 $pair_gate] strips gates
    set nf [expr {[llength $strips] - 1}]
    set bp [mos xpair[llength $yB] sg13_lv_pmos [d PAIR w] [d PAIR l] $nf [expr {$XL + [rx $nf PAIR]}] $y $gates $strips {cs1 d1 d2}]
    lappend yB $y
    set y [expr {$y + 2 * [ry PAIR] + $G}]
}
rect nwell [expr {$XL - 0.31}] $nwB [expr {[lindex $bp 2] + 0.31}] [expr {[lindex $bp 3] + 0.31}]
# ---- resistors right of the pair: segments 2.5 um apart, their rings' bottoms at ybr
set ybr [expr {[lindex $bl 3] + 0.52}]
set i 0
set rs {}
foreach {name nets} {RN2 {{vnc vcl}} RN {{vnc n1} {n2 n1} {n2 n3} {nc n3}} RPC {{p1 pc} {p1 p2} {vpc p2}}} {
    foreach pair $nets {
        set x [expr {27.0 + 2.5 * $i}]
        set l [d $name l]
        # bottom terminal first in nets, top second
        res xr$i rppd [d $name w] $l $x [expr {$ybr + $l / 2.0 + 0.99}] [lindex $pair 1] [lindex $pair 0]
        lappend rs [list $x [expr {$ybr + 0.75}] [expr {$ybr + 0.75 + $l + 0.48}] {*}$pair]
        incr i
    }
}
# ---- row C1: PMOS mirror and its cascodes; row C2: tail and bias (n-well on avdd)
set nwC [expr {[lindex $bp 3] + 0.31 + 1.8}]
set yC1 [expr {$nwC + 0.31 + [ry M1011]}]
lassign [array_nets $m1011_drains avdd {s10 e1 s11 e1}] strips gates
set nf [expr {[llength $strips] - 1}]
set b1011 [mos xm1011 sg13_lv_pmos [d M1011 w] [d M1011 l] $nf [expr {$XL + [rx $nf M1011]}] $yC1 $gates $strips {s10 s11 avdd}]
set np [d PCAS nf]
set b10c [mos xm10c sg13_lv_pmos [d PCAS w] [d PCAS l] $np [expr {[lindex $b1011 2] + $G + [rx $np PCAS]}] $yC1 vpc [alt $np s10 e1] {s10 e1}]
set b11c [mos xm11c sg13_lv_pmos [d PCAS w] [d PCAS l] $np [expr {[lindex $b10c 2] + $G + [rx $np PCAS]}] $yC1 vpc [alt $np s11 out] {s11 out}]
set yC2 [expr {[lindex $b1011 3] + $G + [ry MT]}]
set nt [d MT nf]
set bt [mos xmt sg13_lv_pmos [d MT w] [d MT l] $nt [expr {$XL + [rx $nt MT]}] $yC2 pb [alt $nt cs1 avdd] {cs1 avdd}]
set b13 [mos xm13 sg13_lv_pmos [d M13 w] [d M13 l] 2 [expr {[lindex $bt 2] + $G + [rx 2 M13]}] $yC2 {pb pc} {pb avdd pc} {{pb pc} avdd}]
set b9 [mos xm9 sg13_lv_pmos [d M9 w] [d M9 l] 2 [expr {[lindex $b13 2] + $G + [rx 2 M9]}] $yC2 vbp {nb avdd vcl} {{nb vcl} avdd}]
set ytop [expr {[lindex $bt 3] + 0.31}]
rect nwell [expr {$XL - 0.31}] $nwC [expr {[lindex $b11c 2] + 0.31}] $ytop

# ---- metal3 joins between neighbours
proc join3 {net i j} {
    lassign $::strap($i,$net) a b c e
    lassign $::strap($j,$net) a2 b2 c2 e2
    wire $net 3 $c [expr {max($b, $b2)}] $a2 [expr {min($e, $e2)}]
}
proc gy {name} {return [expr {[d $name w] / 2.0 + 0.22}]}
foreach s {1 -1} {
    set yc [expr {$yA2 + $s * [gy CASC]}]
    wire vnc 3 [expr {[lindex $b5c 2] - 0.66}] [expr {$yc - 0.13}] [expr {[lindex $b6c 0] + 0.66}] [expr {$yc + 0.13}]
    set yc [expr {$yC1 + $s * [gy PCAS]}]
    wire vpc 3 [expr {[lindex $b10c 2] - 0.66}] [expr {$yc - 0.13}] [expr {[lindex $b11c 0] + 0.66}] [expr {$yc + 0.13}]
}
set yc [expr {$yA2 + [gy M812]}]
wire nb 3 [expr {[lindex $b812 2] - 0.66}] [expr {$yc - 0.13}] [expr {[lindex $bmb 0] + 0.66 + 0.44 - 0.25}] [expr {$yc + 0.13}]
set yc [expr {$yA2 + [gy MCL]}]
wire vcl 3 [expr {[lindex $bcl 2] - 0.66}] [expr {$yc - 0.13}] 26.1 [expr {$yc + 0.13}]
set yc [expr {$yC2 + [gy MT]}]
wire pb 3 [expr {[lindex $bt 2] - 0.66}] [expr {$yc - 0.13}] [expr {[lindex $b13 0] + 0.66 + 0.44 - 0.25}] [expr {$yc + 0.13}]
set yc [expr {$yC2 + [gy M9]}]
wire vbp 3 [expr {[lindex $b9 2] - 0.66}] [expr {$yc - 0.13}] 20.0 [expr {$yc + 0.13}]
join3 s10 xm1011 xm10c
join3 avdd xmt xm13
join3 avdd xm13 xm9
# resistor segments joined in series on metal3 at their ends
foreach {i j} {0 1 1 2 2 3 3 4 5 6 6 7} {
    lassign [lindex $rs $i] x yb yt nb nt
    lassign [lindex $rs $j] x2 yb2 yt2 nb2 nt2
    if {$nb eq $nb2} {wire $nb 3 $x [expr {$yb - 0.3}] $x2 [expr {$yb + 0.3}]}
    if {$nt eq $nt2} {wire $nt 3 $x [expr {$yt - 0.3}] $x2 [expr {$yt + 0.3}]}
}

# ---- metal1: rings joined along each row; ties to the left lanes (avss, cs1, avdd)
set xs [expr {$XL + 0.15}]
rect m1 [expr {$xs - 0.08}] $yA1 [expr {$xs + 0.08}] $yA2
rect m1 [expr {$xs - 0.08}] [lindex $yB 0] [expr {$xs + 0.08}] [lindex $yB 1]
rect m1 [expr {$xs - 0.08}] $yC1 [expr {$xs + 0.08}] $yC2
foreach {a b y} [list $b5c $b6c $yA2 $b6c $b812 $yA2 $b812 $bmb $yA2 $bmb $bcl $yA2 \
        $b1011 $b10c $yC1 $b10c $b11c $yC1 $bt $b13 $yC2 $b13 $b9 $yC2] {
    rect m1 [expr {[lindex $a 2] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $b 0] + 0.15}] [expr {$y + 0.15}]
}
# resistor rings: joined side by side at mid height and down to the loads' ring
set ym [expr {$ybr + 6.0}]
rect m1 [expr {27.0 - 0.81}] [expr {$ym - 0.15}] [expr {27.0 + 2.5 * 7 + 0.81}] [expr {$ym + 0.15}]
rect m1 [expr {27.0 - 0.08}] [expr {[lindex $bl 3] - 0.15}] [expr {27.0 + 0.08}] [expr {$ybr + 0.08}]
foreach {net y h} [list avss $yA1 [expr {[d LOAD w] / 2.0 - 0.6}] cs1 [lindex $yB 0] [expr {[d PAIR w] / 2.0 - 0.6}] \
        cs1 [lindex $yB 1] [expr {[d PAIR w] / 2.0 - 0.6}] avdd $yC1 [expr {[d M1011 w] / 2.0 - 0.6}]] {
    rect m1 [expr {$xs - 0.15}] [expr {$y - $h}] [expr {$xs + 0.15}] [expr {$y + $h}]
    rect m2 [expr {$xs - 0.15}] [expr {$y - $h}] [expr {$xs + 0.15}] [expr {$y + $h}]
    wire $net 3 [expr {$XL - 0.4}] [expr {$y - $h}] [expr {$xs + 0.11}] [expr {$y + $h}]
    via via1 [expr {$xs - 0.1}] [expr {$y - $h + 0.06}] [expr {$xs + 0.1}] [expr {$y + $h - 0.06}]
    via via2 [expr {$xs - 0.1}] [expr {$y - $h + 0.06}] [expr {$xs + 0.1}] [expr {$y + $h - 0.06}]
}

# ---- metal5 tracks over the pair (net, y): lanes from below end at a track's top, from above at its bottom
set tracks {}
set t [expr {[lindex $yB 0] - 2.7}]
foreach n {vpc nb pb pc e1 out vnc nc vcl} {
    dict set tracks $n $t
    set t [expr {$t + 0.8}]
}
proc tk {n} {return [dict get $::tracks $n]}
set yAt [expr {$nwB - 1.0}]
set yBb [expr {$nwB + 0.2}]
set yBt [expr {$nwC - 0.4}]
set yCb [expr {$nwC + 0.2}]
set x0 [expr {$XL - 0.55}]
set x1 [expr {$XL + 0.6}]
set yc1a [expr {$yC1 + 1.2}]
set yA2b [expr {$yA2 - 2.6}]
set yc1s [expr {$yC1 - 1.2}]
# lanes: net, x from, x to, y from, y to
foreach {net a b c e} [list \
        avss $x0 $x1 0.2 $yAt   cs1 $x0 $x1 $yBb $yBt   avdd $x0 $x1 $yCb $ytop \
        f1 4.5 5.1 0.2 $yAt   f2 7.5 8.1 0.2 $yAt \
        e1 2.6 3.2 $yA2b [expr {$yC1 + 3.0}] \
        out 8.7 9.3 $yA2b [expr {[tk out] + 0.15}] \
        vnc 10.0 10.6 $yA2b [expr {[tk vnc] + 0.15}] \
        nb 11.9 12.5 $yA2b [expr {[tk nb] + 0.15}] \
        avss 12.75 13.3 0.2 $yAt \
        pb 13.6 14.2 $yA2b [expr {[tk pb] + 0.15}] \
        vpc 15.3 15.9 $yA2b [expr {[tk vpc] + 0.15}] \
        avss 16.2 16.8 0.2 $yAt \
        nc 17.1 17.7 $yA2b [expr {[tk nc] + 0.15}] \
        d2 19.3 19.9 0.2 $yBt   d1 20.3 20.9 0.2 $yBt \
        out 22.6 23.2 $yA2b [expr {[tk out] + 0.15}] \
        avdd 23.5 24.1 $yA2b [expr {$yc1a + 0.5}] \
        vcl 25.5 26.1 $yA2b [expr {[tk vcl] + 0.15}] \
        inn 4.6 5.2 $yBb $ytop   inp 11.0 11.6 $yBb $ytop   cs1 5.8 6.4 $yBb $ytop \
        s11 7.0 7.6 $yCb [expr {$yC1 + 0.5}] \
        e1 21.5 22.1 [expr {[tk e1] - 0.15}] [expr {$yC1 + 3.0}] \
        vpc 24.6 25.2 [expr {[tk vpc] - 0.15}] [expr {$yC1 + 3.0}] \
        out 30.5 31.1 [expr {[tk out] - 0.15}] $ytop \
        s11 32.5 33.1 $yCb [expr {$yC1 + 0.5}] \
        pb 12.05 12.75 [expr {[tk pb] - 0.15}] $ytop \
        pc 13.35 14.05 [expr {[tk pc] - 0.15}] $ytop \
        nb 15.4 16.0 [expr {[tk nb] - 0.15}] $ytop \
        avdd 16.75 17.35 $yCb $ytop \
        vcl 18.1 18.7 [expr {[tk vcl] - 0.15}] $ytop \
        vbp 19.3 19.9 [expr {$yC2 - 1.0}] $ytop] {
    wire $net 4 $a $c $b $e
}
# resistor ends to their tracks
foreach {idx end net} {0 t vcl 0 b vnc 4 b nc 5 t pc 7 b vpc} {
    lassign [lindex $rs $idx] x yb yt
    if {$end eq "t"} {set y $yt} else {set y $yb}
    if {$net eq "vnc"} {set x [expr {$x + 1.25}]}
    set t [tk $net]
    if {$y < $t} {
        wire $net 4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$t + 0.15}]
    } else {
        wire $net 4 [expr {$x - 0.3}] [expr {$t - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
}
set xr [expr {27.0 + 2.5 * 7 + 0.3}]
foreach n {vpc nb pb pc e1 out vnc nc vcl} x1n {15.3 11.9 12.05 13.35 2.6 8.7 10.0 17.1 18.1} x2n [list $xr 16.0 14.2 $xr 22.1 31.1 28.55 $xr 27.3] {
    set t [tk $n]
    wire $n 5 $x1n [expr {$t - 0.15}] $x2n [expr {$t + 0.15}]
}
wire avss 5 $x0 [expr {$yA1 - 1.0}] 16.8 [expr {$yA1 - 0.6}]
wire cs1 5 $x0 [expr {[lindex $yB 1] - 0.2}] 6.4 [expr {[lindex $yB 1] + 0.2}]
wire avdd 5 $x0 [expr {$yc1a - 0.2}] 24.1 [expr {$yc1a + 0.2}]
wire s11 5 7.0 [expr {$yc1s - 0.2}] 33.1 [expr {$yc1s + 0.2}]

crossings
paint_vias

# ---- ports, in the schematic's order
pin inp 4 11.0 [expr {$ytop - 0.8}] 11.6 $ytop 1
pin inn 4 4.6 [expr {$ytop - 0.8}] 5.2 $ytop 2
pin out 4 30.5 [expr {$ytop - 0.8}] 31.1 $ytop 3
pin vbp 4 19.3 [expr {$ytop - 0.8}] 19.9 $ytop 4
rect m4 21.0 [expr {$ytop - 0.8}] 21.6 $ytop
pin vbpc 4 21.0 [expr {$ytop - 0.8}] 21.6 $ytop 5
pin avdd 4 $x0 [expr {$ytop - 0.8}] $x1 $ytop 6
pin avss 4 $x0 0.2 $x1 1.0 7

select top cell
puts "sabit_comp: [box width] x [box height] um"
gds_out [file join $out sabit_comp.gds]
quit -noprompt
