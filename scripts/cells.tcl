#!/usr/bin/env tclsh
#-------------------------------------------------------------------------------
# cells.tcl   leaf blocks and drawn cells of a cells file
#-------------------------------------------------------------------------------

namespace eval cells {}

# The cells of [library] and of each [[cell]] entry, in file order, as a list
# of name and drawn (1 where the entry has a layout key)
proc cells::read {path} {
    if {![file exists $path]} {
        error "cells: no cells file $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    set entries {}
    set table ""
    set name ""
    set drawn 0
    foreach line [concat [split $text \n] {[end]}] {
        set line [string trim [regsub {#.*$} $line {}]]
        if {[string match {\[*\]} $line]} {
            if {$table eq {[[cell]]}} {
                if {$name eq ""} {
                    error "cells: a \[\[cell\]\] entry of $path has no name"
                }
                lappend entries [list $name $drawn]
            }
            set table $line
            set name ""
            set drawn 0
        } elseif {$table eq {[library]} && [regexp {^cells\s*=\s*\[(.*)\]$} $line -> list]} {
            foreach item [split $list ,] {
                if {![regexp {^\s*"([A-Za-z0-9_]+)"\s*$} $item -> value]} {
                    error "cells: unreadable library cell '$item' in $path"
                }
                lappend entries [list $value 0]
            }
        } elseif {$table eq {[[cell]]} && [regexp {^name\s*=\s*"([A-Za-z0-9_]+)"$} $line -> value]} {
            set name $value
        } elseif {$table eq {[[cell]]} && [regexp {^layout\s*=} $line]} {
            set drawn 1
        }
    }
    if {![llength $entries]} {
        error "cells: $path lists no cell"
    }
    return $entries
}

proc cells::all {path} {
    lmap entry [read $path] {lindex $entry 0}
}

proc cells::drawn {path} {
    set names {}
    foreach entry [read $path] {
        lassign $entry name drawn
        if {$drawn} {
            lappend names $name
        }
    }
    if {![llength $names]} {
        error "cells: $path lists no drawn cell"
    }
    return $names
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv which path
    if {$which ni {all drawn}} {
        error "usage: cells.tcl all|drawn CELLS_FILE"
    }
    puts [join [cells::$which $path]]
}
