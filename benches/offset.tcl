#!/usr/bin/env tclsh
#-------------------------------------------------------------------------------
# offset.tcl   untrimmed offset of a zero input in both ranges
#-------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts converter.tcl]

converter::setup

# Range A, then range B from 1.64 us, after the first report and before the
# second tracking phase.
converter::deck offset "offset: zero input in range A, then in range B" [join [list {
vinp_s  vinp_s  0 0.8
vinn_s  vinn_s  0 0.8
vrange  range_s 0 pwl(0 0 1.64u 0 1.641u {vdd})} \
    [converter::host 0] "" [converter::record offset 2.68] ""] \n]

set logs [converter::run offset]

set records [converter::conversions offset]
if {[llength $records] != 2} {
    error "offset: read [llength $records] conversions, expected 2"
}
# The offset is the code of the zero input less its ideal continuous code,
# because code plus residue rebuilds the input and so removes the
# comparator offset, which the host sees. The continuous code is printed
# beside it as the offset of the sampling and the array alone.
foreach record $records range {a b} {
    lassign $record code residue edge
    set fraction [measure::fractional_code $code $residue [converter::lsb_step $edge]]
    puts [format "code_%s = %d" $range $code]
    puts [format "residue_%s_mv = %.4f" $range [expr {$residue * 1e3}]]
    puts [format "array_%s_lsb = %.2f" $range [measure::zero_offset $fraction [string toupper $range]]]
    puts [format "range_%s_lsb = %.4f" $range [measure::zero_offset $code [string toupper $range]]]
}
puts [format "cpu_s_per_us = %.1f" [expr {[converter::cpu_seconds offset] / 2.68}]]
