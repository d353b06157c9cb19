# jitter.tcl - one-photoelectron jitter as integrated noise over the slope at threshold
#
#   tclsh meas/jitter.tcl WAVEFILE NOISEFILE
#
# WAVEFILE  ngspice wrdata file (wr_singlescale, wr_vecnames) with time and v(cin)
#           of one 1-pe transient: cin rests above vth, falls through it, returns.
# NOISEFILE lines "name = value" (blank lines and lines starting with # ignored):
#             vth          = threshold at cin [V]
#             sigma_cin_v  = rms of .noise integrated at cin [V]
#             sigma_comp_v = rms input-referred comparator noise at its trip point [V]
#           Other "name = number" lines are allowed and ignored.
#
# sigma_v = sqrt(sigma_cin_v^2 + sigma_comp_v^2)
# slope   = dv(cin)/dt at the FIRST crossing of vth, from a least-squares straight
#           line through every sample within +-FIT_HALF_WINDOW (100 ps) of the
#           crossing time (at least FIT_MIN_POINTS (5) samples, so the transient
#           needs a max step <= 40 ps there); the crossing time itself is
#           linearly interpolated between the two samples that bracket vth.
# sigma_t = sigma_v / |slope|
#
# Prints, one per line:
#   slope_mv_ns = |slope| [mV/ns]
#   sigma_v_uv  = sigma_v [uV]
#   sigma_ps    = sigma_t [ps]
# Fails (exit 1, message on stderr, nothing on stdout) when the waveform never
# crosses vth, when its first crossing is rising (swapped edge), when it ends
# before cin is back above vth or inside the fit window (truncated), when the
# fitted slope is not negative, or when the noise file is missing, garbled,
# lacks a value, holds a value that is not a finite number, or a sigma <= 0.

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval jitter {
    variable FIT_HALF_WINDOW 100e-12  ;# s, half-width of the slope fit window
    variable FIT_MIN_POINTS  5        ;# samples required inside the window
    variable NOISE_KEYS {vth sigma_cin_v sigma_comp_v}
}

# read_noise PATH -> dict vth, sigma_cin_v, sigma_comp_v (numbers)
proc jitter::read_noise {path} {
    variable NOISE_KEYS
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

# first_falling T V VTH -> {i tc}: index i with V(i) >= VTH > V(i+1) at the
# first crossing of VTH, and the interpolated crossing time tc.
# Errors if the first crossing is rising or if there is none.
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

# fit_slope T V TC ?HALF? ?MINPTS? -> least-squares dV/dt [V/s] over the
# samples with |t - TC| <= HALF. Errors if the waveform does not cover the
# window on both sides or holds fewer than MINPTS samples in it.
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

# measure WAVEFILE NOISEFILE -> dict slope_mv_ns sigma_v_uv sigma_ps
proc jitter::measure {wavefile noisefile} {
    set noise [read_noise $noisefile]
    set vth [dict get $noise vth]
    set w [wave::read $wavefile {v(cin)}]
    set t [dict get $w time]
    set v [dict get $w v(cin)]

    lassign [first_falling $t $v $vth] i tc
    # truncation: cin must come back to vth or above after the crossing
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

proc jitter::main {argv} {
    if {[llength $argv] != 2} {
        error "usage: tclsh meas/jitter.tcl WAVEFILE NOISEFILE"
    }
    set r [measure {*}$argv]
    foreach key {slope_mv_ns sigma_v_uv sigma_ps} {
        puts [format "%s = %.6g" $key [dict get $r $key]]
    }
}

if {[info exists ::argv0] &&
    [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {jitter::main $::argv} msg]} {
        puts stderr "jitter.tcl: error: $msg"
        exit 1
    }
    exit 0
}
