#!/usr/bin/env tclsh
#-------------------------------------------------------------------------------
# sine.tcl   near-Nyquist sine record and converter power
#-------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

set root      [pwd]
set dir       $env(SIGNOFF_DIR)
set vdd       $env(SIGNOFF_VDD)
set stdcells  $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

set samples   16
set cycles    7
set rate      1e6
set amplitude [expr {0.6 * pow(10.0, -0.5 / 20.0)}]

# record window: conversion k tracks from 0.76 + k us
set start     0.76e-6
set stop      [expr {$start + $samples / $rate}]

#-------------------------------------------------------------------------------
# Run folder set-up
#-------------------------------------------------------------------------------

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ngspice reads .spiceinit from the folder it starts in
set osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
write_file [file join $dir .spiceinit] [join [list \
    "set num_threads=1" "set ng_nomodcheck" \
    "osdi $osdi/psp103.osdi" "osdi $osdi/psp103_nqs.osdi" \
    "osdi $osdi/r3_cmc.osdi" "osdi $osdi/mosvar.osdi" ""] \n]

# the harness names the co-simulated logic by the project root
set harness [string map [list \$ROOT $root] [read_file [file join $root benches converter.inc]]]
write_file [file join $dir converter.inc] $harness

proc run_deck {dir name} {
    set status [catch {exec ngspice -b $name.sp >& $name.log} message]
    set log [read_file [file join $dir $name.log]]
    if {$status || [regexp -nocase {error|aborted|too small} $log]} {
        error "sine: ngspice run $name failed, see $dir/$name.log"
    }
    return $log
}

proc figure {log name} {
    if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
        error "sine: the run printed no value for $name"
    }
    return $value
}

#-------------------------------------------------------------------------------
# Sine record on the converter
#-------------------------------------------------------------------------------

set frequency [expr {double($cycles) / $samples * $rate}]
write_file [file join $dir sine.sp] [subst -nocommands {* sine: $samples coherent samples at $cycles/$samples of the sample rate, range A
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $stdcells
.include $root/spice/sar_core.spice
.include converter.inc

vinp_s  vinp_s  0 sin(0.8  $amplitude $frequency 0 0 30)
vinn_s  vinn_s  0 sin(0.8 -$amplitude $frequency 0 0 30)
vclk    clk_s   0 pulse(0 {vdd} 10n 100p 100p 31.15n 62.5n)
vrange  range_s 0 0
vrst    rst_s   0 pwl(0 0 40n 0 40.1n {vdd})
vpd     pd_s    0 0

.tran 1n [expr {$stop + 0.01e-6}]
.control
save v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(drdy)
+ i(vvdda) i(vvddh) i(vvrefp) i(vvcm)
run
wrdata sine_codes.txt v(drdy) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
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
rusage totaltime
.endc
.end
}]

cd $dir
set started [clock milliseconds]
set log [run_deck $dir sine]
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

set rows  [measure::read_table sine_codes.txt 22]
set bits  {3 5 7 9 11 13 15 17 19 21}
set codes [measure::strobe_codes $rows 0 1 $bits [expr {$vdd / 2.0}] 20e-9]
if {[llength $codes] != $samples} {
    error "sine: read [llength $codes] codes, expected $samples"
}
set sndr [measure::sndr_db $codes [expr {double($cycles) / $samples}]]

set analog 0.0
foreach rail {vdda vddh vrefp vcm} {
    set power($rail) [figure $log ${rail}_uw]
    set analog [expr {$analog + $power($rail)}]
}

#-------------------------------------------------------------------------------
# Logic supply from the synthesised netlist
#-------------------------------------------------------------------------------

write_file [file join $dir logic_power.sp] [string map [list \$ROOT $root] \
    "* logic_power: sar_ctrl as kit cells, three conversions\n.include $env(SIGNOFF_HEADER)\n.include $stdcells\n[read_file [file join $root benches logic_power.inc]]"]
set logicLog [run_deck $dir logic_power]
set vddd [figure $logicLog vddd_uw]

#-------------------------------------------------------------------------------
# Figures
#-------------------------------------------------------------------------------

puts "codes: $codes"
puts [format "sndr_db = %.2f" $sndr]
foreach rail {vdda vddh vrefp vcm} {
    puts [format "%s_uw = %.2f" $rail $power($rail)]
}
puts [format "vddd_uw = %.2f" $vddd]
puts [format "power_uw = %.1f" [expr {$analog + $vddd}]]
puts [format "record_cpu_s_per_us = %.1f" [expr {$seconds / ($stop * 1e6 + 0.01)}]]
