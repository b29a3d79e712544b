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
# CPU time from the shell's times
#-------------------------------------------------------------------------------

test cpu-known {user and system time of the child are added} -body {
    format %.2f [converter::cpu_seconds times_ok]
} -result {127.48}

test cpu-rerun {a stopped first attempt adds its CPU time} -body {
    format %.2f [converter::cpu_seconds times_rerun]
} -result {137.48}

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
