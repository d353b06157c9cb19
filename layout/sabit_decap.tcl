# SABIT decoupling layout

# Writes build/layout/sabit_decap.gds. Units um. Two rows of 70 x 70 um MIMs (the MIM's largest area
# is 75 x 75 um) with the damper's rppd in the band between them. Pad row (top): Cd8, Ca1-Ca4, Cdd1,
# Cdd2; far row (bottom): Cd1-Cd7. Bottom plates on metal5: avss under Cd and Ca, one sheet with the
# band; dvss under Cdd. Tops joined on TopMetal1: avdd over Ca, dm over Cd (far row, Cd8 through a strip
# across the band), dvdd over Cdd. Rd runs across the band, its top head under the avdd sheet and its
# bottom head under the dm sheet, each head reached by a full stack from metal1 to TopMetal1. The
# ports lie along the top edge, the pad side.

# Series resistance of the drawn wiring (the kit's values: metal1 0.110, metal2-5 0.088, TopMetal1
# 0.018 ohm/sq; via1-4 9, TopVia1 2.2 ohm a cut; wcs 0.135, 0.103, 0.021 ohm/sq, 20 and 4 ohm). Rd's
# 9.55 ohm (8.77 bcs, 10.33 wcs) holds its heads and their contacts; the wiring starts on the heads'
# metal1. A head's stack: metal1 from the contact row into 1,665 via1 cuts (a distributed line, ~3 um
# deep), 1,680 cuts each of via2-4 and 512 of TopVia1 over 54 x 7.3 um. By hand, current shared
# equally by the MIMs of a group, from the ports on the top edge:
#   path                                                  typ      wcs
#   Rd's two head stacks, metal1 to TopMetal1             0.072    0.140 ohm
#   avdd: port through Ca's sheet to Rd                   0.016    0.019 ohm
#   dm: Rd into the Cd sheet, to the eight tops           0.017    0.020 ohm
#   avss: the Cd plates to the port (metal5, band)        0.034    0.040 ohm
#   in series with Rd                                     0.14     0.22 ohm  (1.5 %, 2.1 %)
#   in series with Ca (avdd and avss)                     0.01     0.01 ohm
# Magic's resistance extraction (parasitics "rc", which signoff/sabit_decap.toml simulates; typ):
# 0.42 ohm with Rd, the heads' contacts among it (117 a head at 15 ohm, 0.26 ohm), which the rppd
# model then leaves out of its heads (postsim: 4.5 ohm um a head, 0.225 ohm): the damper is 9.74 ohm
# against the schematic's 9.55, +0.19 ohm (2.0 %); 0.024 ohm with Ca, 0.027 ohm with Cdd.

source [file join [file dirname [info script]] draw.tcl]
set out [start_cell sabit_decap]

# device table
array set dev {
    C  {w 70}
    RD {w 40 l 1.2}
}
set cw [d C w]
# a MIM's footprint: its metal5 plate, 0.6 past the MIM on each side
set F [expr {$cw + 1.2}]

# ---- far row: Cd1-Cd7, one dm top sheet and one avss plate (71.0 pitch: plates overlap)
set yf 0.3
set xf {}
for {set k 0} {$k < 7} {incr k} {lappend xf [expr {0.3 + 71.0 * $k}]}
# ---- pad row: Cd8 | Ca1-Ca4 | Cdd1 Cdd2; 71.8 and 72.0 where the top nets change (TopMetal1 1.64 apart)
# and at the avss-dvss plate edge (metal5 0.8 apart)
set xt [list 0.3 72.1 142.7 213.3 283.9 355.9 426.5]
# ---- the band: Rd's heads and stacks reach 8.0 either side of its centre; the plates stay 0.6 clear
set hs 8.0
set hx 27.0
set yr [expr {$yf + $F + 0.6 + $hs}]
set yt [expr {$yr + $hs + 0.6}]
# Rd under the middle of Ca1-Ca4
set xr [expr {([lindex $xt 1] + 0.6 + [lindex $xt 4] + 0.6 + $cw) / 2.0}]

# a MIM of w x w with its footprint's lower left at (x, y), top plate on net top, bottom plate (metal5)
# on net bot. The kit's cap_cmim generator stops at 30 um (wmax, lmax); the deck's bound is the MIM's
# area (MIM.g, 5625 um^2: 75 x 75 um), which the generator's cap_rfcmim takes as its limit, so the
# limits are given here as 75 um
proc cmim {inst w x y top bot} {
    device $inst cap_cmim [expr {$x + $w / 2.0 + 0.6}] [expr {$y + $w / 2.0 + 0.6}] [list w $w l $w wmax 75 lmax 75 doports 0]
    lappend ::shapes [list $bot 5 [snap $x] [snap $y] [snap [expr {$x + $w + 1.2}]] [snap [expr {$y + $w + 1.2}]]]
}

foreach k {0 1 2 3 4 5 6} n {1 2 3 4 5 6 7} {
    cmim xcd$n $cw [lindex $xf $k] $yf dm avss
}
cmim xcd8 $cw [lindex $xt 0] $yt dm avss
foreach k {1 2 3 4} n {1 2 3 4} {
    cmim xca$n $cw [lindex $xt $k] $yt avdd avss
}
foreach k {5 6} n {1 2} {
    cmim xcdd$n $cw [lindex $xt $k] $yt dvdd dvss
}

# ---- Rd: rppd 40 x 1.2 um across the band; its guard ring pushed out (end and side spacing) so that
# each head's metal1 can grow into a 54 x 7.3 um sheet under a via array
set rw [d RD w]
set rl [d RD l]
device xrd rppd $xr $yr [list w $rw l $rl bar 0 doports 0 end_spacing [expr {$hs - 0.43}] res_diff_spacing 8.92]
lappend ::markers [list 111 0 [expr {$xr - $rw / 2.0 - 0.18}] [expr {$yr - $rl / 2.0 - 0.62}] [expr {$xr + $rw / 2.0 + 0.18}] [expr {$yr + $rl / 2.0 + 0.62}]]

# the span from u0 to u1 off Rd's centre, on side s (1 above, -1 below)
proc span {s u0 u1} {
    set y0 [expr {$::yr + $s * $u0}]
    set y1 [expr {$::yr + $s * $u1}]
    return [list [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]]
}
# a head's stack from metal1 to TopMetal1: s = 1 top head (avdd), -1 bottom head (dm). The generator's
# head metal1 starts 0.695 from the centre, and its row of via1 cuts ends 0.935 from it
proc head_stack {net s} {
    global xr hs hx
    set a [expr {$xr - $hx}]
    set b [expr {$xr + $hx}]
    lassign [span $s 0.695 $hs] y0 y1
    rect m1 $a $y0 $b $y1
    lassign [span $s 0.7 $hs] y0 y1
    foreach m {m2 m3 m4 m5} {rect $m $a $y0 $b $y1}
    lappend ::shapes [list $net 5 $a $y0 $b $y1]
    # via1 clear of the generator's row (0.29, the array spacing); via2-4 over the whole sheet
    lassign [span $s 1.3 [expr {$hs - 0.1}]] y0 y1
    via via1 [expr {$a + 0.1}] $y0 [expr {$b - 0.1}] $y1
    lassign [span $s 0.75 [expr {$hs - 0.1}]] y0 y1
    foreach v {via2 via3 via4} {via $v [expr {$a + 0.1}] $y0 [expr {$b - 0.1}] $y1}
    # TopVia1: the TopMetal1 sheets of the two heads stop 0.82 from the centre (1.64 apart)
    lassign [span $s 1.2 $hs] y0 y1
    via via5 $a $y0 $b $y1
}
head_stack avdd 1
head_stack dm -1

# the guard ring's ties to avss: metal1 pads on its left and right sides, a stack to the band's metal5
set rxs [expr {$hx + 2.0}]
foreach s {-1 1} {
    set xi [expr {$xr + $s * ($rxs - 0.08)}]
    set xo [expr {$xr + $s * ($rxs + 1.6)}]
    set a [expr {min($xi, $xo)}]
    set b [expr {max($xi, $xo)}]
    set y0 [expr {$yr - $hs + 0.5}]
    set y1 [expr {$yr + $hs - 0.5}]
    foreach m {m1 m2 m3 m4} {rect $m $a $y0 $b $y1}
    foreach v {via1 via2 via3 via4} {via $v [expr {$a + 0.1}] [expr {$y0 + 0.1}] [expr {$b - 0.1}] [expr {$y1 - 0.1}]}
}

# ---- metal5: avss across the band either side of Rd's stacks (0.6 clear), under the Cdd plates only up
# to 0.6 below them; the gap between Cd8's and Ca1's plates filled
set xe4 [expr {[lindex $xt 4] + $F}]
set xe6 [expr {[lindex $xt 6] + $F}]
set yb0 [expr {$yf + $F - 0.5}]
wire avss 5 0.3 $yb0 [expr {$xr - $hx - 0.6}] [expr {$yt + 0.5}]
wire avss 5 [expr {$xr + $hx + 0.6}] $yb0 $xe4 [expr {$yt + 0.5}]
wire avss 5 [expr {$xr + $hx + 0.6}] $yb0 [expr {[lindex $xf 6] + $F}] [expr {$yt - 0.6}]
wire avss 5 [expr {0.3 + $F - 0.5}] $yt [expr {[lindex $xt 1] + 0.5}] [expr {$yt + $F}]

# ---- TopMetal1: the top sheets, each 0.8 inside its plates; the heads' extensions
set ytt [expr {$yt + 0.8}]
set ytb [expr {$yt + $F - 0.8}]
rect m6 [expr {[lindex $xt 1] + 0.8}] $ytt [expr {[lindex $xt 4] + $F - 0.8}] $ytb
rect m6 [expr {[lindex $xt 5] + 0.8}] $ytt [expr {[lindex $xt 6] + $F - 0.8}] $ytb
rect m6 [expr {[lindex $xf 0] + 0.8}] [expr {$yf + 0.8}] [expr {[lindex $xf 6] + $F - 0.8}] [expr {$yf + $F - 0.8}]
# Cd8 joined to the far row across the band
rect m6 [expr {[lindex $xt 0] + 0.8}] [expr {$yf + $F - 1.5}] [expr {[lindex $xt 0] + $F - 0.8}] [expr {$ytt + 0.7}]
rect m6 [expr {$xr - $hx - 0.5}] [expr {$yr + 0.82}] [expr {$xr + $hx + 0.5}] [expr {$ytt + 0.7}]
rect m6 [expr {$xr - $hx - 0.5}] [expr {$yf + $F - 1.5}] [expr {$xr + $hx + 0.5}] [expr {$yr - 0.82}]

paint_vias

# ---- ports along the top edge, in the schematic's order: avdd and dvdd on TopMetal1 (the sheets' top
# strips), avss and dvss on metal5 (the plates' top margin, 0.6 past the MIMs)
set yp [expr {$yt + $F}]
rect m5 0.3 [expr {$yp - 0.6}] $xe4 $yp
rect m5 [lindex $xt 5] [expr {$yp - 0.6}] $xe6 $yp
pin avdd 6 [expr {[lindex $xt 1] + 0.8}] [expr {$ytb - 1.64}] [expr {[lindex $xt 4] + $F - 0.8}] $ytb 1
pin avss 5 0.3 [expr {$yp - 0.6}] $xe4 $yp 2
pin dvdd 6 [expr {[lindex $xt 5] + 0.8}] [expr {$ytb - 1.64}] [expr {[lindex $xt 6] + $F - 0.8}] $ytb 3
pin dvss 5 [lindex $xt 5] [expr {$yp - 0.6}] $xe6 $yp 4

select top cell
puts "sabit_decap: [box width] x [box height] um"
gds_out [file join $out sabit_decap.gds]
quit -noprompt
