# model: the real-number model's parameters from block runs at this corner, and the model against the
# transistors (rows model_delay and dark_peak)
#
# Block runs, each a deck of its own with the corner's header ($SIGNOFF_HEADER) and cells ($SIGNOFF_NETLIST,
# the extracted core where drawn) in front, run by ngspice in $SIGNOFF_DIR:
#   model_tia.sp  the preamplifier's transimpedance with the SiPM and bond wire (AC) and its output clip (DC)
#   model_acc.sp  the coupling and shaping pout -> cin (AC, the comparator's input in nine states) and the
#                 baseline restorer's current against pb's voltage (DC, pb on a source)
#   model_tr.sp   the whole channel, one photoelectron at half a photoelectron's threshold: the arrival
#                 delay and ToT on transistors; the noise at cin (.noise)
#   model_cmp.sp  the comparator and the buffer: DC transfer and offset; the delay against overdrive for
#                 the model's own cin at 1, 2 and 4 photoelectrons
#   model_thr.sp  the threshold DAC: its end-point step and its code-0 threshold against cin at rest
# The fits (meas/fit.tcl, each with its equation) give $SIGNOFF_DIR/model_params.txt. Then the model runs one
# photoelectron (no noise) and the dark-count run (2,000 seeded Poisson arrivals at 200 kcounts/s, 5 %
# crosstalk, noise on), meas/hist.tcl finds its ToT histogram's first peak, and this prints:
#   tot_1pe_ns delay_tr_ns      transistors
#   delay_model_ns tot_model_ns model, one photoelectron
#   delay_err_pct               100 |model - transistors| / transistors, arrival delay
#   hist_events hist_peak_ns    model, dark-count run
#   dark_peak_err_pct           100 |hist_peak - tot_1pe| / tot_1pe
#   thr_lsb_mv thr_off_mv       the DAC's parameters
#   thr_code_model thr_vth_model_mv tot_model_dac_ns
#                               model, one photoelectron, threshold from the DAC at the code nearest half
#                               the model's photoelectron
# Any failed run, fit or measure exits non-zero. Nothing is cached or shared with other benches.

# ---------------------------------------------------------------------------------------------- settings
namespace eval m {
    variable RATE_HZ 200e3          ;# dark-count rate
    variable N_DARK 2000            ;# primary dark counts
    variable XTALK 0.05             ;# optical crosstalk probability (model/arrivals.tcl says why)
    variable SEED 1                 ;# arrivals and the model's noise
    variable BIN_NS 0.5             ;# ToT histogram bin: about half the 1-pe ToT spread (design notes)
    variable T_EVENT_NS 5           ;# the 1-pe event's start in model_tr.sp and the model's run
    variable MAX_FIT_RMS 0.05       ;# largest rms log error of the transimpedance fit
}

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

set root [pwd]
foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DVDD} {
    if {![info exists env($v)]} { fail "$v is not set: run through signoff" }
}
set dir $env(SIGNOFF_DIR)
set dvdd $env(SIGNOFF_DVDD)

# ---------------------------------------------------------------------------------------------- runs

# run benches/NAME.sp with @KEY@ filled in from subst, the header and cells after its title; the log's text
proc run_deck {name {subst {}}} {
    global root dir env
    set f [open [file join $root benches $name.sp]]
    set body [read $f]
    close $f
    foreach {k v} $subst { set body [string map [list @$k@ $v] $body] }
    if {[regexp {@[A-Z]+@} $body hole]} { fail "$name.sp: $hole is not filled in" }
    set cut [string first \n $body]
    set deck [file join $dir $name.sp]
    set f [open $deck w]
    puts -nonewline $f [string range $body 0 $cut]
    puts $f ".include \"$env(SIGNOFF_HEADER)\""
    puts $f ".include \"$env(SIGNOFF_NETLIST)\""
    puts -nonewline $f [string range $body [expr {$cut + 1}] end]
    close $f
    set env(ROOT) $root
    set env(PDK) ihp-sg13g2
    set init [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file exists $init]} { fail "no $init" }
    file copy -force $init [file join $dir .spiceinit]
    set log [file join $dir $name.log]
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck > $log 2> $log.err}]
    cd $here
    if {[catch {wave::ngspice_log_error $log} line]} { fail "ngspice, $name.sp: $line" }
    if {$line ne ""} { fail "ngspice, $name.sp: $line; see $log" }
    if {$status} { fail "ngspice failed on $name.sp; see $log" }
    return [wave::slurp $log]
}

# a finite number printed as "name = value" in text
proc figure {text name where} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> v] || ![string is double -strict $v] || $v != $v ||
        abs($v) > 1e300} {
        fail "$where: no number $name"
    }
    return $v
}

# ---------------------------------------------------------------------------------------------- fits

# the numerics and fits (meas/fit.tcl): "fit NAME ARGS" calls fit::NAME, and its error fails the bench
source [file join $root meas fit.tcl]
source [file join $root meas wave.tcl]
proc fit {name args} {
    if {[catch {fit::$name {*}$args} result]} { fail $result }
    return $result
}

set pi 3.141592653589793
set params {}
# the time each part takes, printed as it ends
set lap_ms [clock milliseconds]
proc lap {what} {
    global lap_ms
    set now [clock milliseconds]
    puts [format "model: %s took %.1f s" $what [expr {($now - $lap_ms) / 1000.0}]]
    set lap_ms $now
}
proc param {name value {note ""}} {
    global params
    if {![string is double -strict $value] || $value != $value} { fail "parameter $name = '$value' is not a number" }
    lappend params [list $name $value $note]
}

# ---------------------------------------------------------------------------------------------- preamplifier
set log [run_deck model_tia]
lap "model_tia.sp"
set pout_rest [figure $log pout_rest model_tia]
set cin_rest [figure $log cin_rest model_tia]

# Zt(s) = N(s) / D(s), D(0) = 1, fitted by Sanathanan-Koerner iterations (s in Grad/s) from 100 kHz to
# 700 MHz; the first of the orders {4 8} {3 6} {2 5} {1 4} whose poles are all stable and whose rms log
# error is below MAX_FIT_RMS (at typ Zt dips by a tenth near 3-9 MHz, which the lower orders miss by
# more than that)
set ac {}
foreach r [fit read_rows [file join $dir model_tia_ac.txt] 3] {
    lassign $r f hr hi
    if {$f >= 1e5 && $f <= 7e8} { lappend ac [list $f $hr $hi] }
}
set fitted 0
foreach order {{4 8} {3 6} {2 5} {1 4}} {
    lassign $order nz np
    lassign [fit rational $ac $nz $np 30] num den rms
    set poles {}
    foreach r [fit roots $den] { lappend poles [list [expr {[lindex $r 0] * 1e9 / (2 * $pi)}] [expr {[lindex $r 1] * 1e9 / (2 * $pi)}]] }
    set zeros {}
    if {$nz > 0} {
        foreach r [fit roots $num] { lappend zeros [list [expr {[lindex $r 0] * 1e9 / (2 * $pi)}] [expr {[lindex $r 1] * 1e9 / (2 * $pi)}]] }
    }
    set stable 1
    foreach p $poles { if {[lindex $p 0] >= 0} { set stable 0 } }
    puts "model: transimpedance fit, $nz zeros and $np poles: rms log error [format %.4f $rms], [expr {$stable ? {stable} : {unstable}}]"
    if {$stable && $rms <= $m::MAX_FIT_RMS && [lindex $num 0] < 0} { set fitted 1; break }
}
if {!$fitted} { fail "no stable transimpedance fit within $m::MAX_FIT_RMS rms" }
set zt_dc [expr {-[lindex $num 0]}]
lap "the transimpedance fit"
set poles [fit pairs $poles]
set zeros [fit pairs $zeros]

# the clip: pout's drop against the linear drop x = Zt(0) I, drop = x / (1 + (x/Vc)^m)^(1/m), least squares
set dc [fit read_rows [file join $dir model_tia_dc.txt] 2]
lassign [fit clip $dc $zt_dc] e clip_v clip_m
set clip_rms_mv [expr {1e3 * sqrt($e / [llength $dc])}]
if {$clip_rms_mv > 20} { fail "the output clip's fit misses by [format %.1f $clip_rms_mv] mV rms" }

# ---------------------------------------------------------------------------------------------- coupling and shaping
lap "the clip fit"
set log [run_deck model_acc]
lap "model_acc.sp"

# the restorer's pull-down: I(v) = I_src - i(vpbs), v from rest (where i = 0), I_src the pull-up's current (pb at
# 0 V, the pull-down off); Is ln^2(1 + exp((v - v0)/(2 vs))) with I(0) = I_src, v0 and vs by a grid over the log
# error from 60 mV below rest to 12 mV above, every point of the 1 mV sweep where the pull-down carries at least
# 20 % of the pull-up's current (below that the difference is the pull-up's own output conductance; above
# +12 mV the gain stage's pair saturates, the pull-down levels off near 18 I_src and the square law no longer
# holds: an overshoot stays inside)
set mbd [fit read_rows [file join $dir model_mb_dc.txt] 2]
set isrc [lindex $mbd 0 1]
if {!($isrc > 0)} { fail "the restorer: no pull-up current at pb = 0 ($isrc A)" }
set vs {}; set is {}
foreach r $mbd { lappend vs [lindex $r 0]; lappend is [lindex $r 1] }
set vrest ""
foreach c [fit crossings $vs $is 0.0] { if {$vrest eq ""} { set vrest [lindex $c 0] } }
if {$vrest eq ""} { fail "the restorer: no rest point in the sweep" }
set pts {}
foreach v $vs i $is {
    set x [expr {$v - $vrest}]
    set imb [expr {$isrc - $i}]
    if {$x >= -0.06 && $x <= 0.012 && $imb > 0.2 * $isrc} {
        lappend pts [list $x $imb]
    }
}
lassign [fit mb $pts $isrc] e mb_vs mb_v0
set mb_rms [expr {sqrt($e / [llength $pts])}]
if {$mb_rms > 0.1} { fail "the restorer's fit misses by [format %.3f $mb_rms] rms in log current" }
set l0 [fit::softplus [expr {-$mb_v0 / (2 * $mb_vs)}]]
set isp [expr {$isrc / ($l0 * $l0)}]
set gmb [expr {$isp * ([fit::softplus [expr {(1e-4 - $mb_v0) / (2 * $mb_vs)}]] ** 2 - [fit::softplus [expr {(-1e-4 - $mb_v0) / (2 * $mb_vs)}]] ** 2) / 2e-4}]

# cin/pb = T(s) = 1 / (1 + s t1 + s t2 / (1 + s t3)) (Rsh into C1 and into R2 in series with C2), from
# the AC file at path (fit::shaping)
proc shaping {path {whole 1}} {
    set rows [fit read_rows $path 5]
    if {[catch {fit::shaping $rows $whole} t]} { fail "$path: $t" }
    return $t
}
lassign [shaping [file join $dir model_acc_ac_rest.txt]] t1 t2 t3

# pb's node: s Cc (pb - pout) + s Cpb pb + gmb pb + (pb - cin)/Rsh = 0 -> with B = pb/pout, T = cin/pb:
# s Cc (1 - 1/B) + s Cpb + G (1 - T) = -gmb, linear in Cc, Cpb, G; 100 kHz to 1 GHz
# the restorer's conductance at pb has a pole (its gain stage): gmb / (1 + s taur), taur by a grid
lassign [fit coupling_tau [fit read_rows [file join $dir model_acc_ac_rest.txt] 5] $gmb] cc cpb gsh taur
set rsh [expr {1.0 / $gsh}]
set c1 [expr {$t1 / $rsh}]

# the comparator input's low-frequency capacitance against vd = vth - cin, at rest and in eight states:
# Ctot = (t1 + t2)/Rsh = Ca - Cb w(vd), w = (1 + tanh((vd - vd0)/vw))/2; Ca, Cb by least squares on a grid
# of vd0, vw, where C1 + Cb (w(vdr) - 1) stays above C1 / 5. The model adds Cb (w(vdr) - w(vd)) to C1 (C1, C2,
# R2 fitted at rest, vdr = -7.5 mV).
set vdr -0.0075
set cpts [list [list $vdr [expr {($t1 + $t2) / $rsh}]]]
foreach vd {-100m -50m -20m -7.5m 7.5m 20m 50m 100m} {
    # the low-frequency capacitance alone: its split into C1 and the branch may differ far from rest
    lassign [shaping [file join $dir model_acc_ac_$vd] 0] a1 a2 a3
    lappend cpts [list [expr {[string map {m e-3} $vd]}] [expr {($a1 + $a2) / $rsh}]]
}
lassign [fit cin_cap $cpts $c1 $vdr] e ca cb wvd0 wvw
set cin_cap_rms [expr {sqrt($e / [llength $cpts])}]
set c2 [expr {$t2 / $rsh}]
set r2 [expr {$t3 / $c2}]
set wr [expr {0.5 * (1 + tanh(($vdr - $wvd0) / $wvw))}]
if {!($cb >= 0 && $c1 - $cb * (1 - $wr) > 0)} { fail "the comparator's input: C1 $c1, Cb $cb, w(vdr) $wr" }
foreach p $cpts {
    puts [format "model: the comparator input's capacitance at vd = %6.1f mV: %.4f pF (fit %.4f pF)" \
              [expr {[lindex $p 0] * 1e3}] [expr {[lindex $p 1] * 1e12}] \
              [expr {($ca - $cb * 0.5 * (1 + tanh(([lindex $p 0] - $wvd0) / $wvw))) * 1e12}]]
}

# ---------------------------------------------------------------------------------------------- transistors, noise
lap "the coupling and input fits"
set log [run_deck model_tr]
lap "model_tr.sp"
set tr_peak_mv [figure $log tr_peak_mv model_tr]
set tr_rise [figure $log tr_rise_ns model_tr]
set tr_fall [figure $log tr_fall_ns model_tr]
set noise_v [figure $log noise_cin_v model_tr]
set delay_tr [expr {$tr_rise - $m::T_EVENT_NS}]
set tot_tr [expr {$tr_fall - $tr_rise}]
if {!($delay_tr > 0 && $tot_tr > 0)} { fail "transistors: rise $tr_rise ns, fall $tr_fall ns" }

# noise: sigma from the spectrum (it must agree with .noise's total), fc of two real poles with the same
# median frequency: the two poles' power below f is (2/pi)(atan x + x/(1 + x^2)), x = f/fc; half at x = 0.4416
set sp [fit read_rows [file join $dir model_noise.txt] 2]
lassign [fit noise_median $sp] tot f50
if {abs(sqrt($tot) / $noise_v - 1) > 0.05} { fail "the noise spectrum gives [expr {sqrt($tot)}] V rms, .noise $noise_v" }
set noise_fc [expr {$f50 / 0.4416}]

# ---------------------------------------------------------------------------------------------- parameters
proc write_params {path title} {
    global params
    set f [open $path w]
    puts $f "# $title"
    foreach p $params {
        lassign $p name value note
        if {$name eq "#"} { puts $f "# $value"; continue }
        puts $f [format "%-16s %.8g%s" $name $value [expr {$note eq "" ? "" : "    # $note"}]]
    }
    close $f
}
proc param_comment {text} { global params; lappend params [list # $text ""] }

param_comment "SiPM (bench part, benches/parts.inc): q = gain x e, tau1, tau2"
param sipm_q_c [expr {8e4 * 1.602e-19}]
param sipm_tau1_s 1.22e-9
param sipm_tau2_s 4.22e-9
param_comment "preamplifier with the SiPM and bond wire (model_tia: AC fit, $nz zeros, $np poles, rms log error [format %.4f $rms])"
param pre_zt_ohm $zt_dc "Zt(0)"
param pre_np [llength $poles]
set k 0
foreach p $poles { incr k; param pre_p${k}_re_hz [lindex $p 0]; param pre_p${k}_im_hz [lindex $p 1] }
param pre_nz [llength $zeros]
set k 0
foreach p $zeros { incr k; param pre_z${k}_re_hz [lindex $p 0]; param pre_z${k}_im_hz [lindex $p 1] }
param pre_clip_v $clip_v "output clip (model_tia DC, [format %.1f $clip_rms_mv] mV rms)"
param pre_clip_m $clip_m
param_comment "coupling: Cc, pb's own capacitance, Rsh (model_acc AC, with the restorer's gain-stage pole at [format %.3g [expr {$taur * 1e9}]] ns, which the model leaves out); the restorer's pull-down on pb (model_acc DC, [format %.3f $mb_rms] rms log error)"
param acc_cc_f $cc
param acc_cpb_f $cpb
param acc_rsh_ohm $rsh
param mb_ib_a $isrc "the pull-up's current, the pull-down's at rest"
param mb_v0_v $mb_v0
param mb_vs_v $mb_vs "gm at rest [format %.4g $gmb] S"
param cin_rest_v $cin_rest "whole channel at rest (model_tia op)"
param_comment "the comparator's input (model_acc AC at rest and in eight states)"
param cmp_c1_f $c1
param cmp_c2_f $c2
param cmp_r2_ohm $r2
param cmp_cb_f $cb "state: [format %.2f [expr {$cin_cap_rms * 1e15}]] fF rms"
param cmp_vdr_v $vdr
param cmp_wvd0_v $wvd0
param cmp_wvw_v $wvw
param_comment "noise at cin (model_tr .noise: [format %.4g $noise_v] V rms, median [format %.4g $f50] Hz)"
param noise_rms_v $noise_v
param noise_fc_hz $noise_fc
param_comment "the benches' threshold source during the pre-run (benches/top.inc)"
param vth_pre_v 0.3
set log [run_deck model_thr]
lap "model_thr.sp"
set thr_lsb [figure $log thr_lsb_v model_thr]
set thr_off [figure $log thr_off_v model_thr]
param_comment "the threshold DAC (model_thr): vthc - cin at rest = thr_off_v - code x thr_lsb_v"
param thr_off_v $thr_off
param thr_lsb_v $thr_lsb
set frontend $params

# ---------------------------------------------------------------------------------------------- the model
set model [file join $dir sabit_model]
if {[catch {exec iverilog -g2012 -o $model [file join $root model sabit_channel.sv] [file join $root model sabit_model_tb.sv] 2>@1} msg]} {
    fail "iverilog: $msg"
}

# vvp with arguments; stdout
proc vvp {args} {
    global model
    if {[catch {exec vvp -n $model {*}$args 2>@1} out]} { fail "vvp $args: $out" }
    if {[regexp -line {^(FATAL|ERROR|error).*$} $out line]} { fail "vvp $args: $line" }
    return $out
}
proc vvp_figure {text name} {
    if {![regexp -line "^model: $name = (\\S+)" $text -> v] || ![string is double -strict $v]} {
        fail "the model printed no $name"
    }
    return $v
}
proc write_file {path text} {
    set f [open $path w]
    puts $f $text
    close $f
}

# the model's own cin for the comparator's delay against overdrive: the front end alone matters here, so the
# comparator and buffer carry placeholders in this file (model_params_frontend.txt), used for nothing else
param_comment "placeholders: this file drives the front end alone (cin for model_cmp.sp)"
foreach {name value} {cmp_vos_v 0 cmp_dc_n 3 cmp_dc1_x_v -0.1 cmp_dc1_out_v 0.2 cmp_dc2_x_v 0 cmp_dc2_out_v 0.6
    cmp_dc3_x_v 0.1 cmp_dc3_out_v 1.0 cmp_kr_hz 1e10 cmp_kf_hz 1e10 cmp_tau_s 1e-9 cmp_vw_v 0.01
    buf_vm_rise_v 0.61 buf_vm_fall_v 0.59 buf_td_rise_s 1e-10 buf_td_fall_s 1e-10} {
    param $name $value
}
write_params [file join $dir model_params_frontend.txt] "front end only (placeholders for the comparator and buffer)"
set stim_stop 170e-9
write_file [file join $dir model_stim_events.txt] "# t_ns npe\n5 1\n55 2\n105 4"
set out [vvp +params=[file join $dir model_params_frontend.txt] +events=[file join $dir model_stim_events.txt] \
             +out=[file join $dir model_stim_out.txt] +noise=0 +trace=[file join $dir model_stim_trace.txt]]
set vth_dev [expr {[vvp_figure $out vth_mv] * 1e-3}]
set f [open [file join $dir model_stim_trace.txt]]
set trace [split [string trim [read $f]] \n]
close $f
set pwl [list [format "+ 0 %.9g" $cin_rest]]
set last -1.0
set st_t {0.0}; set st_c {0.0}
foreach line $trace {
    lassign $line tn po ci co ou pb
    if {![string is double -strict $tn] || ![string is double -strict $ci] || ![string is double -strict $pb]} {
        fail "model trace: '$line'"
    }
    if {$tn <= $last + 1e-6} continue
    if {$tn * 1e-9 > $stim_stop} break
    set last $tn
    lappend pwl [format "+ %.6fn %.9g" $tn [expr {$cin_rest + $pb}]]
    lappend st_t [expr {$tn * 1e-9}]; lappend st_c $ci
}
if {[llength $pwl] < 100} { fail "model trace: [llength $pwl] points" }
set vth_abs [expr {$cin_rest + $vth_dev}]

# ---------------------------------------------------------------------------------------------- comparator
lap "the model's cin"
set log [run_deck model_cmp [list VCM [format %.9g $cin_rest] VTH [format %.9g $vth_abs] PWL [join $pwl \n] \
                                 RSH [format %.6g $rsh] \
                                 VLO [format %.6g [expr {$vth_abs - 0.08}]] VHI [format %.6g [expr {$vth_abs + 0.08}]] \
                                 TSTOP [format %.6gn [expr {$stim_stop * 1e9}]]]]
lap "model_cmp.sp"
# DC: x = vd - vos against cout, vd = vth - cin; vos where out crosses dvdd/2
set rows [fit read_rows [file join $dir model_cmp_dc.txt] 3]
set vds {}; set couts {}; set outs {}
foreach r [lreverse $rows] {
    lappend vds [expr {$vth_abs - [lindex $r 0]}]
    lappend couts [lindex $r 1]
    lappend outs [lindex $r 2]
}
set cr [fit crossings $vds $outs [expr {$dvdd / 2.0}]]
if {[llength $cr] != 1 || ![lindex $cr 0 1]} { fail "comparator DC: [llength $cr] crossings of dvdd/2 (want one, rising with vd)" }
set vos [lindex $cr 0 0]
set tab {}
set lastx -1; set lasty -1
foreach vd $vds c $couts {
    set x [expr {$vd - $vos}]
    set ax [expr {abs($x)}]
    set step [expr {$ax < 0.002 ? 0.0002 : ($ax < 0.01 ? 0.001 : 0.004)}]
    if {[llength $tab] > 0 && ($x - $lastx < $step - 1e-9 || $c <= $lasty + 1e-7)} continue
    lappend tab [list $x $c]
    set lastx $x; set lasty $c
}
if {[llength $tab] < 10 || [llength $tab] > 128} { fail "comparator DC table of [llength $tab] points" }

# transient: the buffer's threshold and delay (out crosses dvdd/2 td after cout crosses vm), then the
# comparator's dynamics against the same input
set rows [fit read_rows [file join $dir model_cmp_tran.txt] 3]
set tt {}; set tc {}; set to {}
foreach r $rows { lappend tt [lindex $r 0]; lappend tc [lindex $r 1]; lappend to [lindex $r 2] }
set oedges [fit crossings $tt $to [expr {$dvdd / 2.0}]]
if {[llength $oedges] < 4 || [llength $oedges] % 2} { fail "comparator transient: [llength $oedges] output edges" }
set buf {}
foreach dirn {1 0} { lappend buf {*}[fit buffer $tt $tc $oedges [lindex $tab 0 1] [lindex $tab end 1] $dirn] }
lassign $buf vm_r td_r vm_f td_f

# the comparator's dynamics, the model's equations (model/sabit_channel.sv) stepped by Heun as the model does:
#   tau dxa/dt = x - xa, dcout/dt = k vw tanh((xa - F^-1(cout))/vw), k = kr if the argument is positive else kf
# with x = vth - cin - vos; kr, kf, tau, vw by Nelder-Mead on the squared error of the output's edges
set NI 512
set inv_c0 [lindex $tab 0 1]
set inv_dc [expr {([lindex $tab end 1] - $inv_c0) / ($NI - 1)}]
set tx {}; set ty {}
foreach p $tab { lappend tx [lindex $p 0]; lappend ty [lindex $p 1] }
set inv_x {}
for {set k 0} {$k < $NI} {incr k} { lappend inv_x [fit interp $ty $tx [expr {$inv_c0 + $k * $inv_dc}]] }
set cmp_dt 100e-12
set xs {}
for {set t 0.0} {$t < $stim_stop} {set t [expr {$t + $cmp_dt}]} {
    lappend xs [expr {$vth_dev - [fit interp $st_t $st_c $t] - $vos}]
}
set tr_edges {}
foreach e $oedges { lappend tr_edges [lindex $e 0] }
set cmp [dict create xs $xs h $cmp_dt inv_x $inv_x inv_c0 $inv_c0 inv_dc $inv_dc tx $tx ty $ty \
             vm_r $vm_r vm_f $vm_f td_r $td_r td_f $td_f]
set best {}
foreach start {{3e10 3e10 1.5e-9 5e-3}} {
    set lp {}
    foreach v $start { lappend lp [expr {log($v)}] }
    lassign [fit nm [list fit::cmp_cost $cmp $tr_edges] $lp 0.4 100] lp v
    lassign [fit nm [list fit::cmp_cost $cmp $tr_edges] $lp 0.1 60] lp v
    if {$best eq "" || $v < [lindex $best 1]} { set best [list $lp $v] }
}
lassign $best lp v
set cmpp {}
foreach x $lp { lappend cmpp [expr {exp($x)}] }
lassign $cmpp kr kf ctau cvw
set cmp_rms_ns [expr {sqrt($v / [llength $tr_edges])}]
if {$v >= 1e3} { fail "comparator fit: the model's edges do not match the transistors' [llength $tr_edges] edges" }
lap "the comparator fit"
set model_cmp_edges [fit cmp_edges $cmp $cmpp]
set k 0
foreach a $model_cmp_edges b $tr_edges {
    incr k
    puts [format "model: comparator edge %d: transistors %.3f ns, model %.3f ns" $k [expr {$b * 1e9}] [expr {$a * 1e9}]]
}

set params $frontend
param_comment "comparator (model_cmp): offset, DC transfer cout(x), x = vth - cin - vos; dynamics fitted to [llength $tr_edges] edges, [format %.3f $cmp_rms_ns] ns rms"
param cmp_vos_v $vos
param cmp_dc_n [llength $tab]
set k 0
foreach p $tab { incr k; param cmp_dc${k}_x_v [lindex $p 0]; param cmp_dc${k}_out_v [lindex $p 1] }
param cmp_kr_hz $kr
param cmp_kf_hz $kf
param cmp_tau_s $ctau
param cmp_vw_v $cvw
param_comment "buffer (model_cmp): out crosses dvdd/2 td after cout crosses vm"
param buf_vm_rise_v $vm_r
param buf_td_rise_s $td_r
param buf_vm_fall_v $vm_f
param buf_td_fall_s $td_f
write_params [file join $dir model_params.txt] "SABIT channel model parameters at $env(SIGNOFF_CORNER) (benches/model.tcl)"

# ---------------------------------------------------------------------------------------------- model against transistors
write_file [file join $dir model_1pe_events.txt] "# t_ns npe\n$m::T_EVENT_NS 1"
set out [vvp +params=[file join $dir model_params.txt] +events=[file join $dir model_1pe_events.txt] \
             +out=[file join $dir model_1pe_out.txt] +noise=0]
set f [open [file join $dir model_1pe_out.txt]]
set lines [lrange [split [string trim [read $f]] \n] 1 end]
close $f
if {[llength $lines] != 1} { fail "the model gave [llength $lines] pulses for one photoelectron" }
lassign [lindex $lines 0] mrise mfall
if {![string is double -strict $mrise] || ![string is double -strict $mfall]} { fail "model_1pe_out.txt: '[lindex $lines 0]'" }
set delay_model [expr {$mrise - $m::T_EVENT_NS}]
set tot_model [expr {$mfall - $mrise}]
set model_peak_mv [vvp_figure $out peak_mv]

# the DAC's threshold: the code nearest half the model's photoelectron below cin's rest, and its 1-pe ToT
set thr_code [expr {int(round(($thr_off + $model_peak_mv * 0.5e-3) / $thr_lsb))}]
if {$thr_code < 0 || $thr_code > 63} { fail "half a photoelectron needs DAC code $thr_code, outside 0 to 63" }
set out [vvp +params=[file join $dir model_params.txt] +events=[file join $dir model_1pe_events.txt] \
             +out=[file join $dir model_dac_out.txt] +noise=0 +thr_code=$thr_code]
if {[vvp_figure $out thr_code] != $thr_code} { fail "the model ran code [vvp_figure $out thr_code], not $thr_code" }
set f [open [file join $dir model_dac_out.txt]]
set lines [lrange [split [string trim [read $f]] \n] 1 end]
close $f
if {[llength $lines] != 1} { fail "the model gave [llength $lines] pulses for one photoelectron at DAC code $thr_code" }
lassign [lindex $lines 0] drise dfall
if {![string is double -strict $drise] || ![string is double -strict $dfall]} { fail "model_dac_out.txt: '[lindex $lines 0]'" }
set tot_model_dac [expr {$dfall - $drise}]
set vth_dac_mv [vvp_figure $out vth_mv]

# the dark-count run
set ev [file join $dir model_dark_events.txt]
if {[catch {exec tclsh [file join $root model arrivals.tcl] $m::RATE_HZ $m::N_DARK $m::XTALK $m::SEED > $ev} msg]} {
    fail "arrivals.tcl: $msg"
}
set t0 [clock milliseconds]
set out [vvp +params=[file join $dir model_params.txt] +events=$ev +out=[file join $dir model_dark_out.txt] +seed=$m::SEED]
set dark_s [expr {([clock milliseconds] - $t0) / 1000.0}]
if {[vvp_figure $out events] != $m::N_DARK} { fail "the dark-count run read [vvp_figure $out events] events" }
if {[catch {exec tclsh [file join $root meas hist.tcl] $m::BIN_NS [file join $dir model_dark_out.txt]} hout]} {
    fail "hist.tcl: $hout"
}
lap "the dark-count run"
set hist_events [figure $hout hist_events hist.tcl]
set hist_peak [figure $hout hist_peak_ns hist.tcl]

puts "model: the transistors' pre-run peak at cin [format %.3f $tr_peak_mv] mV, the model's [format %.3f $model_peak_mv] mV"
puts "model: dark-count run: $m::N_DARK arrivals at $m::RATE_HZ Hz, crosstalk $m::XTALK, seed $m::SEED, [vvp_figure $out pulses] pulses, noise triggers expected in idle time [vvp_figure $out idle_noise_triggers]"
puts [format "tot_1pe_ns = %.6g" $tot_tr]
puts [format "delay_tr_ns = %.6g" $delay_tr]
puts [format "delay_model_ns = %.6g" $delay_model]
puts [format "tot_model_ns = %.6g" $tot_model]
puts [format "delay_err_pct = %.4g" [expr {100.0 * abs($delay_model - $delay_tr) / $delay_tr}]]
puts [format "hist_events = %d" $hist_events]
puts [format "hist_peak_ns = %.6g" $hist_peak]
puts [format "dark_peak_err_pct = %.4g" [expr {100.0 * abs($hist_peak - $tot_tr) / $tot_tr}]]
puts [format "dark_run_s = %.1f" $dark_s]
puts [format "thr_lsb_mv = %.5g" [expr {$thr_lsb * 1e3}]]
puts [format "thr_off_mv = %.5g" [expr {$thr_off * 1e3}]]
puts [format "thr_code_model = %d" $thr_code]
puts [format "thr_vth_model_mv = %.5g" $vth_dac_mv]
puts [format "tot_model_dac_ns = %.6g" $tot_model_dac]
