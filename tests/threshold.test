#-------------------------------------------------------------------------------
# threshold.test   bisection, deck and decisions of the threshold runs
#-------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts threshold.tcl]

set cdac {units {9 512 d 1} unit_w 1.5e-6 unit_l 1.5e-6 top_wire 1.5e-13}

# ideal comparators with thresholds in volts
proc ideal {thresholds inputs} {
    dict map {name input} $inputs {expr {$input > [dict get $thresholds $name]}}
}

#-------------------------------------------------------------------------------
# Bisection
#-------------------------------------------------------------------------------


test unit-total-known {the units of every group add up} -body {
    threshold::unit_total {units {9 512 8 256 d 1} unit_w 1.5u}
} -result 769

test unit-total-missing {a description without unit counts fails} -body {
    threshold::unit_total {unit_w 1.5u}
} -returnCodes error -match glob -result {*not known in dictionary*}

test steps-known {steps from 1 LSB either side to 2 uV} -body {
    threshold::steps -2.34375e-3 2.34375e-3 2e-6
} -result 12

test steps-empty {an empty window fails} -body {
    threshold::steps 1e-3 1e-3 2e-6
} -returnCodes error -match glob -result {*empty window*}

test bisect-known {two cases in lockstep, unequal thresholds in both orders} -body {
    set windows {a {-2e-3 2e-3} b {-2e-3 2e-3}}
    set first  [threshold::bisect $windows 1e-6 [list ideal {a 0.123e-3 b -0.456e-3}]]
    set second [threshold::bisect $windows 1e-6 [list ideal {a -0.456e-3 b 0.123e-3}]]
    lmap value [list {*}[dict values $first] {*}[dict values $second]] {format %.3f [expr {$value * 1e3}]}
} -result {0.123 -0.456 -0.456 0.123}

test bisect-resolution {the result lies within the resolution of the threshold} -body {
    set found [threshold::bisect {a {-1e-3 3e-3}} 2e-6 [list ideal {a 1.2345e-3}]]
    expr {abs([dict get $found a] - 1.2345e-3) <= 2e-6}
} -result 1

test bisect-outside {a threshold outside the window fails} -body {
    threshold::bisect {a {-1e-3 1e-3}} 1e-5 [list ideal {a 5e-3}]
} -returnCodes error -match glob -result {*decided 0 at every step*}

test bisect-garbled {a decision that is neither 0 nor 1 fails} -body {
    threshold::bisect {a {-1e-3 1e-3}} 1e-5 {apply {{inputs} {dict create a maybe}}}
} -returnCodes error -match glob -result {*neither 0 nor 1*}

test bisect-missing {a case left without a decision fails} -body {
    threshold::bisect {a {-1e-3 1e-3} b {-1e-3 1e-3}} 1e-5 {apply {{inputs} {dict create a 1}}}
} -returnCodes error -match glob -result {*no decision for b*}

test memory-known {distance of unequal thresholds in both orders} -body {
    list [threshold::memory 0.0315 -0.0269] [threshold::memory -0.0269 0.0315] [threshold::memory 0.2 0.1]
} -result {0.0584 0.0584 0.1}

test memory-garbled {a threshold that is not a number fails} -body {
    threshold::memory 0.0315 {}
} -returnCodes error -match glob -result {*is not a number*}

#-------------------------------------------------------------------------------
# Deck
#-------------------------------------------------------------------------------

test deck-stimulus {bottom plates at half of each input either way} -body {
    set lines [threshold::deck_lines {2e-3 -2e-3} 0.5e-3 $cdac]
    regexp {vbotp\s+\S+\s+0\s+pwl\(([^)]*)\)} [join $lines \n] -> plus
    regexp {vbotn\s+\S+\s+0\s+pwl\(([^)]*)\)} [join $lines \n] -> minus
    set values {}
    foreach {time value} $plus {
        lappend values [format %.2e $value]
    }
    list [lsort -unique -real $values] [lindex $minus end] [llength [lsearch -all $lines {.meas tran outp_*}]]
} -result {{-1.00e-03 0.00e+00 2.50e-04 1.00e-03} -2.500000000e-04 3}

test deck-array {the array and its route on each top plate} -body {
    set lines [threshold::deck_lines {} 1e-3 $cdac comparator_nmos]
    list [lsearch -inline $lines {xcap_p*}] [lsearch -inline $lines {xcw_p*}] [lsearch -inline $lines {xdut*}]
} -result {{xcap_p  inp     botp  cap_cmim w=1.5e-6 l=1.5e-6 m=513} {xcw_p   inp     0  cparasitic c=1.5e-13} {xdut    inp inn clk outp outn vdda 0  comparator_nmos}}

test deck-repeat {a second deck keeps the clock edges of the first} -body {
    set first  [lsearch -inline [threshold::deck_lines {1e-3} 0 $cdac] {vclk*}]
    set second [lsearch -inline [threshold::deck_lines {1e-3} 0 $cdac] {vclk*}]
    list [expr {$first eq $second}] $first
} -result {1 {vclk    clk_in  0  pulse(0 {vdd} 40e-9 100e-12 100e-12 31.15e-9 62.5e-9)}}

test deck-garbled {an input that is not a number fails} -body {
    threshold::deck_lines {1e-3 1m} 0 $cdac
} -returnCodes error -match glob -result {*'1m' is not a number*}

test history-known {eight residues of one sign, rising to half the full scale} -body {
    list [threshold::equal_history 8 1 1.0] [threshold::equal_history 3 -1 0.5]
} -result {{2.0 4.0 8.0 16.0 32.0 64.0 128.0 256.0} {-32.0 -64.0 -128.0}}

test history-sign {a sign other than 1 or -1 fails} -body {
    threshold::equal_history 8 0 1e-3
} -returnCodes error -match glob -result {*is not a conversion's*}

#-------------------------------------------------------------------------------
# Decisions
#-------------------------------------------------------------------------------

set log "outp_1 = 1.2\noutn_1 = 1e-6\noutp_2 = 2e-7\noutn_2 = 1.19\noutp_3 = 1.2\noutn_3 = 3e-7\n"

test decisions-known {outp high reads 1, outn high reads 0} -body {
    threshold::decisions $log 3 1.2
} -result {1 0 1}

test decisions-undecided {both outputs high fails} -body {
    threshold::decisions "outp_1 = 1.2\noutn_1 = 1.1\n" 1 1.2
} -returnCodes error -match glob -result {*cycle 1 left outp and outn at 1 1*}

test decisions-missing {a cycle without its measure fails} -body {
    threshold::decisions $log 4 1.2
} -returnCodes error -match glob -result {*no value for outp_4*}

test checked-known {the test decision after a history that decided as its inputs} -body {
    threshold::checked_decision $log {2e-3 -4e-3} 1.2
} -result 1

test checked-against {a history cycle that decided against its input fails} -body {
    threshold::checked_decision $log {2e-3 4e-3} 1.2
} -returnCodes error -match glob -result {*cycle at 4e-3 decided 0*}

cleanupTests
