# wave.tcl - read an ngspice `wrdata` file written with
#   set wr_singlescale
#   set wr_vecnames
# First line: vector names, the first one the scale (time), e.g. "time v(out)".
# Then one row per point: whitespace-separated numbers, one per name.
#
# Every defect fails with a Tcl error that names the file and the line:
# missing or unreadable file, empty file, no data rows, a header without an
# asked vector, a row with the wrong column count, a value that is not a
# finite number, a time that does not increase strictly.

namespace eval wave {
    namespace export read number finite
}

# number VALUE -> VALUE as a double if it is a finite decimal number
# (e.g. 1, -2.5, 3e-9); "" otherwise. NaN, Inf, hex and overflow are refused,
# and a leading zero is decimal (Tcl's expr would read 010 as octal 8).
proc wave::number {value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return ""
    }
    if {[scan $value %lf x] != 1} { return "" }
    # overflow gives Inf: Inf stays Inf when halved
    if {$x != 0 && $x / 2.0 == $x} { return "" }
    return $x
}

# finite VALUE -> 1 if VALUE is a finite decimal number.
proc wave::finite {value} {
    return [expr {[number $value] ne ""}]
}

# read PATH NAMES -> dict with key "time" (the first column, in seconds) and
# one key per name in NAMES (e.g. "v(cin)"), each a list of numbers.
proc wave::read {path names} {
    if {![file exists $path]} {
        error "wave: file not found: $path"
    }
    if {[catch {open $path r} fh]} {
        error "wave: cannot open $path: $fh"
    }
    set text [::read $fh]
    close $fh
    set lines [split $text \n]

    # header: the first non-blank line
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
