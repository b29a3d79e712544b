#!/usr/bin/env tclsh
#-------------------------------------------------------------------------------
# sine.tcl   near-Nyquist sine record and converter power
#-------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts converter.tcl]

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

set pins      {v(xcore.top_on) v(vinp) v(vinn)}
set vectors   [converter::record_vectors]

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
save $vectors $pins i(vvdda) i(vvddh) i(vvrefp) i(vvcm)
run
wrdata ${name}_codes.txt $vectors
wrdata ${name}_pins.txt $pins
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

# The comparator spells three codes, changing 1 ns after the falling edge
# ahead of each decision edge. The first decision edge is CLK edge 17.
set logicCodes {700 341 1000}
set stdcells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
converter::write_file [file join $env(SIGNOFF_DIR) logic_power.sp] [join [list \
    "* logic_power: sar_ctrl as kit cells, three conversions" \
    ".include $env(SIGNOFF_HEADER)" \
    ".include $stdcells" \
    ".include $converter::root/build/logic/sar_ctrl_syn.spice" \
    "vcmp    cmp_s    0  [converter::comparator_pattern $logicCodes 1063.5 62.5]" \
    [converter::read_file [file join $converter::root benches logic_power.inc]]] \n]
lappend names logic_power

set logs [converter::run $names logic_power]

#-------------------------------------------------------------------------------
# Figures
#-------------------------------------------------------------------------------

# Pin input at each sampling instant, where sw_top opens, and its rate of
# change there over the angular frequency, both in range A codes
proc pin_inputs {name} {
    global env start frequency
    set rows [measure::read_table [file join $env(SIGNOFF_DIR) ${name}_pins.txt] 6]
    set half 5e-9
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set inputs {}
    set slopes {}
    foreach instant [measure::falling_edges $rows 0 1 [expr {$env(SIGNOFF_VDDH) / 2.0}]] {
        # sw_top also opens once in the entry that follows reset
        if {$instant < $start} {
            continue
        }
        set values {}
        foreach time [list [expr {$instant - $half}] $instant [expr {$instant + $half}]] {
            lappend values [expr {[measure::interpolate $rows 0 3 $time] - [measure::interpolate $rows 0 5 $time]}]
        }
        lassign $values before now after
        lappend inputs [measure::ideal_code $now A]
        lappend slopes [expr {($after - $before) / (2.0 * $half) / $omega / [measure::lsb A]}]
    }
    return [list $inputs $slopes]
}

set codes {}
set residues {}
set inputs {}
set slopes {}
set cpu 0.0
foreach rail {vdda vddh vrefp vcm} {
    set power($rail) 0.0
}
for {set part 0} {$part < $parts} {incr part} {
    set name sine_$part
    set records [converter::conversions $name]
    if {[llength $records] != $perPart} {
        error "sine: run $name gave [llength $records] conversions, expected $perPart"
    }
    foreach record $records {
        lassign $record code residue edge
        lappend codes $code
        lappend residues [expr {$residue / [converter::lsb_step $edge]}]
    }
    lassign [pin_inputs $name] partInputs partSlopes
    if {[llength $partInputs] != $perPart} {
        error "sine: run $name sampled [llength $partInputs] times, expected $perPart"
    }
    lappend inputs {*}$partInputs
    lappend slopes {*}$partSlopes
    foreach rail {vdda vddh vrefp vcm} {
        set power($rail) [expr {$power($rail) + [converter::figure [dict get $logs $name] ${rail}_uw] / $parts}]
    }
    set cpu [expr {$cpu + [converter::cpu_seconds $name]}]
}

# Continuous codes against the pin input, gain and phase fitted, so that
# tracking errors and errors below an LSB count
set fractions [measure::window_codes $codes $residues]
set fit [measure::input_fit_sndr $fractions $inputs $slopes]

# The logic power holds only when the sequencer converted the comparator
# pattern
set logicLog [dict get $logs logic_power]
foreach conversion {1 2 3} expected $logicCodes {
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
puts "continuous codes: [lmap value $fractions {format %.2f $value}]"
puts [format "error_rms_lsb = %.3f" [dict get $fit error_rms]]
puts [format "gain_against_pin = %.5f" [dict get $fit gain]]
puts [format "delay_ns = %.2f" [expr {[dict get $fit phase] / (2.0 * acos(-1) * $frequency) * 1e9}]]
puts [format "sndr_db = %.2f" [dict get $fit sndr_db]]
foreach rail {vdda vddh vrefp vcm} {
    puts [format "%s_uw = %.2f" $rail $power($rail)]
}
puts [format "vddd_uw = %.2f" $vddd]
puts [format "power_uw = %.1f" $total]
puts [format "cpu_s_per_us = %.1f" [expr {$cpu / ($parts * ($stop * 1e6 + 0.01))}]]
puts [format "logic_cpu_s = %.0f" [converter::cpu_seconds logic_power]]
