#!/usr/bin/env tclsh
#-------------------------------------------------------------------------------
# supply_order.tcl   power-up in both supply orders, inputs at 1.6 V
#-------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here .. scripts converter.tcl]
source [file join $here .. scripts supply.tcl]

set input 1.6
set stop  3.2

# The early rail ramps from 0.1 to 1.1 us and the late one from 1.5 to
# 2.5 us. RST_N is released at 2.7 us, once both are up.
set early    {0.1 1.1}
set late     {1.5 2.5}
set release  2.7
set released [expr {$release + 0.0001}]
set windows  [list missing 0 [lindex $late 0] rising {*}$late up [lindex $late 1] $stop]

set gates {gin_hi ginb_hi gin_lo ginb_lo gcm_lo top_on}
foreach side {p n} {
    foreach group {9 8 7 6 5 4 3 2 1 0 d} {
        lappend gates g${side}_$group
    }
}

# Quantities and their vectors. Input currents are positive from the source
# into the pin (in) or back out of it (out). The VREFP to VREFN current is
# the smaller of the current leaving VREFP and the one entering VREFN, which
# bounds what can pass through a pair of reference switches.
set quantities {
    vinp_in_ua      inp_in
    vinp_out_ua     inp_out
    vinn_in_ua      inn_in
    vinn_out_ua     inn_out
    vref_through_ua through
    vrefp_out_ua    from_vrefp
    vrefn_in_ua     into_vrefn
    late_rail_v     late_rail
}
foreach gate $gates {
    lappend quantities ${gate}_v v(xcore.$gate)
}

# Bottom plates, whose lowest values while the late rail rises show where a
# reference current goes
set plates {}
foreach side {p n} {
    foreach group {9 8 7 6 5 4 3 2 1 0 d} {
        lappend plates b${side}$group
    }
}

converter::setup

#-------------------------------------------------------------------------------
# Decks
#-------------------------------------------------------------------------------
# CLK runs and PD is high from the start, as a host on its own 1.2 V supply
# would drive them. Each run includes its own copy of the harness with the
# rails ramped, VDDD on the ramp of VDDA.

set harness [converter::read_file [file join $converter::dir converter.inc]]
set names {}
foreach order {vddh_first vdda_first} {
    set name supply_$order
    lappend names $name
    if {$order eq "vddh_first"} {
        set ramped [supply::ramped_harness $harness $late $early]
        set lateRail vdda
    } else {
        set ramped [supply::ramped_harness $harness $early $late]
        set lateRail vddh
    }
    converter::write_file [file join $converter::dir $name.inc] $ramped

    set measures {}
    foreach {window from to} $windows {
        foreach {quantity vector} $quantities {
            set label [string range $quantity 0 [string last _ $quantity]-1]
            lappend measures "meas tran ${label}_$window max $vector from=${from}u to=${to}u"
        }
    }
    foreach plate $plates {
        lappend measures "meas tran low_$plate min v(xcore.$plate) from=[lindex $late 0]u to=${stop}u"
    }
    lappend measures "meas tran vrefp_charge integ from_vrefp from=[lindex $late 0]u to=${stop}u"
    lappend measures "meas tran vrefn_charge integ into_vrefn from=[lindex $late 0]u to=${stop}u"
    lappend measures "echo \"vrefp_charge_out = \$&vrefp_charge\"" "echo \"vrefn_charge_out = \$&vrefn_charge\""
    set measures [join $measures \n]
    set gateVectors [join [lmap gate $gates {string cat v(xcore.$gate)}]]
    set plateVectors [join [lmap plate $plates {string cat v(xcore.$plate)}]]

    converter::deck $name "supply_order: [string map {_ { }} $order], inputs at $input V" [subst -nocommands {
vinp_s  vinp_s  0 $input
vinn_s  vinn_s  0 $input
vrange  range_s 0 0
vclk    clk_s   0 pulse(0 {vdd} 10n 100p 100p 31.15n 62.5n)
vrst    rst_s   0 pwl(0 0 ${release}u 0 ${released}u {vdd})
vpd     pd_s    0 {vdd}

.tran 5n ${stop}u
.control
save i(vinp_s) i(vinn_s) i(vvrefp) i(vvrefn) v($lateRail) $gateVectors $plateVectors
run
let inp_in     = -i(vinp_s) * 1e6
let inp_out    = i(vinp_s) * 1e6
let inn_in     = -i(vinn_s) * 1e6
let inn_out    = i(vinn_s) * 1e6
let from_vrefp = -i(vvrefp) * 1e6
let into_vrefn = i(vvrefn) * 1e6
let through    = (from_vrefp + into_vrefn - abs(from_vrefp - into_vrefn)) / 2
let late_rail  = v($lateRail)
$measures
.endc
}]

    # point the deck at its own harness
    set path [file join $converter::dir $name.sp]
    set deck [converter::read_file $path]
    if {[string first ".include converter.inc" $deck] < 0} {
        error "supply_order: deck $name does not include the harness"
    }
    converter::write_file $path [string map [list ".include converter.inc" ".include $name.inc"] $deck]
}

set logs [converter::run $names]

#-------------------------------------------------------------------------------
# Figures
#-------------------------------------------------------------------------------
# A supply is missing until the late rail starts to rise, rising during its
# ramp, and both are up after it. Each figure is the largest value in the
# window with its time in us.

set figures {}
set cpu 0.0
foreach order {vddh_first vdda_first} {
    set log [dict get $logs supply_$order]
    puts ""
    puts "$order, largest value (time in us)"
    puts [format "%-16s %20s %20s %20s" quantity missing rising up]
    foreach {quantity vector} $quantities {
        set label [string range $quantity 0 [string last _ $quantity]-1]
        set unit  [string range $quantity [string last _ $quantity]+1 end]
        set cells {}
        set whole {}
        foreach {window from to} $windows {
            lassign [supply::peak $log ${label}_$window] value time
            lappend cells [format "%10.4f (%6.3f)" $value [expr {$time * 1e6}]]
            if {$whole eq "" || $value > $whole} {
                set whole $value
            }
            if {$window eq "missing" && [string match *_v $quantity]} {
                set missing $value
            }
        }
        puts [format "%-16s %20s %20s %20s" $quantity {*}$cells]
        if {[string match *_ua $quantity]} {
            lappend figures [format "%s_%s = %.4f" $order $quantity $whole]
        } else {
            lappend figures [format "%s_%s_missing_%s = %.4f" $order $label $unit $missing]
        }
    }
    # Plates below ground once the late rail rises, and the reference charge
    # then, which the current from VREFP is traced to
    puts ""
    puts "$order, lowest bottom plates after the late rail starts (time in us)"
    set lowest {}
    foreach plate $plates {
        lassign [supply::peak $log low_$plate] value time
        if {$value < -0.05} {
            puts [format "%-6s %8.4f (%6.3f)" $plate $value [expr {$time * 1e6}]]
        }
        if {$lowest eq "" || $value < $lowest} {
            set lowest $value
        }
    }
    foreach charge {vrefp_charge vrefn_charge} {
        puts [format "%s_pc = %.3f" $charge [expr {[converter::figure $log ${charge}_out] * 1e6}]]
    }
    lappend figures [format "%s_plate_low_v = %.4f" $order $lowest]
    set cpu [expr {$cpu + [converter::cpu_seconds supply_$order]}]
}
puts ""
puts [join $figures \n]
puts [format "cpu_s_per_us = %.1f" [expr {$cpu / (2 * $stop)}]]
