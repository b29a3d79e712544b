#!/usr/bin/env tclsh
#-------------------------------------------------------------------------------
# sine.tcl   near-Nyquist sine record and converter power
#-------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here measure.tcl]
source [file join $here converter.tcl]

set vdd       $env(SIGNOFF_VDD)
set samples   16
set parts     4
set cycles    7
set rate      1e6
set amplitude [expr {0.6 * pow(10.0, -0.5 / 20.0)}]
set frequency [expr {double($cycles) / $samples * $rate}]

# conversion k of a run tracks from 0.698 + k us
set start     0.698e-6
set perPart   [expr {$samples / $parts}]
set stop      [expr {$start + $perPart / $rate}]
set tstop     [format %.3fu [expr {($stop + 0.01e-6) * 1e6}]]

set groups    {9 8 7 6 5 4 3 2 1 0 d}
set plateList {v(xcore.top_on) v(xcore.top_p) v(xcore.top_n)}
foreach side {p n} {
    foreach group $groups {
        lappend plateList v(xcore.b$side$group)
    }
}
set plates [join $plateList]

converter::setup

#-------------------------------------------------------------------------------
# Sine record, split over parallel runs
#-------------------------------------------------------------------------------
# Each run starts from reset and converts its own stretch of the record. The
# source phase of run k is advanced by the time of the conversions before it,
# so the samples are those of one continuous record.

set names {}
for {set part 0} {$part < $parts} {incr part} {
    set name sine_$part
    lappend names $name
    set phase [expr {fmod(30.0 + 360.0 * $frequency * $part * $perPart / $rate, 360.0)}]
    set first [expr {$part * $perPart}]
    set last  [expr {$first + $perPart - 1}]
    converter::deck $name "sine: samples $first to $last of $samples at $cycles/$samples of the sample rate" [subst -nocommands {
vinp_s  vinp_s  0 sin(0.8  $amplitude $frequency 0 0 $phase)
vinn_s  vinn_s  0 sin(0.8 -$amplitude $frequency 0 0 $phase)
vclk    clk_s   0 pulse(0 {vdd} 10n 100p 100p 31.15n 62.5n)
vrange  range_s 0 0
vrst    rst_s   0 pwl(0 0 40n 0 40.1n {vdd})
vpd     pd_s    0 0

.tran 5n $tstop uic
.control
save v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(drdy)
+ $plates i(vvdda) i(vvddh) i(vvrefp) i(vvcm)
run
wrdata ${name}_codes.txt v(drdy) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
wrdata ${name}_plates.txt $plates
meas tran ivdda  avg i(vvdda)  from=$start to=$stop
meas tran ivddh  avg i(vvddh)  from=$start to=$stop
meas tran ivrefp avg i(vvrefp) from=$start to=$stop
meas tran ivcm   avg i(vvcm)   from=$start to=$stop
let pvdda  = -ivdda  * $vdd * 1e6
let pvddh  = -ivddh  * $env(SIGNOFF_VDDH) * 1e6
let pvrefp = -ivrefp * 1.2 * 1e6
let pvcm   = -ivcm   * 0.8 * 1e6
echo "vdda_uw = \$&pvdda"
echo "vddh_uw = \$&pvddh"
echo "vrefp_uw = \$&pvrefp"
echo "vcm_uw = \$&pvcm"
.endc
}]
}

#-------------------------------------------------------------------------------
# Logic supply from the synthesised netlist, in parallel
#-------------------------------------------------------------------------------

set stdcells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
converter::write_file [file join $env(SIGNOFF_DIR) logic_power.sp] [join [list \
    "* logic_power: sar_ctrl as kit cells, three conversions" \
    ".include $env(SIGNOFF_HEADER)" \
    ".include $stdcells" \
    ".include $converter::root/build/logic/sar_ctrl_syn.spice" \
    [converter::read_file [file join $converter::root benches logic_power.inc]]] \n]
lappend names logic_power

set logs [converter::run $names logic_power]

#-------------------------------------------------------------------------------
# Figures
#-------------------------------------------------------------------------------

# The input that a conversion holds is the charge on its plates when sw_top
# opens: the bottom-plate to top-plate voltage of each group, weighted by its
# units, P side less N side. The 1 kOhm sources and the top-plate switches
# delay it by about 2 ns, which is no error.
proc sampled_inputs {name} {
    global env groups start
    set units [measure::dac_units [file join $converter::root spice cdac.spice]]
    set total [tcl::mathop::+ {*}[dict values $units]]
    set rows [measure::read_table [file join $env(SIGNOFF_DIR) ${name}_plates.txt] 50]
    set inputs {}
    foreach instant [measure::falling_edges $rows 0 1 [expr {$env(SIGNOFF_VDDH) / 2.0}]] {
        # sw_top also opens once in the entry that follows reset
        if {$instant < $start} {
            continue
        }
        set topP [measure::interpolate $rows 0 3 $instant]
        set topN [measure::interpolate $rows 0 5 $instant]
        set charge 0.0
        foreach group $groups index [lsearch -all $groups *] {
            set bottomP [measure::interpolate $rows 0 [expr {7 + 2 * $index}] $instant]
            set bottomN [measure::interpolate $rows 0 [expr {29 + 2 * $index}] $instant]
            set charge [expr {$charge + [dict get $units b$group] * (($bottomP - $topP) - ($bottomN - $topN))}]
        }
        lappend inputs [expr {$charge / $total}]
    }
    return $inputs
}

set codes {}
set sampled {}
set cpu 0.0
foreach rail {vdda vddh vrefp vcm} {
    set power($rail) 0.0
}
for {set part 0} {$part < $parts} {incr part} {
    set name sine_$part
    set partCodes [converter::codes $name]
    if {[llength $partCodes] != $perPart} {
        error "sine: run $name gave [llength $partCodes] codes, expected $perPart"
    }
    set partInputs [sampled_inputs $name]
    if {[llength $partInputs] != $perPart} {
        error "sine: run $name sampled [llength $partInputs] times, expected $perPart"
    }
    lappend codes {*}$partCodes
    lappend sampled {*}$partInputs
    foreach rail {vdda vddh vrefp vcm} {
        set power($rail) [expr {$power($rail) + [converter::figure [dict get $logs $name] ${rail}_uw] / $parts}]
    }
    set cpu [expr {$cpu + [converter::cpu_seconds $name]}]
}

# The ideal codes are those of the sine fitted to the sampled inputs, so
# that tracking distortion counts as error while the delay does not. The
# converter's own gain and offset against that sine are fitted to the codes
# and kept, because they are no noise or distortion. The comparator kicks
# the top plates apart as it starts, by an amount that follows the code, and
# that acts as a gain of about 1.0007.
set linear {}
set tracking 0.0
foreach input $sampled fitted [measure::fitted_values $sampled [expr {double($cycles) / $samples}]] {
    lappend linear [measure::ideal_code $fitted A]
    set tracking [expr {$tracking + (($input - $fitted) / [measure::lsb A]) ** 2}]
}
lassign [measure::linear_fit $linear $codes] gain offset
set ideals [lmap value $linear {expr {min(1023, max(0, round($gain * $value + $offset)))}}]
set sndr [measure::sndr_db $codes $ideals [expr {double($cycles) / $samples}]]
# The logic power holds only when the sequencer converted the comparator
# pattern of benches/logic_power.inc
set logicLog [dict get $logs logic_power]
foreach conversion {1 2 3} expected {700 341 1000} {
    set code [converter::figure $logicLog code_$conversion]
    if {$code != $expected} {
        error "sine: the synthesised logic gave code $code in conversion $conversion, expected $expected"
    }
}
set vddd [converter::figure $logicLog vddd_uw]
set total $vddd
foreach rail {vdda vddh vrefp vcm} {
    set total [expr {$total + $power($rail)}]
}

puts "codes: $codes"
puts "ideal codes: $ideals"
puts [format "tracking_residue_lsb = %.3f" [expr {sqrt($tracking / $samples)}]]
puts [format "gain_against_sampled = %.5f" $gain]
puts [format "offset_lsb = %.3f" [expr {$offset + ($gain - 1) * 511.5}]]
puts [format "sndr_db = %.2f" $sndr]
foreach rail {vdda vddh vrefp vcm} {
    puts [format "%s_uw = %.2f" $rail $power($rail)]
}
puts [format "vddd_uw = %.2f" $vddd]
puts [format "power_uw = %.1f" $total]
puts [format "cpu_s_per_us = %.1f" [expr {$cpu / ($parts * ($stop * 1e6 + 0.01))}]]
puts [format "logic_cpu_s = %.0f" [converter::cpu_seconds logic_power]]
