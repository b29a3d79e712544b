#!/usr/bin/env tclsh
#-------------------------------------------------------------------------------
# dc_set.tcl   DC set of the converter over parallel runs
#-------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts converter.tcl]
source [file join $here .. scripts model_params.tcl]
source [file join $here .. scripts sar_model.tcl]

set vdd $env(SIGNOFF_VDD)

# Three runs of three or four conversions, so that no run is much longer than
# the sine bench's
set parts {
    {A 0 A 256 A 512}
    {A 768 A 1023 B 0}
    {B 256 B 512 B 768 B 1023}
}

# "package" as the argument runs the converter with the package inductance
if {[llength $argv] > 1 || ($argv ne "" && $argv ne "package")} {
    error "usage: dc_set.tcl ?package?"
}
converter::setup [expr {$argv eq "package"}]

#-------------------------------------------------------------------------------
# Decks
#-------------------------------------------------------------------------------
# Conversion n tracks from 0.70 + n us, samples at 0.95 + n us and reports at
# 1.635 + n us. Input and range step at 1.64 + n us, after the report and
# before the next tracking phase.

# Supply and ground bounce over the conversions up to stop (us)
# Each rail is read against the macro's own VSS, and its figure is the swing
# about its mean. VSS is read against the board ground.
set rails {vdda vddd vddh}

proc bounce_measures {rails stop} {
    set lines {}
    foreach rail $rails {
        lappend lines "let ${rail}_local = v($rail) - v(vss)" \
            "meas tran ${rail}_mean avg ${rail}_local from=0.70u to=${stop}u" \
            "meas tran ${rail}_high max ${rail}_local from=0.70u to=${stop}u" \
            "meas tran ${rail}_low min ${rail}_local from=0.70u to=${stop}u" \
            "let ${rail}_bounce = 1e3 * max(${rail}_high - ${rail}_mean, ${rail}_mean - ${rail}_low)" \
            "echo \"${rail}_bounce_mv = \$&${rail}_bounce\""
    }
    lappend lines "meas tran vss_high max v(vss) from=0.70u to=${stop}u" \
        "meas tran vss_low min v(vss) from=0.70u to=${stop}u" \
        "let vss_bounce = 1e3 * max(vss_high, -vss_low)" \
        "echo \"vss_bounce_mv = \$&vss_bounce\""
    join $lines \n
}

set vectors [converter::record_vectors]
set names {}
foreach part $parts {
    set name dc_set_[llength $names]
    lappend names $name
    set plus {}
    set minus {}
    set level {}
    foreach {range target} $part {
        set input [measure::code_centre $target $range]
        lappend plus  [expr {0.8 + $input / 2.0}]
        lappend minus [expr {0.8 - $input / 2.0}]
        lappend level [expr {$range eq "A" ? 0 : $vdd}]
    }
    set stop  [format %.2f [expr {0.70 + [llength $part] / 2}]]
    set plus  [converter::step_pwl $plus]
    set minus [converter::step_pwl $minus]
    set level [converter::step_pwl $level]
    set bounce [bounce_measures $rails $stop]
    set host [converter::host 0]
    converter::deck $name "dc_set: [join $part]" [subst -nocommands {
vinp_s  vinp_s  0 $plus
vinn_s  vinn_s  0 $minus
vrange  range_s 0 $level
$host

.tran 5n ${stop}u uic
.control
save v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(drdy)
+ v(xcore.top_p) v(xcore.top_n) v(vdda) v(vddd) v(vddh) v(vss)
run
wrdata ${name}_codes.txt $vectors
meas tran top_min_p min v(xcore.top_p) from=0.70u to=${stop}u
meas tran top_min_n min v(xcore.top_n) from=0.70u to=${stop}u
let top_min = min(top_min_p, top_min_n)
echo "top_min_v = \$&top_min"
$bounce
.endc
}]
}

#-------------------------------------------------------------------------------
# Runs and figures
#-------------------------------------------------------------------------------

set logs [converter::run $names]

set errors {}
set topMin {}
set cpu 0.0
set simulated 0.0
set transistorFractions {}
foreach name $names part $parts {
    set records [converter::conversions $name]
    if {[llength $records] != [llength $part] / 2} {
        error "dc_set: run $name gave [llength $records] codes, expected [expr {[llength $part] / 2}]"
    }
    foreach {range target} $part record $records {
        lassign $record code residue edge
        set input [measure::code_centre $target $range]
        lappend errors [measure::code_error $code $input $range]
        lappend transistorFractions [measure::fractional_code $code $residue [converter::lsb_step $edge]]
        puts [format "code_%s_%d = %d" [string tolower $range] $target $code]
    }
    lappend topMin [converter::figure [dict get $logs $name] top_min_v]
    foreach rail [concat $rails vss] {
        lappend bounceOf($rail) [converter::figure [dict get $logs $name] ${rail}_bounce_mv]
    }
    set cpu [expr {$cpu + [converter::cpu_seconds $name]}]
    set simulated [expr {$simulated + 0.70 + [llength $part] / 2}]
}

#-------------------------------------------------------------------------------
# Model on the same points
#-------------------------------------------------------------------------------
# Without noise or mismatch, as the transistor runs have neither, and with its
# parameters from block simulations at this corner.

set params [dict merge [model_params::extract] {ref_noise_v 0 vcmb_noise_v 0}]
set image [sar_model::compile $env(SIGNOFF_DIR)]
set ronFile [file join $env(SIGNOFF_DIR) ron.txt]
sar_model::write_ron $ronFile [dict get $params ron_table]
set pointsFile [file join $env(SIGNOFF_DIR) model_points.txt]
set handle [open $pointsFile w]
foreach part $parts {
    foreach {range target} $part {
        puts $handle "[expr {$range eq "A" ? 0 : 1}] [measure::code_centre $target $range]"
    }
}
close $handle
set record [dict get [sar_model::run_all $env(SIGNOFF_DIR) $image [list model_dc_set \
    [concat [sar_model::plusargs $params $ronFile 0 0 1 1] +mode=dc +vcm=0.8 +points=$pointsFile]]] \
    model_dc_set]
# The agreement compares continuous codes, code plus residue over the LSB
# step, so that a disagreement below one code still shows.
if {[llength [dict get $record fractions]] != [llength $transistorFractions]} {
    error "dc_set: the model gave [llength [dict get $record fractions]] codes for [llength $transistorFractions] points"
}
set differences {}
foreach model [dict get $record fractions] transistor $transistorFractions {
    lappend differences [expr {$model - $transistor}]
}
puts "note: model codes [dict get $record codes]"
puts "note: transistor continuous codes [lmap value $transistorFractions {format %.2f $value}]"
puts "note: model continuous codes [lmap value [dict get $record fractions] {format %.2f $value}]"

puts [format "error_lsb = %.3f" [expr {abs([measure::worst $errors])}]]
puts [format "model_diff_lsb = %.2f" [expr {abs([measure::worst $differences])}]]
puts [format "top_min_v = %.3f" [tcl::mathfunc::min {*}$topMin]]
foreach rail [concat $rails vss] {
    puts [format "%s_bounce_mv = %.1f" $rail [tcl::mathfunc::max {*}$bounceOf($rail)]]
}
puts [format "cpu_s_per_us = %.1f" [expr {$cpu / $simulated}]]
