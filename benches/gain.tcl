#!/usr/bin/env tclsh
#-------------------------------------------------------------------------------
# gain.tcl   range B to range A gain from codes and residues
#-------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts converter.tcl]

set inputs  {0.91 -0.73}

converter::setup

#-------------------------------------------------------------------------------
# Decks
#-------------------------------------------------------------------------------
# One run per range, each converting 0.91 V and then -0.73 V, which fall at
# different fractions of a code in both ranges. Conversion n
# tracks from 0.70 + n us and reports at 1.635 + n us. The input steps at
# 1.64 us, after the first report and before the second tracking phase.

set names {}
foreach range {A B} {
    set name gain_[string tolower $range]
    lappend names $name
    lassign $inputs plus minus
    set level [expr {$range eq "A" ? 0 : "{vdd}"}]
    converter::deck $name "gain: 0.91 V and -0.73 V in range $range" [join [list [subst -nocommands {
vinp_s  vinp_s  0 pwl(0 {0.8+$plus/2}  1.64u {0.8+$plus/2}  1.641u {0.8+$minus/2})
vinn_s  vinn_s  0 pwl(0 {0.8-$plus/2}  1.64u {0.8-$plus/2}  1.641u {0.8-$minus/2})
vrange  range_s 0 $level}] \
        [converter::host 0] "" [converter::record $name 2.68] ""] \n]
}

#-------------------------------------------------------------------------------
# Runs and figures
#-------------------------------------------------------------------------------

set logs [converter::run $names]

set fractions {}
set steps {}
set cpu 0.0
foreach name $names range {a b} {
    set records [converter::conversions $name]
    if {[llength $records] != 2} {
        error "gain: run $name gave [llength $records] conversions, expected 2"
    }
    foreach record $records sign {plus minus} {
        lassign $record code residue edge
        set step [converter::lsb_step $edge]
        lappend steps $step
        set fraction [measure::fractional_code $code $residue $step]
        lappend fractions $fraction
        puts [format "code_%s_%s = %d" $range $sign $code]
        puts [format "residue_%s_%s_mv = %.4f" $range $sign [expr {$residue * 1e3}]]
        puts [format "fraction_%s_%s = %.4f" $range $sign $fraction]
    }
    set cpu [expr {$cpu + [converter::cpu_seconds $name]}]
}

puts [format "lsb_step_mv = %.5f" [expr {[tcl::mathop::+ {*}$steps] / [llength $steps] * 1e3}]]
puts [format "ratio = %.6f" [measure::gain_ratio {*}$fractions]]
puts [format "netlist_ratio = %.6f" [measure::netlist_gain_ratio [file join $converter::root spice cdac.spice]]]
puts [format "cpu_s_per_us = %.1f" [expr {$cpu / (2 * 2.68)}]]
