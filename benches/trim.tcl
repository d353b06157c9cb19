# trim: one mismatch sample's trim search (row trim_residual; signoff runs it once per sample)
#
# benches/trim.sp with the corner's header ($SIGNOFF_HEADER: the kit's mismatch models, this sample's seed)
# and the cells ($SIGNOFF_NETLIST, the extracted leaves where drawn) after its title, one ngspice run in
# $SIGNOFF_DIR: the channel at rest, the comparator's trip from a DC sweep of the vth pin, the 1-pe peak at
# cin, and a bisection over the threshold codes. meas/trim.tcl picks the code and prints:
#   rest_mv        cin at rest, thr_ext high
#   rep_err_mv     V(rep) - V(cin) at rest: the DAC's baseline replica against the baseline
#   vos_mv         the comparator's offset: it trips when cin falls below vthc + vos
#   peak_mv        the 1-pe peak at cin
#   code           the code chosen
#   thr_mv         its trip level below cin's rest, (cin - vthc - vos) at that code
#   residual_pe    |thr_mv - peak_mv/2| / peak_mv
#   codes_run      the codes simulated
# Any failed run or search exits non-zero.

proc fail {message} {
    puts stderr "trim: $message"
    exit 1
}

set root [pwd]
foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($v)]} { fail "$v is not set: run through signoff" }
}
source [file join $root meas wave.tcl]
source [file join $root meas trim.tcl]
set dir $env(SIGNOFF_DIR)

# the deck: trim.sp's title, the header and the cells, then the rest of trim.sp
set f [open [file join $root benches trim.sp]]
set body [read $f]
close $f
set cut [string first \n $body]
set deck [file join $dir trim.sp]
set f [open $deck w]
puts -nonewline $f [string range $body 0 $cut]
puts $f ".include \"$env(SIGNOFF_HEADER)\""
puts $f ".include \"$env(SIGNOFF_NETLIST)\""
puts -nonewline $f [string range $body [expr {$cut + 1}] end]
close $f

set env(ROOT) $root
set log [file join $dir trim.log]
cd $dir
set status [catch {exec ngspice -b $deck > $log 2> $log.err}]
cd $root
if {[catch {wave::ngspice_log_error $log} line]} { fail "ngspice: $line" }
if {$line ne ""} { fail "ngspice: $line; see $log" }
if {$status} { fail "ngspice failed; see $log" }

if {[catch {trim::parse [wave::slurp $log]} found]} { fail "$log: $found" }
lassign [dict get $found rest] cin_mv base_mv rep_mv
lassign [dict get $found trip] trip_vthc_mv trip_cin_mv
set peak_mv [dict get $found peak]
set rows [dict get $found codes]
set vos_mv [expr {$trip_cin_mv - $trip_vthc_mv}]
if {[catch {trim::choose $rows $vos_mv $peak_mv} chosen]} { fail $chosen }
lassign $chosen code e_mv residual

foreach r $rows {
    if {[lindex $r 0] == $code} { lassign $r - code_vthc_mv code_cin_mv }
}
puts [format "rest_mv = %.4f" $cin_mv]
puts [format "rep_err_mv = %.4f" [expr {$rep_mv - $cin_mv}]]
puts [format "vos_mv = %.4f" $vos_mv]
puts [format "peak_mv = %.4f" $peak_mv]
puts "code = $code"
puts [format "thr_mv = %.4f" [expr {$code_cin_mv - $code_vthc_mv - $vos_mv}]]
puts [format "residual_pe = %.5f" [expr {abs($residual)}]]
puts "codes_run = [llength $rows]"
