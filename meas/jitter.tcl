# jitter.tcl - one-photoelectron jitter as integrated noise over the slope at threshold

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval jitter {
    variable FIT_HALF_WINDOW 100e-12  ;# s
    variable FIT_MIN_POINTS  5
    variable NOISE_KEYS {vth sigma_cin_v sigma_comp_v}
    variable TOP 5
    # devices against the whole
    variable SUM_TOLERANCE 1e-3
    # input noise: the SiPM's network in the noise file, the fit's band (Hz) and its least point count
    variable NET_KEYS {sipm_ct_f pad_c_f bw_l_h bw_r_ohm}
    variable IN_BAND {10e6 300e6}
    variable IN_MIN_POINTS 10
}

proc jitter::read_noise {path} {
    variable NOISE_KEYS
    set d [read_values $path]
    foreach key $NOISE_KEYS {
        if {![dict exists $d $key]} { error "noise file $path: no value for $key" }
    }
    foreach key {sigma_cin_v sigma_comp_v} {
        if {[dict get $d $key] <= 0} {
            error "noise file $path: $key = [dict get $d $key] must be > 0"
        }
    }
    return [dict filter $d key {*}$NOISE_KEYS]
}

# the SiPM's network: dict of NET_KEYS, each > 0
proc jitter::read_network {path} {
    variable NET_KEYS
    set d [read_values $path]
    foreach key $NET_KEYS {
        if {![dict exists $d $key]} { error "noise file $path: no value for $key" }
        if {[dict get $d $key] <= 0} {
            error "noise file $path: $key = [dict get $d $key] must be > 0"
        }
    }
    return [dict filter $d key {*}$NET_KEYS]
}

# "name = number" lines -> dict
proc jitter::read_values {path} {
    if {![file exists $path]} { error "noise file not found: $path" }
    if {[catch {open $path r} fh]} { error "cannot open noise file $path: $fh" }
    set lines [split [read $fh] \n]
    close $fh
    set d [dict create]
    set n 0
    foreach line $lines {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> name value]} {
            error "noise file $path line $n: garbled line '$line' (want 'name = number')"
        }
        set x [wave::number $value]
        if {$x eq ""} {
            error "noise file $path line $n: $name = '$value' is not a finite number"
        }
        if {[dict exists $d $name]} {
            error "noise file $path line $n: $name given twice"
        }
        dict set d $name $x
    }
    return $d
}

# the cin column: v(cin) or a hierarchical v(....cin)
proc jitter::cin_name {wavefile} {
    set found [lsearch -all -inline -regexp [wave::names $wavefile] {^v\(([^()]*\.)?cin\)$}]
    if {[llength $found] == 0} {
        error "wave: $wavefile: no vector 'v(cin)' (nor v(....cin)) in its header"
    }
    if {[llength $found] > 1} {
        error "wave: $wavefile: [llength $found] cin vectors ([join $found {, }]), want one"
    }
    return [lindex $found 0]
}

# {i tc} of the first crossing of vth, which must be falling
proc jitter::first_falling {t v vth} {
    set n [llength $v]
    if {[lindex $v 0] < $vth} {
        error "swapped edge: cin starts below vth ([lindex $v 0] V < $vth V), the first crossing would be rising"
    }
    for {set i 0} {$i < $n - 1} {incr i} {
        set v0 [lindex $v $i]
        set v1 [lindex $v [expr {$i + 1}]]
        if {$v0 >= $vth && $v1 < $vth} {
            set t0 [lindex $t $i]
            set t1 [lindex $t [expr {$i + 1}]]
            set tc [expr {$t0 + ($v0 - $vth) / ($v0 - $v1) * ($t1 - $t0)}]
            return [list $i $tc]
        }
    }
    error "no falling crossing of vth = $vth V in cin (min [tcl::mathfunc::min {*}$v] V, max [tcl::mathfunc::max {*}$v] V)"
}

# least-squares dV/dt over |t - tc| <= half
proc jitter::fit_slope {t v tc {half {}} {minpts {}}} {
    variable FIT_HALF_WINDOW
    variable FIT_MIN_POINTS
    if {$half eq ""} { set half $FIT_HALF_WINDOW }
    if {$minpts eq ""} { set minpts $FIT_MIN_POINTS }
    set lo [expr {$tc - $half}]
    set hi [expr {$tc + $half}]
    if {[lindex $t 0] > $lo} {
        error "waveform starts at [lindex $t 0] s, inside the fit window around the crossing at $tc s"
    }
    if {[lindex $t end] < $hi} {
        error "truncated waveform: ends at [lindex $t end] s, inside the fit window (crossing $tc s +- $half s)"
    }
    set n 0; set st 0.0; set sv 0.0
    set ts {}; set vs {}
    foreach ti $t vi $v {
        if {$ti >= $lo && $ti <= $hi} {
            incr n
            set st [expr {$st + $ti}]; set sv [expr {$sv + $vi}]
            lappend ts $ti; lappend vs $vi
        }
    }
    if {$n < $minpts} {
        error "only $n samples within +-$half s of the crossing, need $minpts (lower the transient max step)"
    }
    set tm [expr {$st / $n}]; set vm [expr {$sv / $n}]
    set stt 0.0; set stv 0.0
    foreach ti $ts vi $vs {
        set dt [expr {$ti - $tm}]
        set stt [expr {$stt + $dt * $dt}]
        set stv [expr {$stv + $dt * ($vi - $vm)}]
    }
    return [expr {$stv / $stt}]
}

proc jitter::measure {wavefile noisefile} {
    set noise [read_noise $noisefile]
    set vth [dict get $noise vth]
    set name [cin_name $wavefile]
    set w [wave::read $wavefile [list $name]]
    set t [dict get $w time]
    set v [dict get $w $name]

    lassign [first_falling $t $v $vth] i tc
    # truncated: cin back above vth
    set back 0
    foreach vi [lrange $v [expr {$i + 1}] end] {
        if {$vi >= $vth} { set back 1; break }
    }
    if {!$back} {
        error "truncated waveform: ends at [lindex $t end] s before cin returns above vth = $vth V"
    }
    set slope [fit_slope $t $v $tc]
    if {!($slope < 0)} {
        error "slope at the falling crossing ($tc s) is $slope V/s, not negative"
    }
    set sigma_v [expr {hypot([dict get $noise sigma_cin_v], [dict get $noise sigma_comp_v])}]
    set aslope [expr {abs($slope)}]
    return [dict create \
        slope_mv_ns [expr {$aslope * 1e-6}] \
        sigma_v_uv  [expr {$sigma_v * 1e6}] \
        sigma_ps    [expr {$sigma_v / $aslope * 1e12}]]
}

# per-device noise: {total {{device rms} ...}}, largest first
proc jitter::contributors {rawfile} {
    variable SUM_TOLERANCE
    set r [wave::read_raw $rawfile]
    if {[llength [dict get $r points]] != 1} {
        error "noise totals $rawfile: [llength [dict get $r points]] points, want the one of an integrated-noise plot"
    }
    set total ""
    set entries {}
    foreach name [dict get $r names] x [lindex [dict get $r points] 0] {
        if {$name eq "v(onoise_total)"} {
            set total $x
        } elseif {[regexp {^v\(onoise_total_(.+)\)$} $name -> s]} {
            if {$x < 0} { error "noise totals $rawfile: $name = $x is negative" }
            lappend entries $s $x
        }
    }
    if {$total eq ""} {
        error "noise totals $rawfile: no v(onoise_total)"
    }
    if {[llength $entries] == 0} {
        error "noise totals $rawfile: no per-device v(onoise_total_<device>) (give .noise its points-per-summary argument)"
    }
    # mechanism: an entry's name plus '_' begins it (names may repeat)
    set known [dict create]
    foreach {s x} $entries { dict set known $s 1 }
    set own [dict create]
    set sq [dict create]
    set devices {}
    foreach {s x} $entries {
        set dev $s
        set from 0
        while {[set k [string first _ $s $from]] >= 0} {
            set p [string range $s 0 [expr {$k - 1}]]
            if {[dict exists $known $p]} { set dev $p; break }
            set from [expr {$k + 1}]
        }
        if {$dev eq $s} {
            if {[dict exists $own $s]} { error "noise totals $rawfile: v(onoise_total_$s) given twice" }
            dict set own $s $x
            lappend devices $s
        } elseif {[dict exists $sq $dev]} {
            dict set sq $dev [expr {[dict get $sq $dev] + $x * $x}]
        } else {
            dict set sq $dev [expr {$x * $x}]
        }
    }
    # split device: its mechanisms (ngspice's own OSDI total is wrong)
    set list {}
    set sum 0.0
    foreach d $devices {
        if {[dict exists $sq $d]} {
            set x [expr {sqrt([dict get $sq $d])}]
        } else {
            set x [dict get $own $d]
        }
        set sum [expr {$sum + $x * $x}]
        lappend list [list $d $x]
    }
    set sum [expr {sqrt($sum)}]
    if {abs($sum - $total) > $SUM_TOLERANCE * $total + 1e-30} {
        error "noise totals $rawfile: the devices add up to $sum, v(onoise_total) is $total"
    }
    set list [lsort -index 0 $list]
    return [list $total [lsort -real -decreasing -index 1 $list]]
}

# the SiPM's network at f: {|T|^2 |Y|^2}
#   source current i into Ct, through the bond wire (L, R) to `in`, pad Cp there:
#   T = 1 / (1 - w^2 L Ct + j w R Ct)   share of i that reaches `in` shorted
#   Y = j w Cp + j w Ct T               admittance of the source, seen from `in`
proc jitter::network_terms {net f} {
    set ct [dict get $net sipm_ct_f]
    set cp [dict get $net pad_c_f]
    set l  [dict get $net bw_l_h]
    set r  [dict get $net bw_r_ohm]
    set w [expr {2.0 * acos(-1) * $f}]
    set dr [expr {1.0 - $w * $w * $l * $ct}]
    set di [expr {$w * $r * $ct}]
    set d2 [expr {$dr * $dr + $di * $di}]
    # j w Ct / (dr + j di) = w Ct (di + j dr) / d2
    set yr [expr {$w * $ct * $di / $d2}]
    set yi [expr {$w * $cp + $w * $ct * $dr / $d2}]
    return [list [expr {1.0 / $d2}] [expr {$yr * $yr + $yi * $yi}]]
}

# series and parallel noise at `in` from the input-referred noise (A/rtHz against the SiPM current):
#   S^2 = (i_n^2 + e_n^2 |Y|^2) / |T|^2, below the bond wire's resonance i_n^2 + (w (Ct + Cp) e_n)^2;
#   least squares on S^2 |T|^2 = i_n^2 + e_n^2 |Y|^2 in relative terms over the band
#   -> dict en_v in_a dev (largest |model / S - 1| in the band) points
proc jitter::fit_input_noise {freqs dens net {band {}} {minpts {}}} {
    variable IN_BAND
    variable IN_MIN_POINTS
    if {$band eq ""} { set band $IN_BAND }
    if {$minpts eq ""} { set minpts $IN_MIN_POINTS }
    lassign $band lo hi
    if {[lindex $freqs 0] > $lo} {
        error "input noise starts at [lindex $freqs 0] Hz, above the band's [format %g $lo] Hz"
    }
    if {[lindex $freqs end] < $hi} {
        error "truncated input noise: ends at [lindex $freqs end] Hz, below the band's [format %g $hi] Hz"
    }
    set ys {}; set gs {}
    foreach f $freqs s $dens {
        if {$f < $lo || $f > $hi} { continue }
        if {$s <= 0} { error "input noise $s A/rtHz at $f Hz is not positive" }
        lassign [network_terms $net $f] t2 g
        lappend ys [expr {$s * $s * $t2}]
        lappend gs $g
    }
    if {[llength $ys] < $minpts} {
        error "only [llength $ys] points of input noise in [format %g $lo]-[format %g $hi] Hz, need $minpts"
    }
    # scaled: a = i_n^2 / y0, b = e_n^2 g0 / y0
    set y0 [lindex $ys 0]
    set g0 [lindex $gs end]
    set a11 0.0; set a12 0.0; set a22 0.0; set b1 0.0; set b2 0.0
    foreach y $ys g $gs {
        set u [expr {$y0 / $y}]
        set v [expr {$g / $g0 * $y0 / $y}]
        set a11 [expr {$a11 + $u * $u}]
        set a12 [expr {$a12 + $u * $v}]
        set a22 [expr {$a22 + $v * $v}]
        set b1 [expr {$b1 + $u}]
        set b2 [expr {$b2 + $v}]
    }
    set det [expr {$a11 * $a22 - $a12 * $a12}]
    if {$det <= 1e-12 * $a11 * $a22} {
        error "input noise: the series and parallel terms cannot be told apart in the band"
    }
    set a [expr {($b1 * $a22 - $b2 * $a12) / $det}]
    set b [expr {($a11 * $b2 - $a12 * $b1) / $det}]
    set in2 [expr {$a * $y0}]
    set en2 [expr {$b * $y0 / $g0}]
    if {!($in2 > 0) || !($en2 > 0)} {
        error "input noise does not fit i_n^2 + e_n^2 |Y|^2 in [format %g $lo]-[format %g $hi] Hz\
            (i_n^2 = $in2 A^2/Hz, e_n^2 = $en2 V^2/Hz)"
    }
    set dev 0.0
    foreach y $ys g $gs {
        set d [expr {abs(sqrt(($in2 + $en2 * $g) / $y) - 1.0)}]
        if {$d > $dev} { set dev $d }
    }
    return [dict create en_v [expr {sqrt($en2)}] in_a [expr {sqrt($in2)}] dev $dev points [llength $ys]]
}

# input noise file (wrdata: frequency, inoise_spectrum) and the noise file's network -> fit dict
proc jitter::input_noise {infile noisefile} {
    set net [read_network $noisefile]
    if {"inoise_spectrum" ni [wave::names $infile]} {
        error "wave: $infile: no vector 'inoise_spectrum' in its header"
    }
    set w [wave::read $infile {inoise_spectrum}]
    return [fit_input_noise [dict get $w time] [dict get $w inoise_spectrum] $net]
}

# figure name: type tag off, [a-z0-9_]
proc jitter::figure_name {device} {
    regsub {^[a-z]\.(?=.)} [string tolower $device] "" d
    regsub -all {[^a-z0-9_]} $d _ d
    return "noise_${d}_uv"
}

proc jitter::main {argv} {
    variable TOP
    variable SUM_TOLERANCE
    variable IN_BAND
    if {[llength $argv] ni {2 3 4}} {
        error "usage: tclsh meas/jitter.tcl WAVEFILE NOISEFILE ?NOISETOTALS? ?INPUTNOISE?"
    }
    lassign $argv wavefile noisefile rawfile infile
    set r [measure $wavefile $noisefile]
    set lines {}
    foreach key {slope_mv_ns sigma_v_uv sigma_ps} {
        lappend lines [format "%s = %.6g" $key [dict get $r $key]]
    }
    if {$rawfile ne ""} {
        lassign [contributors $rawfile] total list
        set cin [dict get [read_noise $noisefile] sigma_cin_v]
        if {abs($total - $cin) > $SUM_TOLERANCE * $cin} {
            error "noise totals $rawfile: v(onoise_total) = $total, but sigma_cin_v = $cin in $noisefile (not the same run)"
        }
        lappend lines "largest noise contributors at cin, uV rms, largest first:"
        set seen {}
        foreach e [lrange $list 0 [expr {$TOP - 1}]] {
            lassign $e d x
            set f [figure_name $d]
            if {$f in $seen} { error "two devices give the figure name $f" }
            lappend seen $f
            lappend lines [format "%s = %.6g" $f [expr {$x * 1e6}]]
        }
    }
    if {$infile ne ""} {
        set fit [input_noise $infile $noisefile]
        lassign $IN_BAND lo hi
        lappend lines [format "input noise at in, series and parallel, fit over %g-%g MHz:" \
                           [expr {$lo / 1e6}] [expr {$hi / 1e6}]]
        lappend lines [format "en_nv_rthz = %.6g" [expr {[dict get $fit en_v] * 1e9}]]
        lappend lines [format "in_pa_rthz = %.6g" [expr {[dict get $fit in_a] * 1e12}]]
        lappend lines [format "in_fit_dev_pct = %.6g" [expr {[dict get $fit dev] * 100}]]
    }
    puts [join $lines \n]
}

if {[info exists ::argv0] &&
    [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {jitter::main $::argv} msg]} {
        puts stderr "jitter.tcl: error: $msg"
        exit 1
    }
    exit 0
}
