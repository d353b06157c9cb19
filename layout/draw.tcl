# Core layout: placing the kit's devices, straps, lanes and vias

# Units are um (the kit's magicrc sets "units microns"); every coordinate is snapped to the 5 nm grid.
# Layers: devices carry metal1 and metal2 (the kit's generators); metal3 runs across a device (straps),
# metal4 along the core (lanes), metal5 in the routing band and as MIM bottom plates, TopMetal1 on MIM tops.

set ::shapes {}
set ::markers {}
set ::vias {}

# a new top cell in Magic; returns the output folder (LAYOUT_OUT, or build/layout)
proc start_cell {top} {
    set ::top $top
    set out [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]
    file mkdir $out
    cellname rename (UNNAMED) $top
    load $top
    return $out
}

# a size from the device table at the top of a cell's script
proc d {name key} {return [dict get $::dev($name) $key]}

proc snap {v} {return [expr {round($v * 200) / 200.0}]}

# a rectangle of one layer
proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# a conductor of a net on metal N (3 strap, 4 lane, 5 track or MIM plate); vias to the metal above or
# below are placed where two of one net cross
proc wire {net level x1 y1 x2 y2} {
    set x1 [snap $x1]; set y1 [snap $y1]; set x2 [snap $x2]; set y2 [snap $y2]
    lappend ::shapes [list $net $level $x1 $y1 $x2 $y2]
    if {$level <= 5} {rect m$level $x1 $y1 $x2 $y2}
}

# a via drawn after all metal, since metal painted later would replace it
proc via {type x1 y1 x2 y2} {lappend ::vias [list $type [snap $x1] [snap $y1] [snap $x2] [snap $y2]]}

# a kit device from its generator, its origin placed at (x, y)
proc device {inst type x y params {orient {}}} {
    set p [sg13g2::${type}_check [dict merge [sg13g2::${type}_defaults] $params]]
    set cell [magic::gencell_makecell sg13g2::$type {*}$p]
    load $::top
    box values $x $y $x $y
    if {$orient eq ""} {
        getcell $cell child 0 0 parent $x $y
    } else {
        getcell $cell $orient child 0 0 parent $x $y
    }
    identify $inst
}

# A MOS array: nf fingers of w x l, centred at (cx, cy), bulk ring on the generator's guard ring.
# gates: one net (gates joined by the generator) or a net per finger; strips: a net per source/drain
# strip, nf + 1 of them, from the left. Each strip net gets a metal3 strap over the diffusion, in the
# order given from the bottom (default: first seen first); a slot that lists several nets is cut into
# pieces, one over each run of a net's strips. Each gate net gets a strap over its gate contacts.
# Returns the ring's outer box.
proc mos {inst type w l nf cx cy gates strips {order {}}} {
    if {[llength $strips] != $nf + 1} {error "$inst: [llength $strips] strips for $nf fingers"}
    set joined [expr {[llength $gates] == 1}]
    if {!$joined && [llength $gates] != $nf} {error "$inst: [llength $gates] gates for $nf fingers"}
    # via1 on each strip cut short so that its metal2 clears the gate contacts' metal2 by 0.21
    if {$l < 0.42 && $w >= 0.58} {set cv [expr {$w - 0.36}]} else {set cv [expr {$w - 0.15}]}
    set cov [expr {min(100, int(100 * ($w - 0.36) / $cv))}]
    set hs [expr {$cv * $cov / 200.0 + 0.045}]
    device $inst $type $cx $cy [list w $w l $l nf $nf guard 1 conn_gates $joined doports 0 viasrc $cov viadrn $cov]
    set p [expr {$l + 0.38}]
    set x0 [expr {$cx - $nf * $p / 2.0}]
    # metal3 straps stay 0.24 clear of the gate straps, and within the strips' metal2
    set ymax [expr {min($w / 2.0 - 0.15, $hs - 0.005)}]
    if {$order eq ""} {
        foreach n $strips {if {$n ni $order} {lappend order $n}}
    }
    set k [llength $order]
    set h [expr {(2 * $ymax - ($k - 1) * 0.25) / $k}]
    if {$h < 0.2} {error "$inst: straps of $h um"}
    set y [expr {$cy - $ymax}]
    foreach slot $order {
        set runs {}
        set run {}
        for {set i 0} {$i <= $nf} {incr i} {
            set n [lindex $strips $i]
            if {$n ni $slot} continue
            if {$run ne "" && [lindex $run 0] ne $n} {lappend runs $run; set run {}}
            if {$run eq ""} {set run [list $n]}
            lappend run [expr {$x0 + $i * $p}]
        }
        if {$run ne ""} {lappend runs $run}
        foreach run $runs {
            set n [lindex $run 0]
            set xs [lrange $run 1 end]
            # ::sext($inst): a longer reach past the end strips, for lanes beside a lone strip
            set e0 [expr {[info exists ::sext($inst)] ? $::sext($inst) : 0.15}]
            set e [expr {max($e0, (0.15 / $h - ([lindex $xs end] - [lindex $xs 0])) / 2.0)}]
            set ::strap($inst,$n) [list [expr {[lindex $xs 0] - $e}] $y [expr {[lindex $xs end] + $e}] [expr {$y + $h}]]
            wire $n 3 {*}$::strap($inst,$n)
            foreach x $xs {
                rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + $h}]
                via via2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + $h}]
            }
        }
        set y [expr {$y + $h + 0.25}]
    }
    set gy [expr {$w / 2.0 + 0.22}]
    if {$joined} {
        # ::gext($inst): metal3 added outwards on the gate straps (for low-resistance gate lines)
        set ge [expr {[info exists ::gext($inst)] ? $::gext($inst) : 0}]
        foreach s {1 -1} {
            set yc [expr {$cy + $s * $gy}]
            set y1 [expr {$yc - $s * 0.13}]
            set y2 [expr {$yc + $s * (0.13 + $ge)}]
            wire $gates 3 [expr {$x0 - 0.15}] [expr {min($y1, $y2)}] [expr {$x0 + $nf * $p + 0.15}] [expr {max($y1, $y2)}]
            via via2 [expr {$x0 + 0.05}] [expr {$yc - 0.1}] [expr {$x0 + $nf * $p - 0.05}] [expr {$yc + 0.1}]
        }
    } else {
        # each gate net on the top or the bottom contacts, so that straps on one side do not overlap
        set cw [expr {max(0.2, $l >= 0.42 ? $l - 0.22 : $l - 0.14)}]
        set ext [expr {max(0.375, 0.15 / $cw - 0.145)}]
        # an end dummy whose gate net is its outer strip's is tied there on metal2
        set ties {}
        if {[lindex $gates 0] eq [lindex $strips 0]} {lappend ties 0}
        if {[lindex $gates end] eq [lindex $strips end]} {lappend ties [expr {$nf - 1}]}
        foreach i $ties {
            set xg [expr {$x0 + ($i + 0.5) * $p}]
            set xs [expr {$i == 0 ? $x0 : $x0 + $nf * $p}]
            set yc [expr {$cy + $gy}]
            rect m2 [expr {$xs - 0.1}] [expr {$cy + $hs - 0.2}] [expr {$xs + 0.1}] [expr {$yc + 0.145}]
            rect m2 [expr {min($xs - 0.1, $xg - $cw / 2.0)}] [expr {$yc - 0.145}] [expr {max($xs + 0.1, $xg + $cw / 2.0)}] [expr {$yc + 0.145}]
        }
        set nets {}
        set i 0
        foreach n $gates {if {$n ni $nets && $i ni $ties} {lappend nets $n}; incr i}
        set taken {1 {} -1 {}}
        foreach n $nets {
            set is {}
            foreach i [lsearch -all $gates $n] {if {$i ni $ties} {lappend is $i}}
            set a [expr {$x0 + ([lindex $is 0] + 0.5) * $p - 0.25}]
            set b [expr {$x0 + ([lindex $is end] + 0.5) * $p + 0.25}]
            set side ""
            foreach s {1 -1} {
                set free 1
                foreach {c d} [dict get $taken $s] {if {$a < $d + 0.25 && $c < $b + 0.25} {set free 0}}
                if {$free} {set side $s; break}
            }
            if {$side eq ""} {error "$inst: no side for gate net $n"}
            dict lappend taken $side $a $b
            set yc [expr {$cy + $side * $gy}]
            wire $n 3 $a [expr {$yc - 0.13}] $b [expr {$yc + 0.13}]
            foreach i $is {
                set x [expr {$x0 + ($i + 0.5) * $p}]
                via via2 [expr {$x - 0.1}] [expr {$yc - 0.1}] [expr {$x + 0.1}] [expr {$yc + 0.1}]
            }
        }
        # every gate contact's metal2 grown outwards to the minimum area
        for {set i 0} {$i < $nf} {incr i} {
            set x [expr {$x0 + ($i + 0.5) * $p}]
            foreach s {1 -1} {
                set y1 [expr {$cy + $s * ($gy - 0.145)}]
                set y2 [expr {$cy + $s * ($gy + $ext)}]
                rect m2 [expr {$x - $cw / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $cw / 2.0}] [expr {max($y1, $y2)}]
            }
        }
    }
    set rx [expr {$nf * $p / 2.0 + 0.66}]
    set ry [expr {$w / 2.0 + 0.74}]
    return [list [expr {$cx - $rx}] [expr {$cy - $ry}] [expr {$cx + $rx}] [expr {$cy + $ry}]]
}

# A vertical poly resistor centred at (cx, cy), l long, terminals a (top) and b (bottom) as metal3
# pads on the generator's metal2 pads; bulk ring from the generator.
proc res {inst type w l cx cy a b} {
    device $inst $type $cx $cy [list w $w l $l bar 0 doports 0]
    # the markers that Magic leaves out of the GDS: EXTBlock on both, nSD on rhigh (0.18 past the poly)
    set box [list [expr {$cx - $w / 2.0 - 0.18}] [expr {$cy - $l / 2.0 - 0.62}] [expr {$cx + $w / 2.0 + 0.18}] [expr {$cy + $l / 2.0 + 0.62}]]
    lappend ::markers [list 111 0 {*}$box]
    if {$type eq "rhigh"} {lappend ::markers [list 7 0 {*}$box]}
    # the generator's metal2 terminal pads sit l / 2 + 0.24 from the centre
    set t [expr {$l / 2.0 + 0.24}]
    foreach {n s} [list $a 1 $b -1] {
        set y [expr {$cy + $s * $t}]
        wire $n 3 [expr {$cx - 0.3}] [expr {$y - 0.3}] [expr {$cx + 0.3}] [expr {$y + 0.3}]
        rect m2 [expr {$cx - 0.18}] [expr {$y - 0.22}] [expr {$cx + 0.18}] [expr {$y + 0.22}]
        via via2 [expr {$cx - 0.1}] [expr {$y - 0.1}] [expr {$cx + 0.1}] [expr {$y + 0.1}]
    }
}

# A MIM of w x w with its lower left at (x, y): bottom plate (metal5) on net bot; top plate on net top,
# carried by a TopMetal1 strip at x = tx (over the MIM) to a via onto the metal5 track at y = ty
# (no strip when tx is empty: the top is joined on TopMetal1 by the caller)
proc mim {inst w x y top bot {tx {}} {ty {}}} {
    device $inst cap_cmim [expr {$x + $w / 2.0 + 0.6}] [expr {$y + $w / 2.0 + 0.6}] [list w $w l $w doports 0]
    lappend ::shapes [list $bot 5 [snap $x] [snap $y] [snap [expr {$x + $w + 1.2}]] [snap [expr {$y + $w + 1.2}]]]
    if {$tx eq ""} return
    set cy [expr {$y + $w / 2.0 + 0.6}]
    rect m6 [expr {$tx - 0.82}] [expr {min($ty - 0.82, $cy)}] [expr {$tx + 0.82}] [expr {max($ty + 0.82, $cy)}]
    via via5 [expr {$tx - 0.31}] [expr {$ty - 0.31}] [expr {$tx + 0.31}] [expr {$ty + 0.31}]
}

# vias wherever a lane (metal4) crosses a strap (metal3) or a track or plate (metal5) of its own net,
# held 0.05 inside each along the lane's width so that both metals have their end caps
proc crossings {} {
    foreach a $::shapes {
        lassign $a n la ax1 ay1 ax2 ay2
        if {$la != 4} continue
        foreach b $::shapes {
            lassign $b m lb bx1 by1 bx2 by2
            if {$m ne $n || ($lb != 3 && $lb != 5)} continue
            set x1 [expr {max($ax1, $bx1)}]; set x2 [expr {min($ax2, $bx2)}]
            set y1 [expr {max($ay1, $by1)}]; set y2 [expr {min($ay2, $by2)}]
            if {$lb == 3} {set type via3} else {set type via4}
            # a vertical lane: shrink across it; a crossing shorter than one cut is left out
            if {$ax2 - $ax1 < $ay2 - $ay1} {
                set x1 [expr {$x1 + 0.05}]; set x2 [expr {$x2 - 0.05}]
            } else {
                set y1 [expr {$y1 + 0.05}]; set y2 [expr {$y2 - 0.05}]
            }
            if {$x2 - $x1 >= 0.199 && $y2 - $y1 >= 0.199} {via $type $x1 $y1 $x2 $y2}
        }
    }
}

proc paint_vias {} {
    foreach v $::vias {
        lassign $v t x1 y1 x2 y2
        box values $x1 $y1 $x2 $y2
        paint $t
    }
}

# a port: a label on metal N of the top cell
proc pin {net level x1 y1 x2 y2 n} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $net c m$level
    port make $n
}

# Write the top cell to GDS and add the marker rectangles (::markers: layer datatype x1 y1 x2 y2 in um)
# to its structure, before its ENDSTR record.
proc gds_out {path} {
    gds write $path
    set f [open $path rb]
    set data [read $f]
    close $f
    set pos 0
    set top -1
    set scale 0
    while {$pos < [string length $data]} {
        binary scan $data @${pos}Sucuc len type dt
        if {$len < 4} {error "$path: bad record at $pos"}
        if {$type == 0x03} {
            # UNITS: the second real is the database unit in metres
            binary scan $data @[expr {$pos + 12}]cucu7 e bytes
            set m 0.0
            foreach b $bytes {set m [expr {$m * 256 + $b}]}
            set m [expr {$m / 72057594037927936.0}]
            set scale [expr {$m * pow(16, ($e & 0x7f) - 64) * 1e6}]
        }
        if {$type == 0x06} {
            set name [string trimright [string range $data [expr {$pos + 4}] [expr {$pos + $len - 1}]] "\0"]
            if {$name eq $::top} {set top 1}
        }
        if {$type == 0x07 && $top == 1} break
        incr pos $len
    }
    if {$top != 1 || $scale <= 0} {error "$path: no structure $::top or no units"}
    set add ""
    foreach m $::markers {
        lassign $m layer dtype x1 y1 x2 y2
        set xy {}
        foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
            lappend xy [expr {round($x / $scale)}] [expr {round($y / $scale)}]
        }
        append add [binary format SccSccSSccSSccI* 4 8 0 6 13 2 $layer 6 14 2 $dtype 44 16 3 $xy]
        append add [binary format Scc 4 17 0]
    }
    set f [open $path wb]
    puts -nonewline $f [string range $data 0 [expr {$pos - 1}]]$add[string range $data $pos end]
    close $f
}
