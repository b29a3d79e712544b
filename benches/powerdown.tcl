#!/usr/bin/env tclsh
#-------------------------------------------------------------------------------
# powerdown.tcl   power-down entry and rail currents
#-------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts converter.tcl]

# Two PD timings on a near-full-scale conversion (code about 998). CLK rises
# at 10 ns + k 62.5 ns, and the entry starts two edges after PD is taken.
# PD at 1.00 us puts E1 at edge 18 (1.135 us), inside the trials with groups
# 9 and 8 of the P array on VREFP. PD at 1.48 us puts E1 at edge 26, where
# the conversion would report (count 15). CLK then runs for the 9 rising
# edges after PD that a host must give, and stops. The rails are averaged
# over 0.5 us, from 0.8 us after the last edge.
set timings {
    trials   1.00 25 2.3 2.8
    count_15 1.48 33 2.8 3.3
}

converter::setup

set names {}
foreach {timing pd pulses from to} $timings {
    set name powerdown_$timing
    lappend names $name
    set edge [expr {$pd + 0.0001}]
    set last [expr {$to - 0.01}]
    converter::deck $name "powerdown: PD at $pd us, CLK stops after $pulses pulses" [subst -nocommands {
vinp_s  vinp_s  0 1.37
vinn_s  vinn_s  0 0.23
vrange  range_s 0 0
vclk    clk_s   0 pulse(0 {vdd} 10n 100p 100p 31.15n 62.5n $pulses)
vrst    rst_s   0 pwl(0 0 40n 0 40.1n {vdd})
vpd     pd_s    0 pwl(0 0 ${pd}u 0 ${edge}u {vdd})

.tran 5n ${to}u uic
.control
save i(vvdda) i(vvddh) i(vvrefp) i(vvcm) i(vvddd) v(xcore.top_p) v(xcore.top_n) v(drv_en) v(vddd)
+ v(vdda) v(vddh) v(vss)
run
let half = 0.5 * vecmax(v(vddd))
meas tran ivdda  avg i(vvdda)  from=${from}u to=${to}u
meas tran ivddh  avg i(vvddh)  from=${from}u to=${to}u
meas tran ivrefp avg i(vvrefp) from=${from}u to=${to}u
meas tran ivcm   avg i(vvcm)   from=${from}u to=${to}u
meas tran ivddd  avg i(vvddd)  from=${from}u to=${to}u
let vdda_na  = -ivdda  * 1e9
let vddh_na  = -ivddh  * 1e9
let vrefp_na = -ivrefp * 1e9
let vcm_na   = -ivcm   * 1e9
let vddd_na  = -ivddd  * 1e9
echo "vdda_na = \$&vdda_na"
echo "vddh_na = \$&vddh_na"
echo "vrefp_na = \$&vrefp_na"
echo "vcm_na = \$&vcm_na"
echo "vddd_na = \$&vddd_na"
let vdda_local = v(vdda) - v(vss)
let vddh_local = v(vddh) - v(vss)
meas tran vdda_start find vdda_local at=${from}u
meas tran vdda_end   find vdda_local at=${last}u
meas tran vddh_start find vddh_local at=${from}u
meas tran vddh_end   find vddh_local at=${last}u
let vdda_drift = 1e6 * (vdda_end - vdda_start)
let vddh_drift = 1e6 * (vddh_end - vddh_start)
echo "vdda_drift_uv = \$&vdda_drift"
echo "vddh_drift_uv = \$&vddh_drift"
meas tran top_min_p min v(xcore.top_p) from=${pd}u to=${to}u
meas tran top_min_n min v(xcore.top_n) from=${pd}u to=${to}u
let top_min = min(top_min_p, top_min_n)
echo "top_min_v = \$&top_min"
meas tran drv_off when v(drv_en)=\$&half fall=last
let drv_off_us = drv_off * 1e6
echo "drv_en_off_us = \$&drv_off_us"
.endc
}]
}

set logs [converter::run $names]

#-------------------------------------------------------------------------------
# Figures
#-------------------------------------------------------------------------------
# The rail sum is that of the analog and reference rails and VDDH, each
# counted by its magnitude, as VCM returns a little current through the
# buffer's input. VDDD is printed beside it. The worst of the two timings is
# the figure.
# The currents are those of the sources, through the package. The drift of
# VDDA and VDDH over the window bounds the share of the decoupling's charge
# in them: 1 uV on 88 pF over 0.5 us is 0.18 nA.

set currents {}
set drifts {}
set tops {}
set cpu 0.0
set simulated 0.0
foreach {timing pd pulses from to} $timings {
    set name powerdown_$timing
    set log [dict get $logs $name]
    set sum 0.0
    foreach rail {vdda vddh vrefp vcm vddd} {
        set value [converter::figure $log ${rail}_na]
        puts [format "%s_%s_na = %.2f" $timing $rail $value]
        if {$rail ne "vddd"} {
            set sum [expr {$sum + abs($value)}]
        }
    }
    lappend currents [expr {$sum * 1e-3}]
    lappend tops [converter::figure $log top_min_v]
    foreach rail {vdda vddh} {
        lappend drifts [expr {abs([converter::figure $log ${rail}_drift_uv])}]
    }
    puts [format "%s_current_ua = %.4f" $timing [lindex $currents end]]
    puts [format "%s_top_min_v = %.3f" $timing [lindex $tops end]]
    puts [format "%s_drv_en_off_us = %.4f" $timing [converter::figure $log drv_en_off_us]]
    set cpu [expr {$cpu + [converter::cpu_seconds $name]}]
    set simulated [expr {$simulated + $to}]
}
puts [format "current_ua = %.4f" [tcl::mathfunc::max {*}$currents]]
puts [format "top_min_v = %.3f" [tcl::mathfunc::min {*}$tops]]
puts [format "rail_drift_uv = %.3f" [tcl::mathfunc::max {*}$drifts]]
puts [format "cpu_s_per_us = %.1f" [expr {$cpu / $simulated}]]
