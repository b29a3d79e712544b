#-------------------------------------------------------------------------------
# flow.tcl   stock OpenROAD flow and two-corner timing of sar_ctrl
#-------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. scripts measure.tcl]

namespace eval flow {
    variable root    [file normalize [file join [file dirname [info script]] ..]]
    variable work    [file join $root build flow]
    variable results [file join $work results ihp-sg13g2 sar_ctrl base]
    variable logs    [file join $work logs ihp-sg13g2 sar_ctrl base]
    variable corners {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    }
}

proc flow::flow_home {} {
    expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}
}

#-------------------------------------------------------------------------------
# Report parsing
#-------------------------------------------------------------------------------

# Worst slack of a report_checks report, one path per group. Every path must
# end in a slack line that reads as a number.
proc flow::worst_slack {text} {
    set starts [regexp -all -line {^\s*Startpoint:} $text]
    set lines  [regexp -all -inline -line {^.*\mslack\M.*$} $text]
    set slacks {}
    foreach line $lines {
        if {![regexp {^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$} $line -> value]} {
            error "flow: unreadable slack line '[string trim $line]'"
        }
        lappend slacks $value
    }
    if {![llength $slacks]} {
        error "flow: no timed path in the report"
    }
    if {$starts != [llength $slacks]} {
        error "flow: $starts paths but [llength $slacks] slack lines"
    }
    return [tcl::mathfunc::min {*}$slacks]
}

# Worst of the per-corner slacks, given as a corner-to-slack dictionary.
proc flow::worst_of {slacks} {
    if {![dict size $slacks]} {
        error "flow: no corner was timed"
    }
    foreach {corner value} $slacks {
        if {![string is double -strict $value]} {
            error "flow: slack '$value' at $corner is not a number"
        }
    }
    return [tcl::mathfunc::min {*}[dict values $slacks]]
}

# Violations left by the detailed router, from its last iteration count. The
# log must also show that routing completed.
proc flow::route_violations {text} {
    set counts [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.} $text]
    if {![llength $counts]} {
        error "flow: no violation count in the detailed-routing log"
    }
    if {![regexp {\[INFO DRT-0198\] Complete detail routing\.} $text]} {
        error "flow: detailed routing did not complete"
    }
    return [lindex $counts end]
}

#-------------------------------------------------------------------------------
# Steps
#-------------------------------------------------------------------------------

proc flow::run_flow {} {
    variable root
    variable work

    # Every run starts from an empty tree, because the stock makefile does not
    # track the hook scripts and settings in flow/.
    file delete -force $work
    file mkdir $work

    # An outer make's job server would let the stock flow run stages side by side.
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
        unset -nocomplain ::env($name)
    }
    set log [file join $work flow.log]
    cd $work
    if {[catch {exec make -f [file join [flow_home] Makefile] \
                     DESIGN_CONFIG=[file join $root flow config.mk] finish >& $log}]} {
        error "flow: the stock flow failed, see $log"
    }
    cd $root
}

# One OpenSTA session for one Liberty corner, on the routed netlist and its
# extracted parasitics, writing the setup and hold reports.
proc flow::time_corner {corner liberty} {
    variable root
    variable work
    variable results

    set dir [file join $work sta $corner]
    file mkdir $dir
    set libertyPath [file join [flow_home] platforms ihp-sg13g2 lib $liberty]
    set netlist     [file join $results 6_final.v]
    set parasitics  [file join $results 6_final.spef]
    set constraints [file join $root flow constraint.sdc]
    set setupReport [file join $dir setup.rpt]
    set holdReport  [file join $dir hold.rpt]
    set checkReport [file join $dir check_setup.rpt]
    set script      [file join $dir sta.tcl]

    set handle [open $script w]
    puts $handle [subst -nocommands {
        if {[catch {
            read_liberty $libertyPath
            read_verilog $netlist
            link_design sar_ctrl
            read_spef $parasitics

            set ::clock_tree_built 1
            source $constraints
            set_timing_derate -early 0.95
            set_timing_derate -late  1.05

            # The SDC sets loads after the first read, and OpenSTA times a late
            # load wrongly until the parasitics are read again.
            read_spef $parasitics

            set sta_recovery_removal_checks_enabled 1
            set sta_gated_clock_checks_enabled      1
            report_checks -path_delay max -group_path_count 1 -digits 4 > $setupReport
            report_checks -path_delay min -group_path_count 1 -digits 4 > $holdReport
            check_setup -verbose > $checkReport
        } message]} {
            puts stderr "sta: \$message"
            exit 1
        }
        exit 0
    }]
    close $handle

    if {[catch {exec sta -no_init -no_splash -exit $script >& [file join $dir sta.log]}]} {
        error "flow: OpenSTA failed at the $corner corner, see [file join $dir sta.log]"
    }
    return [list [worst_slack [measure::read_text $setupReport]] [worst_slack [measure::read_text $holdReport]]]
}

proc flow::main {} {
    variable corners
    variable logs

    set start [clock seconds]
    run_flow

    set setup {}
    set hold  {}
    foreach {corner liberty} $corners {
        lassign [time_corner $corner $liberty] setupSlack holdSlack
        dict set setup $corner $setupSlack
        dict set hold  $corner $holdSlack
    }
    set violations [route_violations [measure::read_text [file join $logs 5_2_route.log]]]

    puts "setup_slack_ns = [worst_of $setup]"
    puts "hold_slack_ns = [worst_of $hold]"
    puts "route_violations = $violations"
    puts stderr "flow: setup $setup, hold $hold, [expr {[clock seconds] - $start}] s wall time"
}

if {[info script] eq $::argv0} {
    if {[catch {flow::main} message]} {
        puts stderr $message
        exit 1
    }
}
