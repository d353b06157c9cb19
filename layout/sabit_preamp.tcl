# SABIT preamplifier layout

# Writes build/layout/sabit_preamp.gds. Units um. Floorplan, from the left: bias resistors; the `in`
# trunk (the pad side); NMOS rows: M1 | Mf, Mf | MN3 MN4 MD MN5, Mc | M2-M3 | IB2 (MN2); PMOS rows:
# MP1 with MP5 as its last finger, MP3 MP4; MP2 x 4. MIMs lie over the transistors on metal5/TopMetal1 in two tiers with the
# routing band between them: Cr (four units, bottom plate on `in`, tops joined on TopMetal1), C2, C6
# and C3 over C6 below, C1 (two units on one plate, tops joined) above. Metal3 straps run across each device, metal4 lanes along the core, metal5
# tracks in the band.

# device table: finger width w, length l, fingers nf (as the schematic's w/ng, l, ng)
array set dev {
    MF  {w 10  l 0.5 nf 90 rows 2}
    MC  {w 10  l 0.3 nf 80}
    M1  {w 5   l 0.5 nf 24}
    M23 {w 1.25 l 0.25 nf 20}
    MN2 {w 2   l 1   nf 11}
    MN3 {w 2   l 1   nf 2}
    MN4 {w 1   l 1   nf 2}
    MD  {w 1   l 3   nf 1}
    MN5 {w 2   l 1   nf 1}
    MP1 {w 2   l 1   nf 14}
    MP3 {w 5   l 0.5 nf 2}
    MP4 {w 2   l 1   nf 1}
    MP2 {w 5   l 0.5 nf 85 rows 4}
    RB  {w 0.5 l 40}
    R4  {w 0.5 l 10}
    RF  {w 2   l 8}
    RL  {w 2   l 15}
    CR  {w 30 units 4}
    CB  {w 30}
    C1  {w 30 units 2}
    C6  {w 20}
    C3  {w 10}
}
# M2-M3: 18 fingers of 1.25 um, M2 the two fingers on the middle drain strip, a dummy at each end
# (gate, source and drain on avss). MP5 (nb2) is one more finger at the right end of the MP1 array.
# MN2 and MP3 keep the places they had beside a 0.3 um M2-M3, a 12-finger MN2 and a 15-finger MP1. Cr 60 x 60 um is drawn as four 30 x 30 um units (the generator's
# largest), side by side on one bottom plate; C1 is two such units, 2.7 pF on vbpf.

# Series resistance of the drawn paths (R2-4): Magic's resistance extraction of this layout (extresist,
# the kit's sheet and via values: metal1 0.110, metal2-5 0.088 ohm/sq, via1-4 9 ohm a cut, contacts 15
# and 17 ohm; wcs 0.103 ohm/sq and 20 ohm), each set of terminals shorted, solved for the resistance
# between the port and the set; the gate poly (7 ohm/sq, contacted at both ends) added by hand.
#   path                                               typ      wcs
#   in: port (trunk, pad side) to M1's sources         0.63     0.74 ohm
#   in: port to Mf's gates (metal, vias, contacts)     0.89     1.04 ohm
#   and Mf's gate poly (140 ohm a finger / 12 / 180)    0.07     0.07 ohm
#   G1: Mc's drains to M1's gates                      1.97     2.31 ohm
#   G1: MP2's drains to M1's gates                     2.30     2.70 ohm
#   nf: Mf's drains to Mc's sources                    0.39     0.46 ohm
#   avss: port (C2's plate) to Mf's sources            0.17     0.20 ohm

source [file join [file dirname [info script]] draw.tcl]
set out [start_cell sabit_preamp]

proc pitch {name} {return [expr {[d $name l] + 0.38}]}
proc rx {name {nf {}}} {
    if {$nf eq ""} {set nf [d $name nf]}
    return [expr {$nf * [pitch $name] / 2.0 + 0.66}]
}
proc ry {name} {return [expr {[d $name w] / 2.0 + 0.74}]}
# strips alternating a, b from the left (nf + 1 of them)
proc alt {nf a b} {
    set s {}
    for {set i 0} {$i <= $nf} {incr i} {lappend s [expr {$i % 2 ? $b : $a}]}
    return $s
}
# left edge of column B (the rings), the trunk and the tie lanes left of it
set XL 17.0
set G 0.4
array set ::gext {xmf0 0.37 xmf1 0.37 xm1 0.37}

# ---- row 1: M1 (drains x, sources in, gate G1), then Mf (drains nf, sources avss, gates in)
set y1 [expr {0.6 + [ry MF]}]
set b1 [mos xm1 sg13_lv_nmos [d M1 w] [d M1 l] [d M1 nf] [expr {$XL + [rx M1]}] $y1 g1 [alt [d M1 nf] x in]]
set nf [d MF nf]
set bf0 [mos xmf0 sg13_lv_nmos [d MF w] [d MF l] $nf [expr {[lindex $b1 2] + $G + [rx MF]}] $y1 in [alt $nf nf avss] {nf avss nf avss}]
# ---- row 2: Mf, then MN3, MN4, MD
set y2 [expr {$y1 + 2 * [ry MF] + $G}]
set bf1 [mos xmf1 sg13_lv_nmos [d MF w] [d MF l] $nf [expr {$XL + [rx MF]}] $y2 in [alt $nf nf avss] {nf avss nf avss}]
set b3 [mos xmn3 sg13_lv_nmos [d MN3 w] [d MN3 l] 2 [expr {[lindex $bf1 2] + $G + [rx MN3]}] $y2 vbnf {avss ndc avss} {avss ndc}]
set b4 [mos xmn4 sg13_lv_nmos [d MN4 w] [d MN4 l] 2 [expr {[lindex $b3 2] + $G + [rx MN4]}] $y2 vbncf {ndc pd ndc} {pd ndc}]
set bd [mos xmd sg13_lv_nmos [d MD w] [d MD l] 1 [expr {[lindex $b4 2] + $G + [rx MD]}] $y2 vcf {vcf avss}]
# MN5: the diode of nb2, its source strip under the avss lane at x = 116.6 and its drain under the nb2 lane
set b5 [mos xmn5 sg13_lv_nmos [d MN5 w] [d MN5 l] 1 [expr {116.6 + [pitch MN5] / 2.0}] $y2 nb2 {avss nb2}]
# ---- row 3: Mc (drains G1, sources nf, gates vcf), M2-M3, IB2
set y3 [expr {$y2 + 2 * [ry MF] + $G}]
set nf [d MC nf]
set bc [mos xmc sg13_lv_nmos [d MC w] [d MC l] $nf [expr {$XL + [rx MC]}] $y3 vcf [alt $nf g1 nf]]
set nf [d M23 nf]
set mid [expr {2 * ($nf / 4)}]
set strips {avss}
set gates {avss}
for {set i 1} {$i < $nf} {incr i} {
    if {$i % 2} {lappend strips avss} elseif {$i == $mid} {lappend strips in} else {lappend strips out}
    lappend gates [expr {$i == $nf - 1 ? "avss" : "x"}]
}
lappend strips avss
# the middle drain strip (M2) under the `in` lane at x = 85.1
set x23 [expr {85.1 + ($nf / 2.0 - $mid) * [pitch M23]}]
set b23 [mos xm23 sg13_lv_nmos [d M23 w] [d M23 l] $nf $x23 $y3 $gates $strips {avss {out in}}]
# the out straps reach on to the out lanes (slots C of lanes 8 and 10, at x = 77.5 and 91.5)
lassign $::strap(xm23,out) - sy1 - sy2
set x0 [expr {$x23 - $nf * [pitch M23] / 2.0}]
wire out 3 77.4 $sy1 [expr {$x0 + 2 * [pitch M23]}] $sy2
wire out 3 [expr {$x0 + ($nf - 2) * [pitch M23]}] $sy1 92.8 $sy2
set nf [d MN2 nf]
set bn2 [mos xmn2 sg13_lv_nmos [d MN2 w] [d MN2 l] $nf [expr {98.4 + [rx MN2 12]}] $y3 vbnf [alt $nf in avss]]
# ---- PMOS: the n-well 1.5 um clear of the NMOS rings; row 4: MP1, MP3, MP4; then MP2
set nwb [expr {[lindex $bc 3] + 1.5}]
set y4 [expr {$nwb + 0.31 + [ry MP3]}]
# MP1's 14 fingers and MP5's one: strips avdd x ... x avdd nb2; the nb2 strap reaches the lane beyond the ring
set nf [expr {[d MP1 nf] + 1}]
set ::sext(xmp1) 0.7
set bp1 [mos xmp1 sg13_lv_pmos [d MP1 w] [d MP1 l] $nf [expr {$XL + [rx MP1 $nf]}] $y4 vbpf [concat [alt [d MP1 nf] avdd x] nb2] {x nb2 avdd}]
set bp3 [mos xmp3 sg13_lv_pmos [d MP3 w] [d MP3 l] 2 [expr {$XL + 2 * [rx MP1 15] + $G + [rx MP3]}] $y4 pd {pd avdd pd}]
set bp4 [mos xmp4 sg13_lv_pmos [d MP4 w] [d MP4 l] 1 [expr {[lindex $bp3 2] + $G + [rx MP4]}] $y4 vbpf {vcf avdd}]
set y [expr {$y4 + [ry MP3] + $G + [ry MP2]}]
set mp2y {}
for {set r 0} {$r < [d MP2 rows]} {incr r} {
    set bm [mos xmp2$r sg13_lv_pmos [d MP2 w] [d MP2 l] [d MP2 nf] [expr {$XL + [rx MP2]}] $y pg [alt [d MP2 nf] g1 avdd] {avdd g1 avdd}]
    lappend mp2y $y
    set y [expr {$y + 2 * [ry MP2] + $G}]
}
set ytop [expr {[lindex $bm 3] + 0.31}]
rect nwell [expr {$XL - 0.31}] $nwb [expr {[lindex $bm 2] + 0.31}] $ytop

# ---- bias resistors (rhigh, avss ring) and Rf, RL (rppd) in the left column
set rbx {1.0 3.5 6.0}
set rby [expr {0.3 + [d RB l] / 2.0 + 0.99}]
set rt [expr {[d RB l] / 2.0 + 0.24}]
foreach i {0 1 2} x $rbx nets {{vbpf vbp} {vbnf nb2} {vbncf vbnc}} {
    res xr[expr {$i + 1}] rhigh [d RB w] [d RB l] $x $rby {*}$nets
}
set r4x 8.5
set r4y [expr {0.3 + [d R4 l] / 2.0 + 0.99}]
set r4t [expr {[d R4 l] / 2.0 + 0.24}]
res xr4 rhigh [d R4 w] [d R4 l] $r4x $r4y pg pd
set y5r [expr {$rby + [d RB l] / 2.0 + 0.99 + 0.9 + [d RF l] / 2.0 + 0.99}]
set y6r [expr {$y5r + [d RF l] / 2.0 + 1.98 + 0.9 + [d RL l] / 2.0}]
res xr5 rppd [d RF w] [d RF l] 2.25 $y5r avdd g1
res xr6 rppd [d RL w] [d RL l] 7.25 $y6r avdd out
set ft [expr {[d RF l] / 2.0 + 0.24}]
set lt [expr {[d RL l] / 2.0 + 0.24}]

# ---- MIMs: tier 1 at y 0.3, tier 2 above the band; Cr units 30.6 um apart on one plate
set cw [d CB w]
set band0 [expr {0.3 + $cw + 1.2}]
set tr {}
for {set i 0} {$i < 10} {incr i} {lappend tr [expr {$band0 + 0.9 + 0.8 * $i + ($i > 3 ? 0.3 : 0)}]}
lassign $tr t_out t_g1 t_vbnf t_vbncf t_vcf t_pd t_x t_vbpf t_pg t_nb2
set ctop [expr {$t_nb2 + 1.0}]
set u [expr {[d CR w] + 0.6}]
foreach {i x y} [list a 0.3 0.3 b [expr {0.3 + $u}] 0.3 c 0.3 $ctop d [expr {0.3 + $u}] $ctop] {
    mim xcr$i [d CR w] $x $y pg in
}
# the four tops and the band between them on TopMetal1 (pg), a via onto the pg track
set crx [expr {0.3 + 2 * $u + 0.6}]
rect m6 0.9 1.1 [expr {$crx - 0.8}] [expr {$ctop + $cw + 0.4}]
via via5 [expr {30.0 - 0.31}] [expr {$t_pg - 0.31}] [expr {30.0 + 0.31}] [expr {$t_pg + 0.31}]
set x2 [expr {$crx + 1.2}]
mim xc2 $cw $x2 0.3 vbnf avss 70.0 $t_vbnf
# C1: its units 30.6 um apart on one avdd plate, the tops joined on TopMetal1, one strip onto the vbpf track
mim xc1 [d C1 w] $x2 $ctop vbpf avdd 88.0 $t_vbpf
mim xc1b [d C1 w] [expr {$x2 + $u}] $ctop vbpf avdd
rect m6 [expr {$x2 + 0.8}] [expr {$ctop + 0.8}] [expr {$x2 + $u + [d C1 w] + 0.4}] [expr {$ctop + [d C1 w] + 0.4}]
# C6, and C3 over it below the band, each strip beside the other
set x6 [expr {$x2 + $cw + 1.2 + 0.8}]
mim xc6 [d C6 w] $x6 0.3 vcf avss [expr {$x6 + 4.0}] $t_vcf
set x3 [expr {$x6 + [d C6 w] - [d C3 w]}]
mim xc3 [d C3 w] $x3 [expr {$t_vbncf - 0.15 - 0.5 - [d C3 w] - 1.2}] vbncf avss [expr {$x3 + 4.2}] $t_vbncf
set yc [expr {$ctop + $cw + 1.2}]
if {$yc > $ytop} {set ytop $yc}

# ---- metal4 lanes. yl: top of the lanes that serve rows 1-3; yw: bottom of row 4's own lanes
set yl [expr {[lindex $bc 3] - 0.3}]
set yw [expr {$yl + 0.25}]
set y2t [expr {[lindex $bf1 3] + 0.2}]
set y1t [expr {[lindex $bf0 3] + 0.2}]
set y2b [expr {[lindex $bf1 1] + 0.15}]
set yr4 [expr {[lindex $bp1 3] + 0.2}]
set yup [expr {[lindex $bp3 3] + 0.45}]
wire in 4 11.2 0.3 16.0 $ytop
wire avss 4 16.45 0.3 17.6 $yl
wire avdd 4 16.45 [expr {$nwb + 0.2}] 17.6 $ytop
for {set k 0} {$k < 14} {incr k} {
    set b [expr {18.0 + 7 * $k}]
    set A [list $b [expr {$b + 1.2}]]
    set B [list [expr {$b + 1.75}] [expr {$b + 2.95}]]
    set C [list [expr {$b + 3.5}] [expr {$b + 4.7}]]
    set D [list [expr {$b + 5.25}] [expr {$b + 6.45}]]
    proc lane {net s y1 y2} {wire $net 4 [lindex $s 0] $y1 [lindex $s 1] $y2}
    # A: G1 (Mc's drains, M1's gates, MP2's drains)
    if {$k == 0} {
        lane g1 $A 0.3 $yl
        lane vbpf $A $yw $yr4
        lane g1 $A $yup $ytop
    } elseif {$k <= 10} {
        lane g1 $A 0.3 $ytop
    } elseif {$k == 13} {
        lane nf $A 0.3 $y1t
    }
    # B: avss below the PMOS; special nets in places
    switch $k {
        3 {lane avss $B 0.3 $yl; lane pd $B $yw $yr4}
        6 {lane avss $B 0.3 $y2t; lane vcf $B [expr {$y2t + 0.3}] [expr {$t_vcf + 0.5}]}
        12 {lane avss $B 0.3 $y1t; lane pd $B $y2b [expr {$t_pd + 0.5}]}
        default {lane avss $B 0.3 $yl}
    }
    # C: `in` below, pg over MP2
    switch $k {
        8 - 10 {lane in $C 0.3 $y2t; lane out $C [expr {$y2t + 0.3}] [expr {$t_out + 0.5}]}
        11 {wire in 4 [expr {$b + 4.2}] 0.3 [expr {$b + 4.8}] $yl}
        12 {lane in $C 0.3 $y1t; lane vbncf $C $y2b [expr {$t_vbncf + 0.5}]}
        13 {lane in $C 0.3 $yl}
        default {lane in $C 0.3 $yl}
    }
    if {$k == 3} {
        lane pg $C $yup $ytop
    } elseif {$k <= 10} {
        lane pg $C [expr {$t_pg - 0.5}] $ytop
    }
    # D: nf below, avdd over the PMOS
    switch $k {
        0 {lane nf $D 0.3 $yl; lane avdd $D [expr {$t_x + 0.4}] $ytop}
        1 {lane x $D 0.3 $yr4; lane avdd $D $yup $ytop}
        3 {lane nf $D 0.3 $yl; lane vbpf $D $yw $yr4; lane avdd $D $yup $ytop}
        8 {lane nf $D 0.3 $y2t; lane x $D [expr {$y2t + 0.3}] [expr {$t_x + 0.5}]; lane avdd $D $yup $ytop}
        11 {lane nf $D 0.3 $y1t; lane vbnf $D $y2b [expr {$t_vbnf + 0.5}]}
        12 {lane nf $D 0.3 $y1t; lane vcf $D $y2b [expr {$t_vcf + 0.5}]}
        13 {lane nf $D 0.3 $y1t}
        default {
            lane nf $D 0.3 $yl
            if {$k <= 10} {lane avdd $D $yup $ytop}
        }
    }
}
# row 4: MP4's drain (vcf); row 2: MN3's sources (avss)
wire vcf 4 [expr {[lindex $bp4 0] + 0.1}] $yw [expr {[lindex $bp4 0] + 1.0}] $yr4
set xs3 [expr {[lindex $b3 0] + 0.66}]
wire avss 4 [expr {$xs3 - 0.3}] 0.3 [expr {$xs3 + 0.3}] $y2t
wire avss 4 [expr {18.0 + 7 * 14}] 0.3 [expr {18.0 + 7 * 14 + 1.2}] $y2t
# nb2: R2's foot (left column), MP5's drain (row 4) and MN5 (row 2) on their lanes to the nb2 track
set rfoot [expr {$rby - $rt}]
wire nb2 3 [lindex $rbx 1] [expr {$rfoot - 0.3}] 5.0 [expr {$rfoot + 0.3}]
wire nb2 4 4.4 [expr {$rfoot - 0.3}] 5.0 [expr {$t_nb2 + 0.5}]
wire nb2 4 37.25 [expr {$t_nb2 - 0.5}] 38.45 [expr {$y4 + 0.4}]
set xn5 [expr {116.6 + [pitch MN5]}]
wire nb2 4 [expr {$xn5 - 0.3}] [expr {$y2 - [d MN5 w] / 2.0 - 0.5}] [expr {$xn5 + 0.3}] [expr {$t_nb2 + 0.5}]

# ---- metal5 tracks in the band (net, y, from x, to x)
foreach {net t a b} [list \
        out $t_out 0.3 [expr {18.0 + 7 * 10 + 4.7}] \
        g1 $t_g1 1.9 20.0 \
        vbnf $t_vbnf 3.2 [expr {18.0 + 7 * 11 + 6.45}] \
        vbncf $t_vbncf 5.7 [expr {$x3 + 5.0}] \
        vcf $t_vcf [expr {[lindex $bp4 0] + 0.1}] [expr {18.0 + 7 * 12 + 6.45}] \
        pd $t_pd 8.2 [expr {18.0 + 7 * 12 + 2.95}] \
        x $t_x [expr {18.0 + 7 * 1 + 5.25}] [expr {18.0 + 7 * 8 + 6.45}] \
        vbpf $t_vbpf 0.7 88.5 \
        pg $t_pg 9.7 [expr {18.0 + 7 * 10 + 4.7}] \
        nb2 $t_nb2 4.4 [expr {$xn5 + 0.3}]] {
    wire $net 5 $a [expr {$t - 0.15}] $b [expr {$t + 0.15}]
}

# ---- metal3: Mf's gate straps reach the trunk (and join between the rows); M1's and joins
set xf [expr {[lindex $bf1 2] - 0.51}]
wire in 3 11.2 [expr {$y1 - [d MF w] / 2.0 - 0.6}] [expr {[lindex $bf0 0] + 0.66}] [expr {$y1 - [d MF w] / 2.0 - 0.09}]
wire in 3 11.2 [expr {$y1 + [d MF w] / 2.0 + 0.09}] $xf [expr {$y2 - [d MF w] / 2.0 - 0.09}]
wire in 3 11.2 [expr {$y2 + [d MF w] / 2.0 + 0.09}] [expr {$XL + 0.66}] [expr {$y2 + [d MF w] / 2.0 + 0.72}]
lassign $::strap(xm1,in) a b c e
wire in 3 11.2 $b $a $e
proc join3 {net i j} {
    lassign $::strap($i,$net) a b c e
    lassign $::strap($j,$net) a2 b2 c2 e2
    wire $net 3 $c [expr {max($b, $b2)}] $a2 [expr {min($e, $e2)}]
}
join3 ndc xmn3 xmn4
join3 avdd xmp1 xmp3
join3 avdd xmp3 xmp4

# ---- metal1: rings joined (NMOS along the left edge and across rows; PMOS likewise); resistor rings
set xs [expr {$XL + 0.15}]
rect m1 [expr {$xs - 0.08}] $y1 [expr {$xs + 0.08}] $y3
rect m1 [expr {$xs - 0.08}] $y4 [expr {$xs + 0.08}] [lindex $mp2y end]
foreach {a b y} [list $b1 $bf0 $y1 $bf1 $b3 $y2 $b3 $b4 $y2 $b4 $bd $y2 $bd $b5 $y2 $bc $b23 $y3 $b23 $bn2 $y3 $bp1 $bp3 $y4 $bp3 $bp4 $y4] {
    rect m1 [expr {[lindex $a 2] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $b 0] + 0.15}] [expr {$y + 0.15}]
}
foreach i {0 1} {
    set x [lindex $rbx $i]
    rect m1 [expr {$x + 0.73}] [expr {$rby - 0.15}] [expr {[lindex $rbx [expr {$i + 1}]] - 0.73}] [expr {$rby + 0.15}]
}
rect m1 [expr {[lindex $rbx 2] + 0.73}] [expr {$r4y - 0.15}] $xs [expr {$r4y + 0.15}]
set rtop [expr {$rby + [d RB l] / 2.0 + 0.99}]
rect m1 [expr {[lindex $rbx 0] - 0.08}] [expr {$rtop - 0.1}] [expr {[lindex $rbx 0] + 0.08}] [expr {$y5r - [d RF l] / 2.0 - 0.91}]
rect m1 [expr {[lindex $rbx 2] - 0.08}] [expr {$rtop - 0.1}] [expr {[lindex $rbx 2] + 0.08}] [expr {$y6r - [d RL l] / 2.0 - 0.91}]
# ties of the rings to the avss and avdd lanes: via1 and via2 on the left ring side, metal3 to the lane
foreach {net y h} [list avss $y2 [expr {[d MF w] / 2.0 - 0.6}] avss $y3 [expr {[d MC w] / 2.0 - 0.6}]] {
    lappend ties $net $y $h
}
foreach y $mp2y {lappend ties avdd $y [expr {[d MP2 w] / 2.0 - 0.6}]}
foreach {net y h} $ties {
    rect m1 [expr {$xs - 0.15}] [expr {$y - $h}] [expr {$xs + 0.15}] [expr {$y + $h}]
    rect m2 [expr {$xs - 0.15}] [expr {$y - $h}] [expr {$xs + 0.15}] [expr {$y + $h}]
    wire $net 3 16.6 [expr {$y - $h}] [expr {$xs + 0.11}] [expr {$y + $h}]
    via via1 [expr {$xs - 0.1}] [expr {$y - $h + 0.06}] [expr {$xs + 0.1}] [expr {$y + $h - 0.06}]
    via via2 [expr {$xs - 0.1}] [expr {$y - $h + 0.06}] [expr {$xs + 0.1}] [expr {$y + $h - 0.06}]
}

# ---- left column lanes: resistor terminals to their tracks; R4's top terminal jogs right on metal3
foreach x $rbx n {vbpf vbnf vbncf} t [list $t_vbpf $t_vbnf $t_vbncf] b {vbp vbn vbnc} {
    wire $n 4 [expr {$x - 0.3}] [expr {$t - 0.5}] [expr {$x + 0.3}] [expr {$rby + $rt + 0.3}]
    wire $b 4 [expr {$x - 0.3}] [expr {$rby - $rt - 0.3}] [expr {$x + 0.3}] [expr {$rby - $rt + 0.3}]
}
wire pd 4 [expr {$r4x - 0.3}] [expr {$r4y - $r4t - 0.3}] [expr {$r4x + 0.3}] [expr {$t_pd + 0.5}]
wire pg 3 [expr {$r4x - 0.3}] [expr {$r4y + $r4t - 0.3}] 10.4 [expr {$r4y + $r4t + 0.3}]
wire pg 4 9.8 [expr {$r4y + $r4t - 0.3}] 10.4 [expr {$t_pg + 0.5}]
wire g1 4 1.95 [expr {$t_g1 - 0.5}] 2.55 [expr {$y5r - $ft + 0.3}]
wire out 4 6.95 [expr {$t_out - 0.5}] 7.55 [expr {$y6r - $lt + 0.3}]
# avdd and avss: the left tie lanes reach the slot lanes on metal3 strips along the top and bottom edges
set ya [expr {$ytop - 0.25}]
wire avdd 4 1.95 [expr {$y5r + $ft - 0.3}] 2.55 $ytop
wire avdd 4 6.95 [expr {$y6r + $lt - 0.3}] 7.55 $ytop
wire avdd 3 1.7 [expr {$ya - 0.15}] 24.45 [expr {$ya + 0.15}]
wire avss 3 16.45 0.3 20.95 0.5

crossings
paint_vias

# ---- ports, in the schematic's order
set ym [expr {($y1 + $y2) / 2.0}]
pin in 4 11.2 [expr {$ym - 0.5}] 16.0 [expr {$ym + 0.5}] 1
pin out 5 0.3 [expr {$t_out - 0.15}] 1.0 [expr {$t_out + 0.15}] 2
pin vbp 4 0.7 [expr {$rby - $rt - 0.3}] 1.3 [expr {$rby - $rt + 0.3}] 3
rect m4 9.4 0.3 10.2 1.5
pin vbpc 4 9.4 0.3 10.2 1.5 4
pin vbn 4 3.2 [expr {$rby - $rt - 0.3}] 3.8 [expr {$rby - $rt + 0.3}] 5
pin vbnc 4 5.7 [expr {$rby - $rt - 0.3}] 6.3 [expr {$rby - $rt + 0.3}] 6
pin avdd 3 1.7 [expr {$ya - 0.15}] 3.0 [expr {$ya + 0.15}] 7
rect m5 [expr {$x2 + 0.4}] 0.6 [expr {$x2 + 1.4}] 1.6
pin avss 5 [expr {$x2 + 0.4}] 0.6 [expr {$x2 + 1.4}] 1.6 8

select top cell
puts "sabit_preamp: [box width] x [box height] um"
gds_out [file join $out sabit_preamp.gds]
quit -noprompt
