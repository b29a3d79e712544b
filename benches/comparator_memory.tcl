#!/usr/bin/env tclsh
#-------------------------------------------------------------------------------
# comparator_memory.tcl   comparator threshold after runs of equal decisions
#-------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_params.tcl]
source [file join $root scripts threshold.tcl]

# range A LSB at the input, differential (V)
set lsb        [expr {2.4 / 1024.0}]
set resolution 2e-6

model_params::setup
set model_params::jobs 2
set cdac   [model_params::read_cdac [measure::read_text $env(SIGNOFF_NETLIST)]]
set supply $env(SIGNOFF_VDD)

# Eight decisions on the residues of a conversion's first trials, from
# 2 LSB up to 256 LSB, all high (outp) or all low. The largest comes last
# because it leaves the pair drains furthest apart.
set runs [dict create \
    high [threshold::equal_history 8 1 $lsb] \
    low  [threshold::equal_history 8 -1 $lsb]]
set step 0

proc decide {inputs} {
    global runs cdac supply step
    incr step
    set names {}
    dict for {name input} $inputs {
        set deck [format memory_%s_%02d $name $step]
        model_params::deck $deck "comparator memory, $name history" [concat \
            [model_params::includes 1] \
            [threshold::deck_lines [dict get $runs $name] $input $cdac]]
        lappend names $deck
    }
    set logs [model_params::run $names]
    set decisions [dict create]
    foreach name [dict keys $inputs] deck $names {
        dict set decisions $name [threshold::checked_decision [dict get $logs $deck] [dict get $runs $name] $supply]
    }
    return $decisions
}

#-------------------------------------------------------------------------------
# Bisection and figures
#-------------------------------------------------------------------------------

set span    [expr {8 * $lsb}]
set windows [dict create high [list [expr {-$span}] $span] low [list [expr {-$span}] $span]]
set found [threshold::bisect $windows $resolution decide]

set afterHigh [expr {[dict get $found high] * 1e3}]
set afterLow  [expr {[dict get $found low] * 1e3}]
puts [format "threshold_after_high_mv = %.4f" $afterHigh]
puts [format "threshold_after_low_mv = %.4f" $afterLow]
puts [format "memory_mv = %.4f" [threshold::memory $afterHigh $afterLow]]
puts [format "resolution_mv = %.4f" [expr {$resolution * 1e3}]]
