#!/usr/bin/env tclsh
#-------------------------------------------------------------------------------
# overrange.tcl   overloaded inputs, next conversion and thin-oxide stress
#-------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts converter.tcl]
source [file join $here .. scripts stress.tcl]

set vdd      $env(SIGNOFF_VDD)
set vddh     $env(SIGNOFF_VDDH)
set ranges   $argv
set limit    1.6
set common   0.8
set errorMax 2.0
set stop     2.70
set settled  0.30

# Thin-oxide blocks of the deck. An overload reaches thin oxide only through
# the top plates and VCMB, so the overload limit is judged on the comparator
# and vcm_buffer alone. The others are printed, because bbm and phase_drive
# overshoot on their own at every conversion, whatever the input.
set blocks {
    comparator  {xcore.xcomparator.*}
    vcm_buffer  {xcore.xbuffer.*}
    phase_drive {xcore.xphase.*}
    bbm         {xcore.xbbm_*}
    guard       {xcore.xguard.*}
    kit_cells   {xin_* xout_* xcore.xsample_*}
}
set judged {xcore.xcomparator.* xcore.xbuffer.*}

# The in-range conversion after each overload is the code centre nearest
# 0.1 V, so that it does not fall on a decision threshold.
set nextCode {A 554 B 544}

converter::setup

#-------------------------------------------------------------------------------
# Thin-oxide devices and their terminal pairs
#-------------------------------------------------------------------------------
# The harness copy in the run folder is read, so the flattened names are
# those of the simulated deck.

set stdcells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set netlist [stress::read_netlist [list $env(SIGNOFF_NETLIST) $stdcells \
    [file join $converter::root spice phase_drive.spice] \
    [file join $converter::root spice sar_core.spice] \
    [file join $converter::dir converter.inc]]]
set devices [stress::devices $netlist]
set pairs   [stress::pairs $devices]
set saved   [lsort -unique [concat [converter::record_vectors] \
    [lmap net [stress::nets $pairs] {stress::vector $net}]]]
puts "thin-oxide devices = [llength $devices]"
puts "terminal pairs = [llength $pairs]"

#-------------------------------------------------------------------------------
# Decks
#-------------------------------------------------------------------------------
# Every run starts from power-up (uic), as the CI benches do, because KLU
# finds no operating point at slow_cold. Both inputs start at the common
# mode and the overload arrives at 0.40 us, before the first tracking phase.
# Conversion 0 samples the overload at 0.95 us. The inputs step to the
# in-range point at 1.64 us, after its report, and conversion 1 reports at
# 2.635 us. Maxima are taken from 0.30 us on, after the power-up transient.

proc write_deck {name title range plus minus} {
    global vdd nextCode common stop settled saved pairs
    set input [measure::code_centre [dict get $nextCode $range] $range]
    set nextPlus  [format %.5f [expr {$common + $input / 2.0}]]
    set nextMinus [format %.5f [expr {$common - $input / 2.0}]]
    set level [expr {$range eq "A" ? 0 : $vdd}]
    set stress [join [stress::control_lines $pairs ${settled}e-6] \n]
    set vectors [join $saved]
    set records [converter::record_vectors]
    converter::deck $name $title [subst -nocommands {
vinp_s  vinp_s  0 pwl(0 $common 0.40u $common 0.401u $plus 1.64u $plus 1.641u $nextPlus)
vinn_s  vinn_s  0 pwl(0 $common 0.40u $common 0.401u $minus 1.64u $minus 1.641u $nextMinus)
vrange  range_s 0 $level
vclk    clk_s   0 pulse(0 {vdd} 10n 100p 100p 31.15n 62.5n)
vrst    rst_s   0 pwl(0 0 40n 0 40.1n {vdd})
vpd     pd_s    0 0

.tran 5n ${stop}u uic
.control
save $vectors
run
wrdata ${name}_codes.txt $records
meas tran top_min_p min v(xcore.top_p) from=${settled}u
meas tran top_min_n min v(xcore.top_n) from=${settled}u
meas tran top_max_p max v(xcore.top_p) from=${settled}u
meas tran top_max_n max v(xcore.top_n) from=${settled}u
let top_min = min(top_min_p, top_min_n)
let top_max = max(top_max_p, top_max_n)
echo "top_min_v = \$&top_min"
echo "top_max_v = \$&top_max"
$stress
.endc
}]
}

# Runs two at a time. Each result is a dict of the overload code, the next
# code, the top-plate extremes, the worst thin-oxide device of each block
# and of the judged ones, and the number of devices above the limit. Every
# device's largest voltage is written beside the run as NAME_stress.txt.
proc run_decks {names} {
    global devices pairs limit judged blocks
    set results {}
    foreach {first second} $names {
        set batch [expr {$second eq "" ? [list $first] : [list $first $second]}]
        set logs [converter::run $batch]
        foreach name $batch {
            set log [dict get $logs $name]
            set records [converter::conversions $name]
            if {[llength $records] != 2} {
                error "overrange: run $name gave [llength $records] conversions, expected 2"
            }
            set maxima [stress::device_maxima $devices $pairs $log]
            converter::write_file [file join $converter::dir ${name}_stress.txt] "[join $maxima \n]\n"
            set worstOf {}
            dict for {block patterns} $blocks {
                dict set worstOf $block [stress::worst_matching $maxima $patterns]
            }
            dict set results $name [dict create \
                code    [lindex $records 0 0] \
                next    [lindex $records 1 0] \
                top_min [converter::figure $log top_min_v] \
                top_max [converter::figure $log top_max_v] \
                worst   [lindex $maxima 0] \
                blocks  $worstOf \
                judged  [stress::worst_matching $maxima $judged] \
                over    [stress::count_above $maxima $limit] \
                cpu     [converter::cpu_seconds $name]]
        }
    }
    return $results
}

# Whether a run kept the judged devices within the limit and converted the
# next input within the error bound
proc passes {result range} {
    global limit errorMax nextCode
    set error [expr {[dict get $result next] - [dict get $nextCode $range]}]
    expr {[lindex [dict get $result judged] 2] <= $limit && abs($error) <= $errorMax}
}

proc cpu_rate {results} {
    global stop
    set cpu 0.0
    dict for {name result} $results {
        set cpu [expr {$cpu + [dict get $result cpu]}]
    }
    expr {$cpu / ($stop * [dict size $results])}
}

proc device_text {entry} {
    lassign $entry device terminals volts time
    format "%6.3f %6.3f  %s (%s)" $volts [expr {$time * 1e6}] $device $terminals
}

#-------------------------------------------------------------------------------
# Cases at this corner
#-------------------------------------------------------------------------------

if {[llength $ranges] == 0} {
    set cases [list \
        low   0.0   $common \
        vddh  $vddh $common \
        pin_p 1.6   0.0 \
        pin_n 0.0   1.6]
    set names {}
    foreach range {A B} {
        foreach {case plus minus} $cases {
            set name overrange_[string tolower $range]_$case
            lappend names $name
            write_deck $name "overrange: range $range, VINP $plus V, VINN $minus V, then 0.1 V" $range $plus $minus
        }
    }
    set results [run_decks $names]

    # codes and top plates
    puts ""
    puts [format "%-5s %-6s %6s %6s %5s %5s %5s %6s %5s %7s %7s" \
        range case vinp vinn code ideal next target error top_lo top_hi]
    foreach range {A B} {
        foreach {case plus minus} $cases {
            set result [dict get $results overrange_[string tolower $range]_$case]
            set target [dict get $nextCode $range]
            puts [format "%-5s %-6s %6.3f %6.3f %5d %5d %5d %6d %5d %7.3f %7.3f" \
                $range $case $plus $minus [dict get $result code] \
                [measure::ideal_quantiser [expr {$plus - $minus}] $range] \
                [dict get $result next] $target [expr {[dict get $result next] - $target}] \
                [dict get $result top_min] [dict get $result top_max]]
        }
    }

    # thin-oxide stress, largest volts of each block
    puts ""
    puts [format "%-5s %-6s %4s %s" range case over [join [lmap block [dict keys $blocks] {format %11s $block}] { }]]
    foreach range {A B} {
        foreach {case plus minus} $cases {
            set result [dict get $results overrange_[string tolower $range]_$case]
            set cells [lmap block [dict keys $blocks] {format %11.3f [lindex [dict get $result blocks $block] 2]}]
            puts [format "%-5s %-6s %4d %s" $range $case [dict get $result over] [join $cells { }]]
        }
    }

    # worst device, over all and judged, volts and time in us
    puts ""
    puts [format "%-5s %-6s  %-52s  %s" range case "largest, every device" "largest, comparator and vcm_buffer"]
    foreach range {A B} {
        foreach {case plus minus} $cases {
            set result [dict get $results overrange_[string tolower $range]_$case]
            puts [format "%-5s %-6s  %-52s  %s" $range $case \
                [device_text [dict get $result worst]] [device_text [dict get $result judged]]]
        }
    }

    # figures
    puts ""
    foreach range {A B} {
        set pinStress {}
        foreach {case plus minus} $cases {
            set result [dict get $results overrange_[string tolower $range]_$case]
            set key [string tolower $range]_$case
            puts [format "%s_code = %d" $key [dict get $result code]]
            puts [format "%s_ideal = %d" $key [measure::ideal_quantiser [expr {$plus - $minus}] $range]]
            puts [format "%s_next_code = %d" $key [dict get $result next]]
            puts [format "%s_next_ideal = %d" $key [dict get $nextCode $range]]
            puts [format "%s_top_min_v = %.4f" $key [dict get $result top_min]]
            puts [format "%s_top_max_v = %.4f" $key [dict get $result top_max]]
            puts [format "%s_lv_max_v = %.4f" $key [lindex [dict get $result worst] 2]]
            puts [format "%s_lv_over = %d" $key [dict get $result over]]
            puts [format "%s_lv_judged_v = %.4f" $key [lindex [dict get $result judged] 2]]
            dict for {block entry} [dict get $result blocks] {
                puts [format "%s_lv_%s_v = %.4f" $key $block [lindex $entry 2]]
            }
            if {[string match pin_* $case]} {
                lappend pinStress [lindex [dict get $result judged] 2]
            }
        }
        # The pin-limit cases overload without a clamp on the top plates, so
        # their stress ranks the corners for the bisection.
        puts [format "pin_lv_max_%s_v = %.4f" [string tolower $range] [tcl::mathfunc::max {*}$pinStress]]
    }
    puts [format "cpu_s_per_us = %.1f" [cpu_rate $results]]
    exit 0
}

#-------------------------------------------------------------------------------
# Single overload levels
#-------------------------------------------------------------------------------
# An argument RANGE=VOLTS runs that overload once on VINP and once on VINN,
# the other input at the common mode, and judges each run as a bisection
# step is judged.

set levels [lsearch -all -inline $ranges *=*]
if {[llength $levels]} {
    set names {}
    set trials {}
    foreach level $levels {
        lassign [split $level =] range volts
        if {$range ni {A B} || ![string is double -strict $volts]} {
            error "overrange: level '$level' is not RANGE=VOLTS"
        }
        foreach side {p n} {
            set name level_[string tolower $range]_$side
            lappend names $name
            dict set trials $name [list $range $side $volts]
            if {$side eq "p"} {
                write_deck $name "overrange level: range $range, VINP $volts V, VINN $common V" $range $volts $common
            } else {
                write_deck $name "overrange level: range $range, VINP $common V, VINN $volts V" $range $common $volts
            }
        }
    }
    set results [run_decks $names]

    puts ""
    puts "single overload levels at $env(SIGNOFF_CORNER)"
    puts [format "%-5s %-4s %6s %5s %5s %5s %7s %-7s  %s" \
        range side volts code next error top_lo verdict "largest, comparator and vcm_buffer"]
    set passed 1
    foreach name $names {
        lassign [dict get $trials $name] range side volts
        set result [dict get $results $name]
        set verdict [expr {[passes $result $range] ? "pass" : "fail"}]
        if {$verdict eq "fail"} {
            set passed 0
        }
        puts [format "%-5s %-4s %6.3f %5d %5d %5d %7.3f %-7s  %s" \
            $range $side $volts [dict get $result code] [dict get $result next] \
            [expr {[dict get $result next] - [dict get $nextCode $range]}] \
            [dict get $result top_min] $verdict [device_text [dict get $result judged]]]
    }

    puts ""
    foreach name $names {
        lassign [dict get $trials $name] range side volts
        set result [dict get $results $name]
        puts [format "%s_v = %.4f" $name $volts]
        puts [format "%s_next_code = %d" $name [dict get $result next]]
        puts [format "%s_next_ideal = %d" $name [dict get $nextCode $range]]
        puts [format "%s_top_min_v = %.4f" $name [dict get $result top_min]]
        puts [format "%s_lv_judged_v = %.4f" $name [lindex [dict get $result judged] 2]]
        dict for {block entry} [dict get $result blocks] {
            puts [format "%s_lv_%s_v = %.4f" $name $block [lindex $entry 2]]
        }
    }
    puts "levels_pass = $passed"
    puts [format "cpu_s_per_us = %.1f" [cpu_rate $results]]
    exit 0
}

#-------------------------------------------------------------------------------
# Overload limit
#-------------------------------------------------------------------------------
# The overload on VINP and the one on VINN are bisected side by side, one
# run of each at every step. 1.6 V is taken as passing and VDDH as failing,
# since the cases at every corner run before, and the steps are bounded to
# reach about 20 mV.

set steps [expr {min(7, int(ceil(log(($vddh - 1.6) / 0.02) / log(2))))}]
set all {}
foreach range $ranges {
    if {$range ni {A B}} {
        error "overrange: unknown range '$range'"
    }
    set bracket [dict create p [list 1.6 $vddh] n [list 1.6 $vddh]]
    puts ""
    puts "range $range at $env(SIGNOFF_CORNER), $steps steps between 1.6 V and $vddh V"
    puts [format "%-4s %-4s %6s %5s %5s %5s %7s %-7s  %s" \
        step side volts code next error top_lo verdict "largest, comparator and vcm_buffer"]
    for {set step 1} {$step <= $steps} {incr step} {
        set names {}
        set trial {}
        foreach side {p n} {
            lassign [dict get $bracket $side] low high
            set volts [format %.4f [expr {($low + $high) / 2.0}]]
            dict set trial $side $volts
            set name limit_[string tolower $range]_${side}_$step
            lappend names $name
            if {$side eq "p"} {
                write_deck $name "overrange limit: range $range, VINP $volts V, VINN $common V" $range $volts $common
            } else {
                write_deck $name "overrange limit: range $range, VINP $common V, VINN $volts V" $range $common $volts
            }
        }
        set results [run_decks $names]
        set all [dict merge $all $results]
        foreach side {p n} name $names {
            set result [dict get $results $name]
            set volts [dict get $trial $side]
            lassign [dict get $bracket $side] low high
            if {[passes $result $range]} {
                set verdict pass
                dict set bracket $side [list $volts $high]
            } else {
                set verdict fail
                dict set bracket $side [list $low $volts]
            }
            puts [format "%-4d %-4s %6.3f %5d %5d %5d %7.3f %-7s  %s" \
                $step $side $volts [dict get $result code] [dict get $result next] \
                [expr {[dict get $result next] - [dict get $nextCode $range]}] \
                [dict get $result top_min] $verdict [device_text [dict get $result judged]]]
        }
    }
    foreach side {p n} {
        lassign [dict get $bracket $side] low high
        set key limit_[string tolower $range]_$side
        puts [format "%s_v = %.4f" $key $low]
        puts [format "%s_fail_v = %.4f" $key $high]
    }
}
puts [format "cpu_s_per_us = %.1f" [cpu_rate $all]]
