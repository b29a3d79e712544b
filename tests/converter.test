#-------------------------------------------------------------------------------
# converter.test   CPU time and figure read-back of the converter runs
#-------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts converter.tcl]
set cases [file join $here cases]
set converter::dir $cases
set log [converter::read_file [file join $cases run_log.txt]]

#-------------------------------------------------------------------------------
# Comparator pattern of the synthesised-logic run
#-------------------------------------------------------------------------------

test pattern-known {700, 341 and 1000 give the transitions of their bits} -body {
    converter::comparator_pattern {700 341 1000} 1063.5 62.5
} -result {pwl(0n 0 1063.5n 0 1063.6n {vdd} 1126n {vdd} 1126.1n 0 1188.5n 0 1188.6n {vdd} 1251n {vdd} 1251.1n 0 1313.5n 0 1313.6n {vdd} 1563.5n {vdd} 1563.6n 0 2126n 0 2126.1n {vdd} 2188.5n {vdd} 2188.6n 0 2251n 0 2251.1n {vdd} 2313.5n {vdd} 2313.6n 0 2376n 0 2376.1n {vdd} 2438.5n {vdd} 2438.6n 0 2501n 0 2501.1n {vdd} 2563.5n {vdd} 2563.6n 0 2626n 0 2626.1n {vdd} 3376n {vdd} 3376.1n 0 3438.5n 0 3438.6n {vdd} 3501n {vdd} 3501.1n 0)}

test pattern-order {the MSB comes first} -body {
    list [converter::comparator_pattern {512} 100 10] [converter::comparator_pattern {1} 100 10]
} -result {{pwl(0n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0)} {pwl(0n 0 190n 0 190.1n {vdd})}}

test pattern-range {a code beyond 10 bits fails} -body {
    converter::comparator_pattern {700 1024} 1063.5 62.5
} -returnCodes error -match glob -result {*not a 10-bit code*}

#-------------------------------------------------------------------------------
# Input steps between conversions
#-------------------------------------------------------------------------------

test step-known {each value steps to the next 1 ns after 1.64 + n us} -body {
    converter::step_pwl [list 0.91 -0.73 "{vdd}"]
} -result {pwl(0 0.91 1.64u 0.91 1.641u -0.73 2.64u -0.73 2.641u {vdd})}

test step-single {a single value holds} -body {
    converter::step_pwl {0.8}
} -result {pwl(0 0.8)}

#-------------------------------------------------------------------------------
# DAC units grouped for runs without mismatch
#-------------------------------------------------------------------------------

set units [converter::read_file [file join $cases cdac_units.spice]]

test lumped-known {units on the same nodes and of the same size become one instance of m units} -body {
    lrange [split [converter::lumped_cdac $units] \n] 4 10
} -result {{.subckt cdac top b1 b0 bd vss} {xcw top vss cparasitic c=10f} {xunits_0 top b1 cap_cmim w=1.5u l=1.5u m=2} {xunits_1 top b0 cap_cmim w=1.5u l=1.5u m=1} {xunits_2 top bd cap_cmim w=1.5u l=1.5u m=1} {xunits_3 top b1 cap_cmim w=2u l=2u m=1} {.ends cdac}}

test lumped-outside {a capacitor outside the cdac subcircuit stays} -body {
    lrange [split [converter::lumped_cdac $units] \n] 0 3
} -result {{* cdac_units.spice   a short DAC netlist for the unit grouping of converter.tcl} {.subckt other a b} {xc0 a b cap_cmim w=1.5u l=1.5u} {.ends other}}

test lumped-no-ends {a cdac subcircuit without its end fails} -body {
    converter::lumped_cdac [string map {".ends cdac" ""} $units]
} -returnCodes error -match glob -result {*has no .ends*}

test lumped-no-units {a netlist without DAC units fails} -body {
    converter::lumped_cdac ".subckt cdac top b0\nxc top b0 cparasitic c=1f\n.ends cdac"
} -returnCodes error -match glob -result {*no cap_cmim unit*}

test mismatch-section {a mismatch section of the capacitor corners keeps the units} -body {
    list [converter::cap_mismatch ".lib /kit/cornerCAP.lib cap_typ_mismatch"] \
        [converter::cap_mismatch ".lib /kit/cornerCAP.lib cap_bcs\n.temp 85"]
} -result {1 0}

test mismatch-unknown {a header without capacitor corners keeps the units} -body {
    converter::cap_mismatch ".lib /kit/cornerMOSlv.lib mos_tt"
} -result 1

#-------------------------------------------------------------------------------
# CPU time from the shell's times
#-------------------------------------------------------------------------------

test cpu-known {user and system time of the child are added} -body {
    format %.2f [converter::cpu_seconds times_ok]
} -result {127.48}

test cpu-rerun {a stopped first attempt adds its CPU time} -body {
    format %.2f [converter::cpu_seconds times_rerun]
} -result {137.48}

test cpu-two-reruns {both stopped attempts add their CPU time} -body {
    format %.2f [converter::cpu_seconds times_twice]
} -result {178.98}

test cpu-garbled {a field without minutes and seconds fails} -body {
    converter::cpu_seconds times_garbled
} -returnCodes error -match glob -result {*unreadable CPU time*}

test cpu-short {a report without the children's line fails} -body {
    converter::cpu_seconds times_short
} -returnCodes error -match glob -result {*no CPU time*}

test cpu-missing {a run without a report fails} -body {
    converter::cpu_seconds no_such_run
} -returnCodes error -match glob -result {*no such file*}

#-------------------------------------------------------------------------------
# Printed figures
#-------------------------------------------------------------------------------

test figure-known {a printed figure is read back} -body {
    converter::figure $log vdda_uw
} -result {24.3795}

test figure-exponent {an exponent is kept} -body {
    expr {[converter::figure $log vddh_uw] * 1.0}
} -result {42.0}

test figure-prefix {a name is not matched inside a longer one} -body {
    converter::figure $log dda_uw
} -returnCodes error -match glob -result {*no value for dda_uw*}

test figure-nan {a value that is not a number fails} -body {
    converter::figure $log vcm_uw
} -returnCodes error -match glob -result {*no value for vcm_uw*}

test figure-missing {a figure that was not printed fails} -body {
    converter::figure $log vrefp_uw
} -returnCodes error -match glob -result {*no value for vrefp_uw*}

cleanupTests
