#!/usr/bin/env tclsh
#-------------------------------------------------------------------------------
# gain.tcl   range B to range A gain from codes and residues
#-------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts converter.tcl]

converter::setup

#-------------------------------------------------------------------------------
# Deck
#-------------------------------------------------------------------------------
# One run that converts 0.91 V and then -0.73 V in range A, and the same two
# in range B, which fall at different fractions of a code in both ranges.
# One run carries one wake-up where two runs carried two. Conversion n
# tracks from 0.70 + n us and reports at 1.635 + n us. Input and range step
# at 1.64 + n us, after a report and before the next tracking phase.

set sequence {A 0.91 A -0.73 B 0.91 B -0.73}
set stop [expr {0.68 + [llength $sequence] / 2}]

set plus  {}
set minus {}
set level {}
foreach {range input} $sequence {
    lappend plus  [format %.6g [expr {0.8 + $input / 2.0}]]
    lappend minus [format %.6g [expr {0.8 - $input / 2.0}]]
    lappend level [expr {$range eq "A" ? 0 : "{vdd}"}]
}
converter::deck gain "gain: 0.91 V and -0.73 V in range A, then in range B" [join [list \
    "vinp_s  vinp_s  0 [converter::step_pwl $plus]" \
    "vinn_s  vinn_s  0 [converter::step_pwl $minus]" \
    "vrange  range_s 0 [converter::step_pwl $level]" \
    [converter::host 0] "" [converter::record gain $stop] ""] \n]

#-------------------------------------------------------------------------------
# Run and figures
#-------------------------------------------------------------------------------

set logs [converter::run gain]

set records [converter::conversions gain]
if {[llength $records] != [llength $sequence] / 2} {
    error "gain: run gain gave [llength $records] conversions, expected [expr {[llength $sequence] / 2}]"
}
set fractions {}
set steps {}
foreach record $records {range input} $sequence sign {plus minus plus minus} {
    lassign $record code residue edge
    set step [converter::lsb_step $edge]
    lappend steps $step
    set fraction [measure::fractional_code $code $residue $step]
    lappend fractions $fraction
    set range [string tolower $range]
    puts [format "code_%s_%s = %d" $range $sign $code]
    puts [format "residue_%s_%s_mv = %.4f" $range $sign [expr {$residue * 1e3}]]
    puts [format "fraction_%s_%s = %.4f" $range $sign $fraction]
}

puts [format "lsb_step_mv = %.5f" [expr {[tcl::mathop::+ {*}$steps] / [llength $steps] * 1e3}]]
puts [format "ratio = %.6f" [measure::gain_ratio {*}$fractions]]
puts [format "netlist_ratio = %.6f" [measure::netlist_gain_ratio [file join $converter::root spice cdac.spice]]]
puts [format "cpu_s_per_us = %.1f" [expr {[converter::cpu_seconds gain] / $stop}]]
