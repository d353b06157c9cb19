# wave.tcl - readers of ngspice wrdata and ASCII raw files

namespace eval wave {
    namespace export read names read_raw number finite
}

# finite decimal number as a double, or ""
proc wave::number {value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return ""
    }
    if {[scan $value %lf x] != 1} { return "" }
    # overflow: Inf stays Inf when halved
    if {$x != 0 && $x / 2.0 == $x} { return "" }
    return $x
}

proc wave::finite {value} {
    return [expr {[number $value] ne ""}]
}

# text of a file, or an error naming it
proc wave::slurp {path} {
    if {![file exists $path]} {
        error "wave: file not found: $path"
    }
    if {[catch {open $path r} fh]} {
        error "wave: cannot open $path: $fh"
    }
    set text [::read $fh]
    close $fh
    return $text
}

# wrdata header -> {line-number names}
proc wave::header {path lines} {
    set n 0
    set header {}
    foreach line $lines {
        incr n
        if {[string trim $line] ne ""} { set header [regexp -all -inline {\S+} $line]; break }
    }
    if {[llength $header] == 0} {
        error "wave: empty file: $path"
    }
    if {[llength $header] < 2} {
        error "wave: $path line $n: header '[string trim $line]' holds no vector after the scale"
    }
    foreach h $header {
        if {[string is double -strict $h]} {
            error "wave: $path line $n: first line is numbers, not vector names (write with 'set wr_vecnames')"
        }
    }
    return [list $n $header]
}

# vector names of a wrdata file, scale excluded
proc wave::names {path} {
    lassign [header $path [split [slurp $path] \n]] n header
    return [lrange $header 1 end]
}

# wrdata file -> dict: time and each asked vector, lists of numbers
proc wave::read {path names} {
    set lines [split [slurp $path] \n]
    lassign [header $path $lines] n header
    set want {}
    foreach name $names {
        set col [lsearch -exact $header $name]
        if {$col < 0} {
            error "wave: $path: no vector '$name' in header '[join $header { }]'"
        }
        if {$col == 0} {
            error "wave: $path: '$name' is the scale column, not a vector"
        }
        lappend want $name $col
    }

    set ncol [llength $header]
    set time {}
    set cols [dict create]
    foreach {name col} $want { dict set cols $name {} }
    set last {}
    foreach line [lrange $lines $n end] {
        incr n
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] == 0} { continue }
        if {[llength $row] != $ncol} {
            error "wave: $path line $n: [llength $row] columns, header has $ncol"
        }
        set vals {}
        foreach x $row {
            set v [number $x]
            if {$v eq ""} {
                error "wave: $path line $n: '$x' is not a finite number"
            }
            lappend vals $v
        }
        set row $vals
        set t [lindex $row 0]
        if {$last ne "" && $t <= $last} {
            error "wave: $path line $n: time $t does not increase (previous $last)"
        }
        set last $t
        lappend time $t
        foreach {name col} $want { dict lappend cols $name [lindex $row $col] }
    }
    if {[llength $time] < 2} {
        error "wave: $path: [llength $time] data rows, need at least 2"
    }
    return [dict merge [dict create time $time] $cols]
}

# one real plot of an ASCII raw file -> dict plotname, names, points
# (points: one list of values per point, in the order of names)
proc wave::read_raw {path} {
    set lines [split [string trimright [slurp $path]] \n]
    set nlines [llength $lines]
    set i 0
    # header
    set head [dict create]
    while {$i < $nlines} {
        set line [string trimright [lindex $lines $i] \r]
        incr i
        if {[string trim $line] eq ""} { continue }
        if {$line eq "Variables:"} { break }
        if {![regexp {^([A-Za-z][A-Za-z. ]*):\s*(.*)$} $line -> key value]} {
            error "wave: $path line $i: '$line' is not a raw-file header line"
        }
        dict set head $key [string trim $value]
    }
    if {$line ne "Variables:"} {
        error "wave: $path: no 'Variables:' line (not an ngspice ASCII raw file)"
    }
    foreach key {Plotname Flags {No. Variables} {No. Points}} {
        if {![dict exists $head $key]} { error "wave: $path: header has no '$key:'" }
    }
    if {[dict get $head Flags] ne "real"} {
        error "wave: $path: flags '[dict get $head Flags]', only real plots are read"
    }
    foreach {key var} {{No. Variables} nvar {No. Points} npts} {
        set x [dict get $head $key]
        if {![regexp {^[0-9]+$} $x] || $x < 1} {
            error "wave: $path: '$key: $x' is not a positive count"
        }
        set $var [scan $x %d]
    }
    # variables: TAB index TAB name TAB type (names may hold spaces)
    set names {}
    for {set k 0} {$k < $nvar} {incr k} {
        set line [string trimright [lindex $lines $i] \r]
        incr i
        set f [split $line \t]
        if {[llength $f] < 4 || [lindex $f 0] ne "" || [lindex $f 1] ne $k || [lindex $f 2] eq ""} {
            error "wave: $path line $i: variable $k expected, got '$line'"
        }
        lappend names [lindex $f 2]
    }
    set line [string trimright [lindex $lines $i] \r]
    incr i
    if {$line ne "Values:"} {
        error "wave: $path line $i: 'Values:' expected after $nvar variables, got '$line'"
    }
    # values: "index TAB value", then TAB value for the other variables
    set points {}
    for {set p 0} {$p < $npts} {incr p} {
        set row {}
        for {set k 0} {$k < $nvar} {incr k} {
            if {$i >= $nlines} {
                error "wave: $path: truncated at point $p, variable $k"
            }
            set line [string trimright [lindex $lines $i] \r]
            incr i
            set f [regexp -all -inline {\S+} $line]
            if {$k == 0} {
                if {[llength $f] != 2 || [lindex $f 0] ne $p} {
                    error "wave: $path line $i: point $p expected as 'index value', got '$line'"
                }
                set x [lindex $f 1]
            } else {
                if {[llength $f] != 1} {
                    error "wave: $path line $i: one value expected, got '$line'"
                }
                set x [lindex $f 0]
            }
            set v [number $x]
            if {$v eq ""} {
                error "wave: $path line $i: '$x' is not a finite number"
            }
            lappend row $v
        }
        lappend points $row
    }
    foreach line [lrange $lines $i end] {
        if {[string trim $line] ne ""} {
            error "wave: $path line [expr {$i + 1}]: more after the last point (one plot only)"
        }
        incr i
    }
    return [dict create plotname [dict get $head Plotname] names $names points $points]
}

# the first line of an ngspice log (stdout and stderr) that reports an error, or "" for none;
# a gmin-stepping method that gives way to the next is a note, not a failure
proc wave::ngspice_error {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {gmin stepping failed} $line]} continue
        if {[regexp -nocase {^\s*(error|fatal)|error:|failed|aborted|too small|no such|not available|undefined|cannot|can't|(upper|lower) limit|non-existent} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# the first error line of an ngspice run whose stdout went to LOG and stderr to LOG.err, or ""
proc wave::ngspice_log_error {log} {
    set text ""
    foreach path [list $log $log.err] {
        append text [slurp $path] \n
    }
    return [ngspice_error $text]
}
