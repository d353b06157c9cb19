# loop: the loop bench's command, M1's and M2's gates on nodes of their own
# signoff drops a deck's own copies of its cells, so a deck cannot open a gate inside sabit_preamp;
# this command copies the netlist signoff gives ($SIGNOFF_NETLIST: every cell that the channel uses,
# schematic, extracted or mismatch alike), moves M1's gate to m1g and M2's gate to m2g, and runs ngspice
# on loop.sp with $SIGNOFF_HEADER (models, corner, seed) in front. Any failure exits non-zero.

proc fail {message} {
    puts stderr "loop: $message"
    exit 1
}

source [file join [pwd] meas wave.tcl]

set dir $env(SIGNOFF_DIR)
set f [open $env(SIGNOFF_NETLIST)]
set cells [read $f]
close $f

# in sabit_preamp: M1, every device (or finger of it, as an extracted netlist has them, drain and source
# in either order) with its gate on g1 between x and in; M2, every one with its gate on x between in and
# avss; each such gate moves to a node of its own
set copy {}
set inside 0
set moved1 0
set moved2 0
foreach line [split $cells \n] {
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt"} {
        set inside [string equal -nocase [lindex $words 1] sabit_preamp]
    } elseif {$first eq ".ends"} {
        set inside 0
    } elseif {$inside && [regexp -nocase {(^|\s)m[12]g(\s|$)} $line]} {
        fail "sabit_preamp already has a node m1g or m2g"
    } elseif {$inside && [regexp {^[xm]} $first] && [llength $words] > 5} {
        set d [string tolower [lindex $words 1]]
        set g [string tolower [lindex $words 2]]
        set src [string tolower [lindex $words 3]]
        set ends [lsort [list $d $src]]
        if {$g eq "g1" && $ends eq {in x}} {
            set line [join [lreplace $words 2 2 m1g]]
            incr moved1
        } elseif {$g eq "g1" && "x" in $ends} {
            fail "a device ([lindex $words 0]) with its gate on g1 and x on one end has $d and $src, not x and in"
        } elseif {$g eq "x" && $ends eq {avss in}} {
            set line [join [lreplace $words 2 2 m2g]]
            incr moved2
        }
    }
    lappend copy $line
}
if {$moved1 < 1 || $moved2 < 1} {
    fail "sabit_preamp has $moved1 devices with gate g1 between x and in and $moved2 with gate x between in and avss; the breaks need M1 and M2"
}
set f [open [file join $dir loop_cells.spice] w]
puts $f [join $copy \n]
close $f

# the deck: loop.sp's title, the header, the copied cells, then the rest of loop.sp
set f [open benches/loop.sp]
set body [read $f]
close $f
set cut [string first \n $body]
set deck [file join $dir loop.sp]
set f [open $deck w]
puts -nonewline $f [string range $body 0 $cut]
puts $f ".include \"$env(SIGNOFF_HEADER)\""
puts $f ".include \"[file join $dir loop_cells.spice]\""
puts -nonewline $f [string range $body [expr {$cut + 1}] end]
close $f

set env(ROOT) [pwd]
set log [file join $dir loop.log]
if {[catch {exec ngspice -b $deck > $log 2> $log.err}]} {
    fail "ngspice failed; see $log"
}
if {[catch {wave::ngspice_log_error $log} line]} { fail "ngspice: $line" }
if {$line ne ""} { fail "ngspice: $line; see $log" }
set text [wave::slurp $log]

# the figures and the loop messages, as loop.sp echoes them
set printed {}
foreach line [split $text \n] {
    if {[regexp {^([a-z_]+) =(.*)$} $line -> name value]} {
        set value [string trim $value]
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            fail "$name = $value is not a number"
        }
        puts $line
        lappend printed $name
    } elseif {[string match "loop *" $line]} {
        puts $line
    }
}
foreach name {pm_deg pm_both_deg pm_fvf_deg pm_mf_deg fc_both_mhz fc_fvf_mhz fc_mf_mhz} {
    if {$name ni $printed} {
        fail "$name was not printed; see $log"
    }
}
