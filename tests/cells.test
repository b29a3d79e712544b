#-------------------------------------------------------------------------------
# cells.test   leaf blocks and drawn cells read from a cells file
#-------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts cells.tcl]
set cases [file join $here cases]
set project [file join $here .. signoff sar_adc.cells.toml]

test cells-drawn {the drawn cells are the cell entries with a layout, in order} -body {
    cells::drawn [file join $cases cells_sample.toml]
} -result {sw_top sw_in_16}

test cells-all {the library cells come first, then every cell entry} -body {
    cells::all [file join $cases cells_sample.toml]
} -result {cdac comparator decap sw_top sw_ref_1 sw_in_16}

test cells-project {the project's cells file lists every drawn cell among its cells} -body {
    set all [cells::all $project]
    set missing {}
    foreach cell [cells::drawn $project] {
        if {$cell ni $all} {
            lappend missing $cell
        }
    }
    list [expr {[llength [cells::drawn $project]] > 0}] $missing
} -result {1 {}}

test cells-unnamed {a cell entry without a name fails} -body {
    cells::all [file join $cases cells_unnamed.toml]
} -returnCodes error -match glob -result {*has no name*}

test cells-none-drawn {a file without a drawn cell fails} -body {
    cells::drawn [file join $cases cells_undrawn.toml]
} -returnCodes error -match glob -result {*no drawn cell*}

test cells-garbled {a library cell that is not a quoted name fails} -body {
    cells::all [file join $cases cells_garbled.toml]
} -returnCodes error -match glob -result {*unreadable library cell*}

test cells-missing {a missing file fails} -body {
    cells::all [file join $cases no_such_cells.toml]
} -returnCodes error -match glob -result {*no cells file*}

cleanupTests
