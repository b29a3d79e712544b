#-------------------------------------------------------------------------------
# threshold.tcl   comparator input threshold by bisection
#-------------------------------------------------------------------------------

namespace eval threshold {
    # clock and stimulus timing (s)
    variable period    62.5e-9
    variable high      31.15e-9
    variable edge      100e-12
    variable first     40e-9
    variable lead      30e-9
    variable sample    30e-9
    variable tmax      200e-12
}

#-------------------------------------------------------------------------------
# Bisection
#-------------------------------------------------------------------------------

# Steps that halve a window down to a resolution
proc threshold::steps {low high resolution} {
    if {$resolution <= 0 || $high <= $low} {
        error "threshold: empty window $low to $high or resolution $resolution"
    }
    expr {max(1, int(ceil(log(($high - $low) / $resolution) / log(2.0))))}
}

# Bisects several cases in lockstep. windows maps each case to {low high};
# decide is a command prefix that takes a dict of case and input and returns
# a dict of case and decision, 1 where the input lies above the threshold.
# Returns each case's threshold as the middle of its last bracket. A case
# that never saw both decisions had its threshold outside the window.
proc threshold::bisect {windows resolution decide} {
    set state [dict create]
    set count 0
    dict for {name window} $windows {
        lassign $window low high
        set count [expr {max($count, [steps $low $high $resolution])}]
        dict set state $name [dict create low $low high $high seen {}]
    }
    for {set step 0} {$step < $count} {incr step} {
        set inputs [dict create]
        dict for {name case} $state {
            dict set inputs $name [expr {([dict get $case low] + [dict get $case high]) / 2.0}]
        }
        set decisions [{*}$decide $inputs]
        dict for {name input} $inputs {
            if {![dict exists $decisions $name]} {
                error "threshold: no decision for $name at $input"
            }
            set decision [dict get $decisions $name]
            if {$decision ni {0 1}} {
                error "threshold: decision '$decision' for $name at $input is neither 0 nor 1"
            }
            dict set state $name [expr {$decision ? "high" : "low"}] $input
            dict with state $name {
                if {$decision ni $seen} {
                    lappend seen $decision
                }
            }
        }
    }
    set result [dict create]
    dict for {name case} $state {
        if {[llength [dict get $case seen]] != 2} {
            error "threshold: $name decided [dict get $case seen] at every step, so its threshold lies outside [dict get $windows $name]"
        }
        dict set result $name [expr {([dict get $case low] + [dict get $case high]) / 2.0}]
    }
    return $result
}

# Memory figure: the distance between the thresholds after the two histories,
# whichever lies higher
proc threshold::memory {afterHigh afterLow} {
    foreach value [list $afterHigh $afterLow] {
        if {![string is double -strict $value]} {
            error "threshold: threshold '$value' is not a number"
        }
    }
    expr {abs($afterHigh - $afterLow)}
}

#-------------------------------------------------------------------------------
# Deck
#-------------------------------------------------------------------------------

# Rising clock edge of cycle k, counted from 1
proc threshold::evaluate_at {cycle} {
    variable period
    variable first
    expr {$first + ($cycle - 1) * $period}
}

# All units of one array, from the group counts of model_params::read_cdac
proc threshold::unit_total {cdac} {
    set total 0
    foreach count [dict values [dict get $cdac units]] {
        incr total $count
    }
    return $total
}

# Netlist lines of a threshold run. The history is a list of inputs, one a
# cycle, and the last cycle converts input. Inputs are in volts, differential
# at the bottom plates.
proc threshold::deck_lines {history input cdac {subckt comparator}} {
    variable period
    variable high
    variable edge
    variable first
    variable lead
    variable sample
    variable tmax

    set w     [dict get $cdac unit_w]
    set l     [dict get $cdac unit_l]
    set wire  [dict get $cdac top_wire]
    set units [unit_total $cdac]

    # bottom-plate steps, one at the start of each reset
    foreach value [concat $history [list $input]] {
        if {![string is double -strict $value]} {
            error "threshold: input '$value' is not a number"
        }
    }
    set values [concat $history [list $input]]
    set plus  {0 0}
    set minus {0 0}
    set previous 0.0
    set cycle 0
    foreach value $values {
        incr cycle
        set start [expr {[evaluate_at $cycle] - $lead}]
        set end   [expr {$start + $edge}]
        lappend plus  [format %.6e $start] [format %.9e [expr {$previous / 2.0}]] \
                      [format %.6e $end]   [format %.9e [expr {$value / 2.0}]]
        lappend minus [format %.6e $start] [format %.9e [expr {-$previous / 2.0}]] \
                      [format %.6e $end]   [format %.9e [expr {-$value / 2.0}]]
        set previous $value
    }
    set stop [expr {[evaluate_at $cycle] + $sample + 0.5e-9}]

    set lines [list \
        "" \
        "vvdda   vdda    0  {vdd}" \
        "vvddd   vddd    0  {vdd}" \
        "vvcm    vcm     0  0.6" \
        "" \
        "* clock through a kit cell, high evaluates" \
        "vclk    clk_in  0  pulse(0 {vdd} $first $edge $edge $high $period)" \
        "xclk    clk     clk_in vddd 0  sg13g2_buf_1" \
        "xcw_clk clk     0  cparasitic c=20f" \
        "" \
        "* Top plates: the whole array and its route, driven from the bottom plates" \
        "* through 1 kohm. The 1 Gohm bleeds set the operating point and lose under" \
        "* 0.02 % of a top plate's charge over the run." \
        "vbotp   botp_s  0  pwl([join $plus])" \
        "vbotn   botn_s  0  pwl([join $minus])" \
        "rbotp   botp_s  botp  1k" \
        "rbotn   botn_s  botn  1k" \
        "xcap_p  inp     botp  cap_cmim w=$w l=$l m=$units" \
        "xcap_n  inn     botn  cap_cmim w=$w l=$l m=$units" \
        "xcw_p   inp     0  cparasitic c=$wire" \
        "xcw_n   inn     0  cparasitic c=$wire" \
        "rbleedp inp     vcm  1g" \
        "rbleedn inn     vcm  1g" \
        "" \
        "* comparator and the core's load on it" \
        "xdut    inp inn clk outp outn vdda 0  $subckt" \
        "xcw_out outp    0  cparasitic c=20f" \
        "xload   bufp    outp vddd 0  sg13g2_buf_1" \
        "" \
        ".save v(outp) v(outn) v(inp) v(inn)" \
        ".tran 20p [format %.6e $stop] 0 [format %.3e $tmax]"]
    for {set k 1} {$k <= $cycle} {incr k} {
        set at [format %.6e [expr {[evaluate_at $k] + $sample}]]
        set before [format %.6e [expr {[evaluate_at $k] - 0.2e-9}]]
        lappend lines ".meas tran outp_$k find v(outp) at=$at" ".meas tran outn_$k find v(outn) at=$at" \
            ".meas tran vin_$k find par('v(inp)-v(inn)') at=$before"
    }
    return $lines
}

#-------------------------------------------------------------------------------
# Decisions
#-------------------------------------------------------------------------------

# Decision of every cycle from a run's log: 1 for outp high and outn low, 0
# for the opposite. Any other state is an error.
proc threshold::decisions {log cycles supply} {
    set pattern {[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?}
    set result {}
    for {set k 1} {$k <= $cycles} {incr k} {
        set levels {}
        foreach side {outp outn} {
            if {![regexp -line "^\\s*${side}_$k\\s*=\\s*(\\S+)" $log -> value] || ![regexp "^$pattern\$" $value]} {
                error "threshold: the run printed no value for ${side}_$k"
            }
            lappend levels [expr {$value > $supply / 2.0}]
        }
        switch -- [join $levels] {
            "1 0"   { lappend result 1 }
            "0 1"   { lappend result 0 }
            default { error "threshold: cycle $k left outp and outn at [join $levels]" }
        }
    }
    return $result
}

# Test decision of a run whose history must have decided as the signs of
# its inputs say
proc threshold::checked_decision {log history supply} {
    set all [decisions $log [expr {[llength $history] + 1}] $supply]
    foreach value $history decision [lrange $all 0 end-1] {
        if {$value == 0 || $decision != ($value > 0)} {
            error "threshold: a history cycle at $value decided $decision"
        }
    }
    lindex $all end
}

# Residues of a conversion's first trials that all decide the same way, in
# rising order, so that the largest (half the full scale) comes just before
# the test. lsb is in volts.
proc threshold::equal_history {count sign lsb} {
    if {$sign ni {1 -1} || $count < 1 || $count > 9} {
        error "threshold: a history of $count decisions of sign '$sign' is not a conversion's"
    }
    set result {}
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        lappend result [expr {$sign * $lsb * 2 ** (8 - $k)}]
    }
    return $result
}
