#!/usr/bin/env tclsh
#-------------------------------------------------------------------------------
# wakeup.tcl   power-down release to the first valid conversion
#-------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts converter.tcl]

set release 0.6e-6
set vectors [converter::record_vectors]

converter::setup

# The converter starts powered down and has parked by 0.45 us. PD falls at
# 0.6 us, and three conversions report at 2.1975, 3.1975 and 4.1975 us.
converter::deck wakeup "wakeup: PD falls at 0.6 us, three conversions follow" [subst -nocommands {
vinp_s  vinp_s  0 0.95
vinn_s  vinn_s  0 0.65
vrange  range_s 0 0
vclk    clk_s   0 pulse(0 {vdd} 10n 100p 100p 31.15n 62.5n)
vrst    rst_s   0 pwl(0 0 40n 0 40.1n {vdd})
vpd     pd_s    0 pwl(0 {vdd} 0.6u {vdd} 0.6001u 0)

.tran 5n 4.25u uic
.control
save $vectors v(sample) v(xcore.vcmb)
run
wrdata wakeup_codes.txt $vectors
wrdata wakeup_vcmb.txt v(sample) v(xcore.vcmb)
.endc
}]

set logs [converter::run wakeup]

#-------------------------------------------------------------------------------
# Figures
#-------------------------------------------------------------------------------

set codes {}
set times {}
foreach record [converter::conversions wakeup] {
    lappend codes [lindex $record 0]
    lappend times [lindex $record 2]
}
if {[llength $codes] != 3} {
    error "wakeup: read [llength $codes] conversions, expected 3"
}
puts "codes: $codes"
puts [format "first_code = %d" [lindex $codes 0]]
puts [format "settled_code = %d" [lindex $codes end]]
puts [format "valid_us = %.3f" [expr {[measure::settled_after $codes $times $release 1] * 1e6}]]

# VCMB at the first sampling instant against the third
set rows [measure::read_table [file join $env(SIGNOFF_DIR) wakeup_vcmb.txt] 4]
# sw_top also opens once in the entry that follows reset, before the release
set instants {}
foreach instant [measure::falling_edges $rows 0 1 [expr {$env(SIGNOFF_VDD) / 2.0}]] {
    if {$instant > $release} {
        lappend instants $instant
    }
}
if {[llength $instants] != 3} {
    error "wakeup: found [llength $instants] sampling instants, expected 3"
}
set first [measure::interpolate $rows 0 3 [lindex $instants 0]]
set third [measure::interpolate $rows 0 3 [lindex $instants 2]]
puts [format "vcmb_first_mv = %.3f" [expr {($first - $third) * 1e3}]]
puts [format "cpu_s_per_us = %.1f" [expr {[converter::cpu_seconds wakeup] / 4.25}]]
