# SABIT bias layout

# Writes build/layout/sabit_bias.gds. Units um. Rows from the bottom: A1, the NMOS mirror, Mn1 and Mns1
# as one array of 1u/1u fingers on shared sources (Mn1 the left end finger, a dummy at each end); A2,
# the cascodes, Mnc1 above Mn1 and Mnsc's twelve fingers beside it, each between dummies; C, the PMOS
# stack, Mp1 and Mpc1 interleaved on shared xp strips (Mp1 Mpc1 Mpc1 Mp1 three times, a dummy at each
# end), and Mpg. The rppd resistors stand right of the rows as 10 um segments in series: R2 (two), Rn
# (seven), then Ri. Metal3 straps run across each array, metal4 lanes up the rows, metal5 tracks across
# them to the resistors.
# Mn1 and Mnc1 each have one finger: Mn1's drain xn can only be the mirror array's end strip (its end
# dummy on xn), and Mnc1, which shares no net with a Mnsc strip, has a diffusion of its own.

# device table: finger width w, length l (as the schematic's w/ng and l)
array set dev {
    MIR  {w 1 l 1}
    NC1  {w 1 l 1}
    NSC  {w 1 l 1 nf 12}
    PST  {w 2 l 1}
    MPG  {w 2 l 8}
    RSEG {w 0.5 l 10}
    RI   {w 0.5 l 2}
}
# Mnc1: dummy (xn), Mnc1, dummy (vbn)
set nc1_strips {xn xn vbn vbn}
set nc1_gates  {xn vbnc vbn}
# mirror: dummy (xn), Mn1, Mns1 x 6 on shared avss sources, dummy (avss)
set mir_strips {xn xn avss xs avss xs avss xs avss avss}
set mir_gates  {xn vbn vbn vbn vbn vbn vbn vbn avss}
# PMOS stack: dummy, (Mp1 Mpc1 Mpc1 Mp1) x 3, dummy
set pst_strips {avdd avdd xp vbp xp avdd xp vbp xp avdd xp vbp xp avdd avdd}
set pst_gates  {avdd vbp vbpc vbpc vbp vbp vbpc vbpc vbp vbp vbpc vbpc vbp avdd}
# resistor segments from the left: bottom net, top net
set rsegs {
    RSEG avss r2m   RSEG vbpc r2m
    RSEG vbn n1     RSEG n2 n1     RSEG n2 n3     RSEG n4 n3
    RSEG n4 n5      RSEG n6 n5     RSEG n6 vbnc
    RI   iref vbnc
}

source [file join [file dirname [info script]] draw.tcl]
set out [start_cell sabit_bias]

proc rx {nf name} {return [expr {$nf * ([d $name l] + 0.38) / 2.0 + 0.66}]}
proc ry {name} {return [expr {[d $name w] / 2.0 + 0.74}]}
proc gy {name} {return [expr {[d $name w] / 2.0 + 0.22}]}
set XL 1.0
set G 0.4
array set ::sext {xmpg 0.3}

# ---- row A1: the mirror
set yA1 [expr {0.5 + [ry MIR]}]
set nm [expr {[llength $mir_strips] - 1}]
set bm [mos xmir sg13_lv_nmos [d MIR w] [d MIR l] $nm [expr {$XL + [rx $nm MIR]}] $yA1 $mir_gates $mir_strips {avss {xn xs}}]
# ---- row A2: Mnc1, then Mnsc
set yA2 [expr {[lindex $bm 3] + $G + [ry NSC]}]
set b1 [mos xmnc1 sg13_lv_nmos [d NC1 w] [d NC1 l] 3 [expr {$XL + [rx 3 NC1]}] $yA2 $nc1_gates $nc1_strips {xn vbn}]
set ns [expr {[d NSC nf] + 2}]
set sst [list xs]
set sga [list xs]
for {set i 0} {$i <= [d NSC nf]} {incr i} {lappend sst [expr {$i % 2 ? "vbp" : "xs"}]}
for {set i 0} {$i < [d NSC nf]} {incr i} {lappend sga vbnc}
lappend sst xs
lappend sga xs
set bs [mos xmnsc sg13_lv_nmos [d NSC w] [d NSC l] $ns [expr {[lindex $b1 2] + $G + [rx $ns NSC]}] $yA2 $sga $sst {xs vbp}]
set yA2t [lindex $bs 3]
# ---- row C: the PMOS stack and Mpg (n-well on avdd, 1.5 um clear of the NMOS rings)
set nwC [expr {$yA2t + 1.5}]
set yC [expr {$nwC + 0.31 + [ry PST]}]
set np [expr {[llength $pst_strips] - 1}]
set bp [mos xpst sg13_lv_pmos [d PST w] [d PST l] $np [expr {$XL + [rx $np PST]}] $yC $pst_gates $pst_strips {avdd xp vbp}]
set bg [mos xmpg sg13_lv_pmos [d MPG w] [d MPG l] 1 [expr {[lindex $bp 2] + $G + [rx 1 MPG]}] $yC vbpc {avdd vbpc}]
set ytop [expr {[lindex $bp 3] + 0.31}]
rect nwell [expr {$XL - 0.31}] $nwC [expr {[lindex $bg 2] + 0.31}] $ytop

# ---- resistors: segments 2.5 um apart, their rings' bottoms at ybr, tops level
set XR [expr {[lindex $bg 2] + 0.31 + 1.5 + 0.81}]
set ybr 0.2
set hseg [expr {[d RSEG l] + 1.98}]
set rs {}
set i 0
foreach {name nb nt} $rsegs {
    set x [expr {$XR + 2.5 * $i}]
    set l [d $name l]
    set cy [expr {$ybr + $hseg - 0.99 - $l / 2.0}]
    res xr$i rppd [d $name w] $l $x $cy $nt $nb
    lappend rs [list $x [expr {$cy - $l / 2.0 - 0.24}] [expr {$cy + $l / 2.0 + 0.24}] $nb $nt $cy]
    incr i
}
# series joins on metal3 between neighbours' ends of one net
for {set i 0} {$i < [llength $rs] - 1} {incr i} {
    lassign [lindex $rs $i] x yb yt nb nt
    lassign [lindex $rs [expr {$i + 1}]] x2 yb2 yt2 nb2 nt2
    if {$nb eq $nb2} {wire $nb 3 $x [expr {$yb - 0.3}] $x2 [expr {$yb + 0.3}]}
    if {$nt eq $nt2} {wire $nt 3 $x [expr {$yt - 0.3}] $x2 [expr {$yt + 0.3}]}
}
proc rseg {i} {return [lindex $::rs $i]}

# ---- metal3 joins
# vbnc: Mnc1's gate to Mnsc's gates
set yc [expr {$yA2 + [gy NC1]}]
set xg [expr {[lindex $b1 0] + 0.66 + 1.5 * ([d NC1 l] + 0.38)}]
wire vbnc 3 [expr {$xg - 0.25}] [expr {$yc - 0.13}] [expr {[lindex $bs 0] + 0.66 + 1.5 * ([d NSC l] + 0.38)}] [expr {$yc + 0.13}]
# vbpc: the stack's Mpc1 gates to Mpg's gate
set yc [expr {$yC - [gy PST]}]
set xg [expr {[lindex $bp 0] + 0.66 + ($np - 2.5) * ([d PST l] + 0.38) + 0.25}]
wire vbpc 3 [expr {$xg - 0.3}] [expr {$yc - 0.13}] [expr {[lindex $bg 0] + 0.66}] [expr {$yc + 0.13}]
# avdd: the stack's source strap to Mpg's source
lassign $::strap(xpst,avdd) a b c e
wire avdd 3 $c $b [lindex $::strap(xmpg,avdd) 0] $e

# ---- metal1: rings joined along each row and up the left side; the resistor rings across and to A2's
set xs [expr {$XL + 0.15}]
rect m1 [expr {$xs - 0.08}] $yA1 [expr {$xs + 0.08}] $yA2
foreach {a b y} [list $b1 $bs $yA2 $bp $bg $yC] {
    rect m1 [expr {[lindex $a 2] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $b 0] + 0.15}] [expr {$y + 0.15}]
}
set ym [expr {$yA2 + 0.3}]
rect m1 [expr {[lindex $bs 2] - 0.15}] [expr {$ym - 0.15}] [expr {$XR + 2.5 * 8 + 0.73}] [expr {$ym + 0.15}]
lassign [rseg 9] x yb yt nb nt cyi
rect m1 [expr {$XR + 2.5 * 8 + 0.73}] [expr {$cyi - 0.15}] [expr {$x - 0.73}] [expr {$cyi + 0.15}]
# ring ties to the left lanes: via1 and via2 on the left ring side, metal3 to the lane
foreach {net y h} [list avss $yA1 0.25 avss $yA2 0.25 avdd $yC [expr {[d PST w] / 2.0 - 0.6}]] {
    rect m1 [expr {$xs - 0.15}] [expr {$y - $h}] [expr {$xs + 0.15}] [expr {$y + $h}]
    rect m2 [expr {$xs - 0.15}] [expr {$y - $h}] [expr {$xs + 0.15}] [expr {$y + $h}]
    wire $net 3 [expr {$XL - 0.4}] [expr {$y - $h}] [expr {$xs + 0.11}] [expr {$y + $h}]
    via via1 [expr {$xs - 0.1}] [expr {$y - $h + 0.06}] [expr {$xs + 0.1}] [expr {$y + $h - 0.06}]
    via via2 [expr {$xs - 0.1}] [expr {$y - $h + 0.06}] [expr {$xs + 0.1}] [expr {$y + $h - 0.06}]
}

# ---- metal5 tracks (net, y)
set tracks [dict create avss 0.2 vbn [expr {$yA2t + 0.15}] vbnc [expr {$yA2t + 0.75}] vbpc [expr {$nwC + 0.05}]]
proc tk {n} {return [dict get $::tracks $n]}
# ---- metal4 lanes: net, x from, x to, y from, y to
set yA2b [expr {$yA2 - 0.6}]
set yAg [expr {$yA1 + [gy MIR] - 0.33}]
set ysk [expr {$yA2 + [gy NSC] + 0.33}]
lassign [rseg 0] xr0 yb0
lassign [rseg 1] xr1 yb1
lassign [rseg 2] xr2 yb2
lassign [rseg 8] xr8 yb8 yt8
lassign [rseg 9] xr9 yb9
set x0 [expr {$XL - 0.55}]
foreach {net a b c e} [list \
        avss $x0 [expr {$XL + 0.6}] 0.2 [expr {$yA2 + 0.6}] \
        avdd $x0 [expr {$XL + 0.9}] [expr {$nwC + 0.2}] $ytop \
        xn 2.05 2.65 $yA1 [expr {$yA2 - 0.05}] \
        vbnc 3.43 4.03 [expr {$ysk - 0.66}] $ytop \
        vbn 4.6 5.2 $yAg $ytop \
        xs 9.0 9.6 $yA1 [expr {$yA2 - 0.05}] \
        vbp 11.0 11.6 $yA2b $ytop \
        avss 13.3 13.9 0.2 $yA1 \
        vbpc [expr {[lindex $::strap(xmpg,vbpc) 0]}] [expr {[lindex $::strap(xmpg,vbpc) 2]}] [expr {[tk vbpc] - 0.1}] $ytop \
        avss [expr {$xr0 - 0.3}] [expr {$xr0 + 0.3}] 0.2 [expr {$yb0 + 0.3}] \
        vbpc [expr {$xr1 - 0.3}] [expr {$xr1 + 0.3}] [expr {$yb1 - 0.3}] [expr {[tk vbpc] + 0.4}] \
        vbn [expr {$xr2 - 0.3}] [expr {$xr2 + 0.3}] [expr {$yb2 - 0.3}] [expr {[tk vbn] + 0.4}] \
        vbnc [expr {$xr8 - 0.3}] [expr {$xr8 + 0.3}] [expr {[tk vbnc] - 0.1}] [expr {$yt8 + 0.3}] \
        iref [expr {$xr9 - 0.3}] [expr {$xr9 + 0.3}] 0.2 [expr {$yb9 + 0.3}]] {
    wire $net 4 $a $c $b $e
}
foreach {n x1 x2} [list avss $x0 [expr {$xr0 + 0.3}] vbn 4.6 [expr {$xr2 + 0.3}] \
        vbnc 3.43 [expr {$xr8 + 0.3}] vbpc [lindex $::strap(xmpg,vbpc) 0] [expr {$xr1 + 0.3}]] {
    set t [tk $n]
    wire $n 5 $x1 $t $x2 [expr {$t + 0.3}]
}

crossings
paint_vias

# ---- ports, in the schematic's order
set yp [expr {$ytop - 0.8}]
pin iref 4 [expr {$xr9 - 0.3}] 0.2 [expr {$xr9 + 0.3}] 1.0 1
pin vbp 4 11.0 $yp 11.6 $ytop 2
pin vbpc 4 [lindex $::strap(xmpg,vbpc) 0] $yp [lindex $::strap(xmpg,vbpc) 2] $ytop 3
pin vbn 4 4.6 $yp 5.2 $ytop 4
pin vbnc 4 3.43 $yp 4.03 $ytop 5
pin avdd 4 $x0 $yp [expr {$XL + 0.9}] $ytop 6
pin avss 4 $x0 0.2 [expr {$XL + 0.6}] 1.0 7

select top cell
puts "sabit_bias: [box width] x [box height] um"
gds_out [file join $out sabit_bias.gds]
quit -noprompt
