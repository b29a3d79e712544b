#-------------------------------------------------------------------------------
# supply.test   ramped harness and windowed peaks of the power-up runs
#-------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts supply.tcl]

set harness [join {
    "vvdda     vdda_s 0 {vdd}"
    "rvdda     vdda_s vdda 0.5"
    "vvddd     vddd_s 0 {vdd + 0.05}"
    "vvddh     vddh_s 0 {vddh}"
    "vvrefp    vrefp_s 0 1.2"
} \n]

#-------------------------------------------------------------------------------
# Ramped harness
#-------------------------------------------------------------------------------

test ramp-vddh-first {VDDA and VDDD share the late ramp, VDDH takes the early one} -body {
    supply::ramped_harness $harness {1.5 2.5} {0.1 1.1}
} -result [join {
    "vvdda     vdda_s 0 pwl(0 0 1.5u 0 2.5u {vdd})"
    "rvdda     vdda_s vdda 0.5"
    "vvddd     vddd_s 0 pwl(0 0 1.5u 0 2.5u {vdd + 0.05})"
    "vvddh     vddh_s 0 pwl(0 0 0.1u 0 1.1u {vddh})"
    "vvrefp    vrefp_s 0 1.2"
} \n]

test ramp-vdda-first {the other order swaps the windows} -body {
    lindex [split [supply::ramped_harness $harness {0.1 1.1} {1.5 2.5}] \n] 3
} -result "vvddh     vddh_s 0 pwl(0 0 1.5u 0 2.5u {vddh})"

test ramp-initial-conditions {the rails' initial conditions are dropped} -body {
    set text [supply::ramped_harness [join [list $harness \
        ".ic v(vdda)={vdd} v(vddd)={vdd}" "+   v(vddh)={vddh}" "cvrefp    vrefp vss 100p"] \n] {1.5 2.5} {0.1 1.1}]
    list [regexp -line {^\.ic|^\+} $text] [lindex [split $text \n] end]
} -result {0 {cvrefp    vrefp vss 100p}}

test ramp-missing-source {a harness without one of the sources fails} -body {
    supply::ramped_harness [string map {vvddd xvddd} $harness] {0.1 1.1} {1.5 2.5}
} -returnCodes error -match glob -result {*ramped 2 of the 3*}

test ramp-window {a window that ends before it starts fails} -body {
    supply::ramp {2.5 1.5} {{vdd}}
} -returnCodes error -match glob -result {*not a ramp window*}

#-------------------------------------------------------------------------------
# Peaks
#-------------------------------------------------------------------------------

set log [join {
    "gn_9_missing        =  7.270000e-02 at=  1.200000e-06"
    "gn_9_rising         =  3.300000e+00 at=  2.150000e-06"
    "vinp_in_missing     =  6.815860e+02 at=  0.000000e+00"
    "vinp_in_up          =  nan at=  2.000000e-06"
} \n]

test peak-known {value and time of a measured peak} -body {
    supply::peak $log gn_9_rising
} -result {3.300000e+00 2.150000e-06}

test peak-prefix {a name is not matched inside a longer one} -body {
    supply::peak $log 9_missing
} -returnCodes error -match glob -result {*no measured peak for 9_missing*}

test peak-nan {a value that is not a number fails} -body {
    supply::peak $log vinp_in_up
} -returnCodes error -match glob -result {*no measured peak*}

test peak-missing {a peak that was not measured fails} -body {
    supply::peak $log gp_9_missing
} -returnCodes error -match glob -result {*no measured peak*}

cleanupTests
