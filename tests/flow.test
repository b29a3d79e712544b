#-------------------------------------------------------------------------------
# flow.test   slack and violation parsing of the flow script
#-------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches flow.tcl]
set cases [file join $here cases]

set setup [measure::read_text [file join $cases flow_setup_slow.rpt]]
set hold  [measure::read_text [file join $cases flow_hold_fast.rpt]]
set route [measure::read_text [file join $cases flow_route.log]]

# The two path groups of a report, in the order given.
proc groups {text} {
    set start [string first "\nStartpoint:" $text]
    list [string range $text 0 $start] [string range $text [expr {$start + 1}] end]
}

#-------------------------------------------------------------------------------
# Slack of one report
#-------------------------------------------------------------------------------

test setup-known {the clk group's output path is the worst setup path at slow} -body {
    flow::worst_slack $setup
} -result 0.3223

test hold-known {the register path is the worst hold path at fast} -body {
    flow::worst_slack $hold
} -result 0.0992

test hold-violated {a violated path keeps its sign} -body {
    flow::worst_slack [string map {"0.0992   slack (MET)" "-0.0415   slack (VIOLATED)"} $hold]
} -result -0.0415

test groups-swapped {the worst group is found in either order} -body {
    lassign [groups $setup] asynchronous clk
    list [flow::worst_slack $asynchronous$clk] [flow::worst_slack $clk\n$asynchronous]
} -result {0.3223 0.3223}

test group-alone {one group alone gives its own slack} -body {
    flow::worst_slack [lindex [groups $setup] 0]
} -result 14.9167

test no-paths {a report without paths fails} -body {
    flow::worst_slack "No paths found.\n"
} -returnCodes error -match glob -result {*no timed path*}

test garbled-slack {a slack that is not a number fails} -body {
    flow::worst_slack [string map {"0.3223   slack (MET)" "INF   slack (MET)"} $setup]
} -returnCodes error -match glob -result {*unreadable slack line*}

test truncated {a path cut off before its slack fails} -body {
    flow::worst_slack [string range $setup 0 [string last "data required time" $setup]]
} -returnCodes error -match glob -result {*2 paths but 1 slack lines*}

test missing-report {a report that was never written fails} -body {
    measure::read_text [file join $cases flow_absent.rpt]
} -returnCodes error -match glob -result {*cannot read*}

#-------------------------------------------------------------------------------
# Worst over corners
#-------------------------------------------------------------------------------

test corners-slow-worse {slow is the worse corner} -body {
    flow::worst_of {slow 0.3223 fast 0.6629}
} -result 0.3223

test corners-fast-worse {the same values with fast the worse corner} -body {
    flow::worst_of {slow 0.6629 fast 0.3223}
} -result 0.3223

test corners-negative {a negative slack wins over a larger positive one} -body {
    list [flow::worst_of {slow 0.0992 fast -0.0415}] [flow::worst_of {slow -0.0415 fast 0.0992}]
} -result {-0.0415 -0.0415}

test corners-none {no corner timed fails} -body {
    flow::worst_of {}
} -returnCodes error -match glob -result {*no corner*}

test corners-text {a slack that is not a number fails} -body {
    flow::worst_of {slow 0.3223 fast {}}
} -returnCodes error -match glob -result {*at fast is not a number*}

#-------------------------------------------------------------------------------
# Routing violations
#-------------------------------------------------------------------------------

test route-known {the last iteration's count is taken, not the first or the largest} -body {
    flow::route_violations $route
} -result 0

test route-left {violations left after the last iteration are counted} -body {
    flow::route_violations [string map {"Number of violations = 0." "Number of violations = 3."} $route]
} -result 3

test route-no-count {a log without iteration counts fails} -body {
    flow::route_violations [regsub -all -line {^.*DRT-0199.*$} $route {}]
} -returnCodes error -match glob -result {*no violation count*}

test route-unfinished {a log that stops before routing completes fails} -body {
    flow::route_violations [string range $route 0 [string first "DRT-0198" $route]-20]
} -returnCodes error -match glob -result {*did not complete*}

test route-empty {an empty log fails} -body {
    flow::route_violations ""
} -returnCodes error -match glob -result {*no violation count*}

cleanupTests
