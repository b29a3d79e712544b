#!/usr/bin/env tclsh
#-------------------------------------------------------------------------------
# pick_corner.tcl   corner whose log prints the largest figure
#-------------------------------------------------------------------------------
# tclsh scripts/pick_corner.tcl FIGURE CORNER=LOG ...

set here [file dirname [info script]]
source [file join $here converter.tcl]
source [file join $here stress.tcl]

if {[llength $argv] < 2} {
    error "pick_corner: give a figure and at least one CORNER=LOG"
}
set figure [lindex $argv 0]
set values {}
foreach argument [lrange $argv 1 end] {
    if {![regexp {^([^=]+)=(.+)$} $argument -> corner path]} {
        error "pick_corner: '$argument' is not CORNER=LOG"
    }
    dict set values $corner [converter::figure [converter::read_file $path] $figure]
}
puts [stress::largest $values]
