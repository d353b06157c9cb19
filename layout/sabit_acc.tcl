# SABIT coupling and baseline restorer layout

# Writes build/layout/sabit_acc.gds. Units um. Cc stands alone on the left: one 46 x 60 um MIM, its
# bottom plate (metal5, the plate with the substrate capacitance) on `in`, the preamplifier's
# low-impedance output, its top plate (TopMetal1) on the high-impedance pb. Right of it, rows from the
# bottom: N1 and N2, the cascoded mirror Mn1/Mn1c and Mn2/Mn2c (one stack of each per group, groups
# A B over B A, a dummy at each end); N3, the pull-down Mb beside the reference diode Mbr, and Mvc;
# P1 and P2, the pair Ma/Mq in two common-centroid rows (ABBA over BAAB, a dummy at each end) in their
# own n-well on cs; P3, the tail Mt and Mvs; P4, the pull-up Ms1 Ms2 beside the reference source Mr1
# Mr2, drawn alike. Cb lies right of the pair; Rg (three rhigh segments in series) and Rsh (rppd)
# stand in the right column. Metal3 straps run across each array, metal4 lanes up the rows, metal5
# tracks across them.

# device table: finger width w, length l, fingers nf (as the schematic's w/ng, l, ng)
array set dev {
    MN   {w 4   l 2   nf 10}
    PAIR {w 5   l 0.5 nf 10}
    MB   {w 0.8 l 4}
    MBR  {w 6   l 2}
    MVC  {w 0.7 l 4}
    MT   {w 2   l 2.3}
    MVS  {w 0.5 l 2.3}
    MS1  {w 0.5 l 12.5}
    MS2  {w 0.5 l 2}
    MR1  {w 2   l 2.3}
    MR2  {w 2   l 1}
    RG   {w 0.5 l 35}
    RSH  {w 1   l 38}
    CC   {w 46 l 60}
    CB   {w 10}
}
# Rg 105 um as 3 x 35 um; Rsh 38 um in one piece
# mirror rows: a group is the stack avss | Mn1 e Mn1c d Mn1c e Mn1 | avss (A) or the same with f, g (B)
set mn_rows {
    {avss avss e d e avss f g f avss avss}
    {avss avss f g f avss e d e avss avss}
}
set mn_gates {avss d vc vc d d vc vc d avss}
# pair rows: A = Ma (drain d, gate pb), B = Mq (drain g, gate base), sources cs
set pair_rows {
    {cs cs d cs g cs g cs d cs cs}
    {cs cs g cs d cs d cs g cs cs}
}
set pair_gates {
    {cs pb pb base base base base pb pb cs}
    {cs base base pb pb pb pb base base cs}
}

source [file join [file dirname [info script]] draw.tcl]
set out [start_cell sabit_acc]

proc pitch {name} {return [expr {[d $name l] + 0.38}]}
proc rx {name {nf 1}} {return [expr {$nf * [pitch $name] / 2.0 + 0.66}]}
proc ry {name} {return [expr {[d $name w] / 2.0 + 0.74}]}
proc gy {name} {return [expr {[d $name w] / 2.0 + 0.22}]}
# a strap of inst's net widened to x1..x2 (y1..y2: its own height, or a band of it)
proc ext {inst net x1 x2 {y1 {}} {y2 {}}} {
    lassign $::strap($inst,$net) a b c e
    if {$y1 eq ""} {set y1 $b; set y2 $e}
    wire $net 3 [expr {min($a, $x1)}] $y1 [expr {max($c, $x2)}] $y2
}
# a gate strap of an array widened to x1..x2: side 1 the top contacts, -1 the bottom
proc extg {net cy gyv side x1 x2} {
    set yc [expr {$cy + $side * $gyv}]
    wire $net 3 $x1 [expr {$yc - 0.13}] $x2 [expr {$yc + 0.13}]
}
# metal2 on the end strips of a narrow single finger, outwards to the minimum area, 0.21 clear of the
# gate contacts' metal2
proc m2pad {cx cy name} {
    set x0 [expr {$cx - [pitch $name] / 2.0}]
    set hw [expr {[d $name w] / 2.0 - 0.14}]
    rect m2 [expr {$x0 - 0.5}] [expr {$cy - $hw}] $x0 [expr {$cy + $hw}]
    set x1 [expr {$x0 + [pitch $name]}]
    rect m2 $x1 [expr {$cy - $hw}] [expr {$x1 + 0.5}] [expr {$cy + $hw}]
}
proc join3 {net i j} {
    lassign $::strap($i,$net) a b c e
    lassign $::strap($j,$net) a2 b2 c2 e2
    wire $net 3 $c [expr {max($b, $b2)}] $a2 [expr {min($e, $e2)}]
}
set XL 49.5
set G 0.4
set XT [expr {$XL - 0.4}]

# ---- rows N1, N2: the mirror
set yN1 [expr {0.5 + [ry MN]}]
set yN2 [expr {$yN1 + 2 * [ry MN] + $G}]
set nf [d MN nf]
set cxn [expr {$XL + [rx MN $nf]}]
set x0n [expr {$cxn - $nf * [pitch MN] / 2.0}]
set x1n [expr {$x0n + $nf * [pitch MN]}]
set bn {}
foreach row $mn_rows y [list $yN1 $yN2] i {0 1} {
    lappend bn [mos xmn$i sg13_lv_nmos [d MN w] [d MN l] $nf $cxn $y $mn_gates $row {g avss e f d}]
    # g (the gain node) and d reach only their lanes at the middle; e and f theirs
    ext xmn$i g 62.6 63.2
    ext xmn$i d 61.2 61.8
    ext xmn$i e 59.9 60.5
    ext xmn$i f 63.9 64.5
    ext xmn$i avss $XT [expr {$x1n + 0.15}]
    # gate nets by first finger: d on the top contacts, vc on the bottom
    extg d $y [gy MN] 1 [expr {$x0n - 0.15}] [expr {$x1n + 0.15}]
    extg vc $y [gy MN] -1 [expr {$x0n - 0.15}] [expr {$x1n + 0.15}]
}
# ---- row N3: Mb beside Mbr, then Mvc
set yN3 [expr {$yN2 + [ry MN] + $G + [ry MBR]}]
set bb [mos xmb sg13_lv_nmos [d MB w] [d MB l] 1 [expr {$XL + [rx MB]}] $yN3 g {pb avss} {{pb avss}}]
set bbr [mos xmbr sg13_lv_nmos [d MBR w] [d MBR l] 2 [expr {[lindex $bb 2] + $G + [rx MBR 2]}] $yN3 base {avss base avss} {avss base}]
set bvc [mos xmvc sg13_lv_nmos [d MVC w] [d MVC l] 1 [expr {68.2 + [rx MVC]}] $yN3 vc {vc avss} {{vc avss}}]
m2pad [expr {68.2 + [rx MVC]}] $yN3 MVC
# lanes: pb 50.4, g 53.9, base 58.34, vc 68.56, avss 73.0
ext xmb pb 50.3 51.1
ext xmb avss 54.3 56.4
ext xmbr avss 56.1 73.7 [expr {$yN3 - [d MBR w] / 2.0 + 0.15}] [expr {$yN3 - [d MBR w] / 2.0 + 0.95}]
ext xmvc vc 68.5 69.2
ext xmvc avss 72.9 73.7
set yN3t [lindex $bbr 3]

# ---- rows P1, P2: the pair, n-well on cs
set nwB [expr {$yN3t + 1.5}]
set yP1 [expr {$nwB + 0.31 + [ry PAIR]}]
set yP2 [expr {$yP1 + 2 * [ry PAIR] + $G}]
set nf [d PAIR nf]
set cxp [expr {$XL + [rx PAIR $nf]}]
set x0p [expr {$cxp - $nf * [pitch PAIR] / 2.0}]
set x1p [expr {$x0p + $nf * [pitch PAIR]}]
foreach row $pair_rows gates $pair_gates y [list $yP1 $yP2] i {0 1} {
    set bp [mos xpair$i sg13_lv_pmos [d PAIR w] [d PAIR l] $nf $cxp $y $gates $row {cs g d}]
    # g's straps as drawn (its lane within both rows' g strips), d's out to its lane
    ext xpair$i d 56.6 57.2
    ext xpair$i cs $XT [expr {$x1p + 0.15}]
    # row P1: pb on the top contacts, base on the bottom; row P2 the other way
    set side [expr {$i == 0 ? 1 : -1}]
    extg pb $y [gy PAIR] $side [expr {$x0p - 0.15}] [expr {$x1p + 0.15}]
    extg base $y [gy PAIR] [expr {-$side}] [expr {$x0p - 0.15}] [expr {$x1p + 0.15}]
}
set nwBt [expr {[lindex $bp 3] + 0.31}]
rect nwell [expr {$XL - 0.31}] $nwB [expr {[lindex $bp 2] + 0.31}] $nwBt

# ---- rows P3, P4 (n-well on avdd): Mt, Mvs under Mr1; Ms1 Ms2 beside Mr1 Mr2
set nwC [expr {$nwBt + 1.8}]
set yP3 [expr {$nwC + 0.31 + [ry MT]}]
set yP4 [expr {$yP3 + [ry MT] + $G + [ry MR1]}]
set bt [mos xmt sg13_lv_pmos [d MT w] [d MT l] 4 [expr {$XL + [rx MT 4]}] $yP3 vbp {avdd cs avdd cs avdd} {cs avdd}]
set bvs [mos xmvs sg13_lv_pmos [d MVS w] [d MVS l] 1 [expr {68.2 + [rx MVS]}] $yP3 vbp {vc avdd} {{vc avdd}}]
m2pad [expr {68.2 + [rx MVS]}] $yP3 MVS
ext xmt avdd $XT 50.3
ext xmvs vc 68.5 69.2
ext xmvs avdd 71.2 71.9
set bs1 [mos xms1 sg13_lv_pmos [d MS1 w] [d MS1 l] 1 [expr {$XL + [rx MS1]}] $yP4 vbp {avdd xs} {{avdd xs}}]
m2pad [expr {$XL + [rx MS1]}] $yP4 MS1
set bs2 [mos xms2 sg13_lv_pmos [d MS2 w] [d MS2 l] 1 [expr {[lindex $bs1 2] + $G + [rx MS2]}] $yP4 vbpc {xs pb} {{xs pb}}]
m2pad [expr {[lindex $bs1 2] + $G + [rx MS2]}] $yP4 MS2
set br1 [mos xmr1 sg13_lv_pmos [d MR1 w] [d MR1 l] 1 [expr {68.2 + [rx MR1]}] $yP4 vbp {avdd xr} {{avdd xr}}]
set br2 [mos xmr2 sg13_lv_pmos [d MR2 w] [d MR2 l] 1 [expr {[lindex $br1 2] + $G + [rx MR2]}] $yP4 vbpc {xr base} {{xr base}}]
ext xms1 avdd $XT 50.3
ext xms2 pb 66.8 67.5
ext xmr1 avdd 68.5 69.2
ext xmr2 base 74.35 75.05
join3 xs xms1 xms2
join3 xr xmr1 xmr2
set yP4t [lindex $br1 3]
set nwCt [expr {$yP4t + 0.31}]
rect nwell [expr {$XL - 0.31}] $nwC [expr {[lindex $br2 2] + 0.31}] $nwCt

# ---- resistors in the right column: Rg's segments 2.5 um apart, then Rsh; ring bottoms at ybr
set ybr 0.5
set rs {}
foreach x {78.0 80.5 83.0} nets {{d n1} {n2 n1} {n2 g}} {
    set l [d RG l]
    res xrg[llength $rs] rhigh [d RG w] $l $x [expr {$ybr + $l / 2.0 + 0.99}] [lindex $nets 1] [lindex $nets 0]
    lappend rs [list $x [expr {$ybr + 0.75}] [expr {$ybr + 0.75 + $l + 0.48}]]
}
set xsh 86.0
set l [d RSH l]
res xrsh rppd [d RSH w] $l $xsh [expr {$ybr + $l / 2.0 + 0.99}] pb out
set ysh_b [expr {$ybr + 0.75}]
set ysh_t [expr {$ybr + 0.75 + $l + 0.48}]
lassign [lindex $rs 0] xa ybot yrt
lassign [lindex $rs 1] xb
lassign [lindex $rs 2] xc
wire n1 3 $xa [expr {$yrt - 0.3}] $xb [expr {$yrt + 0.3}]
wire n2 3 $xb [expr {$ybot - 0.3}] $xc [expr {$ybot + 0.3}]

# ---- MIMs: Cc (one plate, larger than the generator's default limit) and Cb right of the pair
set cw [d CC w]
set ch [d CC l]
device xcc cap_cmim [expr {0.3 + $cw / 2.0 + 0.6}] [expr {0.3 + $ch / 2.0 + 0.6}] [list w $cw l $ch wmax $cw lmax $ch doports 0]
lappend ::shapes [list in 5 0.3 0.3 [expr {0.3 + $cw + 1.2}] [expr {0.3 + $ch + 1.2}]]
set t_pb 35.9
set t_base 36.6
# Cc's top to the pb track: TopMetal1 from the plate's middle out past its edge, a via onto metal5
rect m6 [expr {0.3 + $cw / 2.0}] [expr {$t_pb - 0.82}] 49.32 [expr {$t_pb + 0.82}]
via via5 [expr {48.5 - 0.31}] [expr {$t_pb - 0.31}] [expr {48.5 + 0.31}] [expr {$t_pb + 0.31}]
mim xcb [d CB w] 62.3 22.0 base avss 70.0 $t_base

# ---- metal4 lanes (net, x from, x to, y from, y to)
set ytop [expr {$nwCt + 2.5}]
set t_vbp [expr {$nwCt + 0.6}]
set t_vbpc [expr {$nwCt + 1.4}]
set t_avdd [expr {$nwCt + 2.2}]
set t_d [expr {$yN3t + 0.35}]
set t_g [expr {$yN3t + 1.05}]
foreach {net a b c e} [list \
        avss 48.95 50.1 0.3 [expr {$yN3t - 0.2}] \
        cs 48.95 50.1 [expr {$nwB + 0.2}] [expr {$nwBt - 0.2}] \
        avdd 48.95 50.1 [expr {$nwC + 0.2}] [expr {$t_avdd + 0.15}] \
        pb 50.4 51.0 [expr {$yN3 - 0.6}] [expr {$t_pb + 0.15}] \
        g 53.9 54.5 [expr {$yN3 - 1.0}] [expr {$yP2 + 1.0}] \
        d 56.6 57.2 [expr {$t_d - 0.15}] [expr {$yP2 + 2.4}] \
        g 62.6 63.2 0.5 [expr {$t_g + 0.15}] \
        d 61.2 61.8 0.5 [expr {$t_d + 0.15}] \
        cs 55.4 56.0 [expr {$nwB + 0.2}] [expr {$yP3 + 1.2}] \
        vbp 57.0 57.6 [expr {$yP3 - 1.5}] [expr {$t_vbp + 0.15}] \
        base 58.34 58.94 [expr {$yN3 - 3.3}] [expr {$t_base + 0.15}] \
        e 59.9 60.5 0.5 [expr {$yN2 + 2.6}] \
        f 63.9 64.5 0.5 [expr {$yN2 + 2.6}] \
        vbpc 65.4 66.0 [expr {$yP4 - 0.8}] [expr {$t_vbpc + 0.15}] \
        pb 66.84 67.44 [expr {$t_pb - 0.15}] [expr {$yP4 + 0.5}] \
        vc 68.56 69.16 0.5 [expr {$yP3 + 0.6}] \
        avdd 68.56 69.16 [expr {$yP4 - 0.6}] [expr {$t_avdd + 0.15}] \
        vbp 69.9 70.5 [expr {$yP3 - 0.8}] [expr {$t_vbp + 0.15}] \
        avdd 71.24 71.84 [expr {$yP3 - 0.6}] [expr {$t_avdd + 0.15}] \
        avss 73.0 73.6 0.3 33.0 \
        vbpc 73.4 74.0 [expr {$yP4 - 1.5}] [expr {$t_vbpc + 0.15}] \
        base 74.4 75.0 [expr {$t_base - 0.15}] $ytop \
        d 77.7 78.3 [expr {$ybot - 0.3}] [expr {$t_d + 0.15}] \
        g 82.7 83.3 [expr {$t_g - 0.15}] [expr {$yrt + 0.3}] \
        pb 85.7 86.3 [expr {$t_pb - 0.15}] [expr {$ysh_t + 0.3}] \
        out 85.7 86.3 0.3 [expr {$ysh_b + 0.3}]] {
    wire $net 4 $a $c $b $e
}

# ---- metal5 tracks (net, y, from x, to x)
foreach {net t a b} [list \
        d $t_d 56.6 78.3 \
        g $t_g 53.9 83.3 \
        pb $t_pb 47.9 86.3 \
        base $t_base 58.34 75.0 \
        vbp $t_vbp 48.95 70.5 \
        vbpc $t_vbpc 48.95 74.0 \
        avdd $t_avdd 48.95 71.84] {
    wire $net 5 $a [expr {$t - 0.15}] $b [expr {$t + 0.15}]
}

# ---- metal1: rings joined along the left edge and along each row; ties to the left lanes
set xs [expr {$XL + 0.15}]
rect m1 [expr {$xs - 0.08}] $yN1 [expr {$xs + 0.08}] $yN3
rect m1 [expr {$xs - 0.08}] $yP1 [expr {$xs + 0.08}] $yP2
rect m1 [expr {$xs - 0.08}] $yP3 [expr {$xs + 0.08}] $yP4
foreach {a b y} [list $bb $bbr $yN3 $bbr $bvc $yN3 $bt $bvs $yP3 $bs1 $bs2 $yP4 $bs2 $br1 $yP4 $br1 $br2 $yP4] {
    rect m1 [expr {[lindex $a 2] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $b 0] + 0.15}] [expr {$y + 0.15}]
}
foreach {net y h} [list avss $yN1 [expr {[d MN w] / 2.0 - 0.6}] cs $yP1 [expr {[d PAIR w] / 2.0 - 0.6}] \
        cs $yP2 [expr {[d PAIR w] / 2.0 - 0.6}] avdd $yP3 [expr {[d MT w] / 2.0 - 0.6}]] {
    rect m1 [expr {$xs - 0.15}] [expr {$y - $h}] [expr {$xs + 0.15}] [expr {$y + $h}]
    rect m2 [expr {$xs - 0.15}] [expr {$y - $h}] [expr {$xs + 0.15}] [expr {$y + $h}]
    wire $net 3 $XT [expr {$y - $h}] [expr {$xs + 0.11}] [expr {$y + $h}]
    via via1 [expr {$xs - 0.1}] [expr {$y - $h + 0.06}] [expr {$xs + 0.1}] [expr {$y + $h - 0.06}]
    via via2 [expr {$xs - 0.1}] [expr {$y - $h + 0.06}] [expr {$xs + 0.1}] [expr {$y + $h - 0.06}]
}
# resistor rings: joined side by side at mid height and to the mirror's ring
set ym [expr {$ybr + 12.0}]
rect m1 [expr {78.0 - 0.81}] [expr {$ym - 0.15}] [expr {$xsh + 1.06}] [expr {$ym + 0.15}]
rect m1 [expr {[lindex [lindex $bn 0] 2] - 0.15}] [expr {$yN1 - 0.15}] [expr {78.0 - 0.66}] [expr {$yN1 + 0.15}]

crossings
paint_vias

# ---- ports, in the schematic's order
pin in 5 0.3 20.0 1.3 21.0 1
pin out 4 85.7 0.3 86.3 1.0 2
pin base 4 74.4 [expr {$ytop - 0.8}] 75.0 $ytop 3
pin vbp 5 48.95 [expr {$t_vbp - 0.15}] 49.6 [expr {$t_vbp + 0.15}] 4
pin vbpc 5 48.95 [expr {$t_vbpc - 0.15}] 49.6 [expr {$t_vbpc + 0.15}] 5
pin avdd 5 48.95 [expr {$t_avdd - 0.15}] 49.6 [expr {$t_avdd + 0.15}] 6
pin avss 4 48.95 0.3 50.1 1.0 7

select top cell
puts "sabit_acc: [box width] x [box height] um"
gds_out [file join $out sabit_acc.gds]
quit -noprompt
