#!/usr/bin/env tclsh
#-------------------------------------------------------------------------------
# dc_set.tcl   DC set of the converter, both ranges in parallel
#-------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here measure.tcl]
source [file join $here converter.tcl]

set vdd     $env(SIGNOFF_VDD)
set targets {0 256 512 768 1023}

converter::setup

#-------------------------------------------------------------------------------
# Decks
#-------------------------------------------------------------------------------
# Conversion n tracks from 0.70 + n us, samples at 0.95 + n us and reports at
# 1.635 + n us. Each input steps 1.64 + n us, after the report and before the
# next tracking phase.

proc input_pwl {sign range targets} {
    set points {}
    set time 1.64
    foreach target $targets {
        set value [expr {0.8 + $sign * [measure::code_centre $target $range] / 2.0}]
        if {$points eq ""} {
            lappend points 0 $value
        } else {
            lappend points [format %.2fu $time] $previous [format %.2fu [expr {$time + 0.01}]] $value
            set time [expr {$time + 1.0}]
        }
        set previous $value
    }
    return "pwl([join $points])"
}

set stop [expr {0.70 + [llength $targets]}]
foreach range {A B} level [list 0 $vdd] {
    set name  dc_set_[string tolower $range]
    set plus  [input_pwl 1 $range $targets]
    set minus [input_pwl -1 $range $targets]
    converter::deck $name "dc_set: code centres in range $range" [subst -nocommands {
* Trapezoidal integration at reltol 1e-3 keeps the whole converter within the
* run budget. The codes and the lowest top-plate voltage agree with gear at
* 1e-4 on the first conversion of this bench.
.option method=trap reltol=1e-3

vinp_s  vinp_s  0 $plus
vinn_s  vinn_s  0 $minus
vrange  range_s 0 $level
vclk    clk_s   0 pulse(0 {vdd} 10n 100p 100p 31.15n 62.5n)
vrst    rst_s   0 pwl(0 0 40n 0 40.1n {vdd})
vpd     pd_s    0 0

.tran 5n ${stop}u
.control
save v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(drdy)
+ v(xcore.top_p) v(xcore.top_n)
run
wrdata ${name}_codes.txt v(drdy) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
meas tran top_min_p min v(xcore.top_p) from=0.70u to=${stop}u
meas tran top_min_n min v(xcore.top_n) from=0.70u to=${stop}u
let top_min = min(top_min_p, top_min_n)
echo "top_min_v = \$&top_min"
.endc
}]
}

#-------------------------------------------------------------------------------
# Runs and figures
#-------------------------------------------------------------------------------

set logs [converter::run {dc_set_a dc_set_b}]

set errors {}
set topMin {}
set cpu 0.0
foreach range {A B} {
    set name dc_set_[string tolower $range]
    set rows  [measure::read_table [file join $env(SIGNOFF_DIR) ${name}_codes.txt] 22]
    set codes [measure::strobe_codes $rows 0 1 {3 5 7 9 11 13 15 17 19 21} [expr {$vdd / 2.0}] 20e-9]
    if {[llength $codes] != [llength $targets]} {
        error "dc_set: range $range gave [llength $codes] codes, expected [llength $targets]"
    }
    foreach target $targets code $codes {
        set input [measure::code_centre $target $range]
        lappend errors [measure::code_error $code $input $range]
        puts [format "code_%s_%d = %d" [string tolower $range] $target $code]
    }
    lappend topMin [converter::figure [dict get $logs $name] top_min_v]
    set cpu [expr {$cpu + [converter::cpu_seconds $name]}]
}

puts [format "error_lsb = %.3f" [expr {abs([measure::worst $errors])}]]
puts [format "top_min_v = %.3f" [tcl::mathfunc::min {*}$topMin]]
puts [format "cpu_s_per_us = %.1f" [expr {$cpu / (2 * $stop)}]]
