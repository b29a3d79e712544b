#-------------------------------------------------------------------------------
# supply.tcl   ramped supplies and windowed peaks for power-up runs
#-------------------------------------------------------------------------------

namespace eval supply {}

proc supply::ramp {window level} {
    lassign $window start end
    if {![string is double -strict $start] || ![string is double -strict $end] || $end <= $start} {
        error "supply: '$window' is not a ramp window in us"
    }
    return "pwl(0 0 ${start}u 0 ${end}u $level)"
}

# Harness text with VDDA and VDDD on one ramp and VDDH on another, each to
# the level that the harness gave it. Every one of the three sources must be
# found, or the run would keep a fixed rail.
# The harness's initial conditions are dropped. A power-up run starts from
# its operating point, where .ic would hold the rails up against the ramps.
proc supply::ramped_harness {harness analog high} {
    regsub -all -line {^\.ic\s.*\n(\+.*\n)*} $harness "" harness
    set count 0
    foreach {source node window} [list vvdda vdda_s $analog vvddd vddd_s $analog vvddh vddh_s $high] {
        set pattern [format {^(%s\s+%s\s+0\s+)(\{[^\}]*\})\s*$} $source $node]
        incr count [regsub -line $pattern $harness "\\1[ramp $window {\2}]" harness]
    }
    if {$count != 3} {
        error "supply: ramped $count of the 3 supply sources of the harness"
    }
    return $harness
}

# Value and time of a meas max or min line in a run log
proc supply::peak {log name} {
    set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    if {![regexp -line "^$name\\s*=\\s*($number)\\s+at=\\s*($number)\\s*\$" $log -> value time]} {
        error "supply: the run printed no measured peak for $name"
    }
    list $value $time
}
