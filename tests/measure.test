#-------------------------------------------------------------------------------
# measure.test   known answers for the measurement procedures
#-------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
set cases [file join $here cases]

proc record {amplitude cyclesPerSample offset phase count {noise {}}} {
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value [expr {$offset + $amplitude * cos(2 * acos(-1) * $cyclesPerSample * $n + $phase)}]
        if {[llength $noise]} {
            set value [expr {$value + [lindex $noise [expr {$n % [llength $noise]}]]}]
        }
        lappend samples $value
    }
    return $samples
}

#-------------------------------------------------------------------------------
# Sine fit
#-------------------------------------------------------------------------------

test fit-amplitude {a clean sine gives its amplitude, offset and phase} -body {
    set fit [measure::sine_fit [record 480.0 [expr {7.0 / 16}] 511.5 0.3 16] [expr {7.0 / 16}]]
    format "%.6f %.6f %.6f" [dict get $fit amplitude] [dict get $fit offset] [dict get $fit phase]
} -result {480.000000 511.500000 0.300000}

test fit-sign {a negative phase keeps its sign} -body {
    set fit [measure::sine_fit [record 100.0 0.25 0.0 -0.7 16] 0.25]
    format %.4f [dict get $fit phase]
} -result {-0.7000}

# A -0.5 dBFS sine of 483.3 LSB amplitude at 7/16 of the sample rate
proc ideal_record {phase} {
    set codes {}
    foreach value [record 483.3 [expr {7.0 / 16}] 511.5 $phase 16] {
        lappend codes [expr {min(1023, max(0, round($value)))}]
    }
    return $codes
}

test sndr-ideal {an ideal quantiser reads 61.5 dB whatever the record phase} -body {
    set out {}
    foreach phase {0.0 0.37 1.1} {
        set codes [ideal_record $phase]
        lappend out [expr {abs([measure::sndr_db $codes $codes [expr {7.0 / 16}]] - 61.46) < 0.03}]
    }
    return $out
} -result {1 1 1}

test sndr-known-error {one LSB of alternating code error gives 50.32 dB} -body {
    # 10 log10(483.3^2 / 2 / (1/12 + 1)); the alternating error is orthogonal
    # to the sine at 7/16, so the fitted amplitude stays 483.3 within rounding.
    set ideals [ideal_record 0.37]
    set codes {}
    foreach ideal $ideals sign {1 -1 1 -1 1 -1 1 -1 1 -1 1 -1 1 -1 1 -1} {
        lappend codes [expr {$ideal + $sign}]
    }
    format %.1f [measure::sndr_db $codes $ideals [expr {7.0 / 16}]]
} -result 50.3

test sndr-two-lsb {two LSB of error cost 5.8 dB more than one} -body {
    set ideals [ideal_record 0.37]
    set one {}
    set two {}
    foreach ideal $ideals sign {1 -1 1 -1 1 -1 1 -1 1 -1 1 -1 1 -1 1 -1} {
        lappend one [expr {$ideal + $sign}]
        lappend two [expr {$ideal + 2 * $sign}]
    }
    format %.1f [expr {[measure::sndr_db $one $ideals 0.4375] - [measure::sndr_db $two $ideals 0.4375]}]
} -result 5.8

test sndr-offset {a constant code error is an offset and costs nothing} -body {
    set ideals [ideal_record 0.37]
    set codes [lmap ideal $ideals {expr {$ideal + 1}}]
    expr {abs([measure::sndr_db $codes $ideals 0.4375] - [measure::sndr_db $ideals $ideals 0.4375]) < 0.01}
} -result 1

test fitted-values {the fitted sine is given back sample by sample} -body {
    set samples [record 0.5 0.4375 0.1 -0.4 16]
    set fitted [measure::fitted_values $samples 0.4375]
    set worst 0.0
    foreach sample $samples value $fitted {
        set worst [expr {max($worst, abs($sample - $value))}]
    }
    list [llength $fitted] [expr {$worst < 1e-12}] [format %.6f [lindex $fitted 0]]
} -result {16 1 0.560530}

test line-known {gain and offset of an exact line} -body {
    lassign [measure::linear_fit {100 300 500 900} {101.5 301.7 501.9 902.3}] gain offset
    list [format %.4f $gain] [format %.4f $offset]
} -result {1.0010 1.4000}

test line-negative {a falling line keeps its sign} -body {
    lassign [measure::linear_fit {0 1 2 3} {3 1 -1 -3}] gain offset
    list [format %.3f $gain] [format %.3f $offset]
} -result {-2.000 3.000}

test line-flat {xs that do not spread fail} -body {
    measure::linear_fit {5 5 5} {1 2 3}
} -returnCodes error -match glob -result {*do not spread*}

test line-garbled {a value that is not a number fails} -body {
    measure::linear_fit {1 2 x} {1 2 3}
} -returnCodes error -match glob -result {*not a number*}

test line-length {lists of different length fail} -body {
    measure::linear_fit {1 2 3} {1 2}
} -returnCodes error -match glob -result {*two or more pairs*}

test sndr-length {codes and ideal codes of different length fail} -body {
    measure::sndr_db [ideal_record 0.0] [lrange [ideal_record 0.0] 1 end] 0.4375
} -returnCodes error -match glob -result {*ideal codes*}

test sndr-garbled {an ideal code that is not a number fails} -body {
    set ideals [lreplace [ideal_record 0.0] 3 3 nan]
    measure::sndr_db [ideal_record 0.0] $ideals 0.4375
} -returnCodes error -match glob -result {*not a number*}

test quantiser-clip {the ideal quantiser rounds and clips at both ends} -body {
    list [measure::ideal_quantiser 0.0 A] [measure::ideal_quantiser [measure::code_centre 700 A] A] \
        [measure::ideal_quantiser 1.5 A] [measure::ideal_quantiser -1.5 A] [measure::ideal_quantiser 0.0012 A]
} -result {512 700 1023 0 512}

test fit-garbled {a non-numeric sample fails} -body {
    measure::sine_fit {1 2 x 4 5 6} 0.25
} -returnCodes error -match glob -result {*not a number*}

test fit-short {too few samples fail} -body {
    measure::sine_fit {1 2} 0.25
} -returnCodes error -match glob -result {*at least 4*}

#-------------------------------------------------------------------------------
# DC figures
#-------------------------------------------------------------------------------

test ideal-centres {code centres read as whole codes in both ranges} -body {
    set out {}
    foreach range {A B} {
        foreach code {0 256 512 768 1023} {
            lappend out [format %.6f [expr {round(1e6 * [measure::ideal_code [measure::code_centre $code $range] $range]) / 1e6}]]
        }
    }
    return $out
} -result {0.000000 256.000000 512.000000 768.000000 1023.000000 0.000000 256.000000 512.000000 768.000000 1023.000000}

test ideal-range-a {range A: -1.2 V reads -0.5 and +1.2 V reads 1023.5} -body {
    list [measure::ideal_code -1.2 A] [measure::ideal_code 1.2 A]
} -result {-0.5 1023.5}

test ideal-range-b {range B: 0 V reads 511.5, 1 LSB is 3.125 mV} -body {
    list [measure::ideal_code 0.0 B] [format %.4f [expr {[measure::ideal_code 0.003125 B] - 511.5}]]
} -result {511.5 1.0000}

test error-sign {a code above the ideal is a positive error} -body {
    set input [measure::code_centre 300 A]
    list [format %.3f [measure::code_error 302 $input A]] [format %.3f [measure::code_error 299 $input A]]
} -result {2.000 -1.000}

test error-range {an unknown range fails} -body {
    measure::ideal_code 0.1 C
} -returnCodes error -match glob -result {*unknown range*}

test worst-both-orders {the largest magnitude wins in either order, sign kept} -body {
    list [measure::worst {0.5 -1.5 1.0}] [measure::worst {1.0 -1.5 0.5}] [measure::worst {-0.2 0.7}] [measure::worst {0.7 -0.2}]
} -result {-1.5 -1.5 0.7 0.7}

test worst-empty {no values fail} -body {
    measure::worst {}
} -returnCodes error -match glob -result {*no values*}

test gain-known {three quarters of the span reads 0.75} -body {
    measure::gain_ratio 900.0 124.0 803.5 221.5
} -result 0.75

test gain-order {swapping the ranges gives the inverse, not the same} -body {
    format %.4f [measure::gain_ratio 803.5 221.5 900.0 124.0]
} -result 1.3333

test gain-flat {a range A that reads the same at both inputs fails} -body {
    measure::gain_ratio 500 500 400 300
} -returnCodes error -match glob -result {*same*}

test units-netlist {the DAC netlist holds 1023 binary units and a dummy} -body {
    set units [measure::dac_units [file join $here .. spice cdac.spice]]
    list [dict get $units b9] [dict get $units b0] [dict get $units bd] [tcl::mathop::+ {*}[dict values $units]]
} -result {512 1 1 1024}

test units-missing {a netlist that cannot be read fails} -body {
    measure::dac_units [file join $cases no_such_dac.spice]
} -returnCodes error -match glob -result {*cannot read*}

test units-empty {a netlist without units fails} -body {
    measure::dac_units [file join $cases garbled_value.txt]
} -returnCodes error -match glob -result {*no cap_cmim*}

test gain-netlist {the charge balance of the netlist gives 768/1024} -body {
    format %.5f [measure::netlist_gain_ratio [file join $here .. spice cdac.spice]]
} -result 0.75000

test gain-charge-balance {residues read against the LSB step recover the charge balance} -body {
    # Range A samples on the 1024 units of the netlist and range B on 768.
    # Each conversion of 0.91 V and -0.73 V is split into a code and a
    # residue in volts at the top plates.
    set step 2.3e-3
    set values {}
    foreach {units input} {1024 0.91 1024 -0.73 768 0.91 768 -0.73} {
        set exact [expr {511.5 + $input / (2.4 / 1024) * $units / 1024.0}]
        set code [expr {int(floor($exact))}]
        set residue [expr {($exact - $code) * $step}]
        lappend values [measure::fractional_code $code $residue $step]
    }
    list [format %.5f [measure::gain_ratio {*}$values]] [lmap value $values {format %.1f $value}]
} -result {0.75000 {899.8 200.0 802.7 277.9}}

test gain-residue-sign {a residue read with the wrong sign moves the ratio} -body {
    set step 2.3e-3
    set values {}
    foreach {units input} {1024 0.91 1024 -0.73 768 0.91 768 -0.73} {
        set exact [expr {511.5 + $input / (2.4 / 1024) * $units / 1024.0}]
        set code [expr {int(floor($exact))}]
        set residue [expr {($exact - $code) * $step}]
        lappend values [measure::fractional_code $code [expr {-$residue}] $step]
    }
    expr {abs([measure::gain_ratio {*}$values] - 0.75) > 1e-4}
} -result 1

test lsb-step {the change at a trial edge over the bit weight, either way} -body {
    list [format %.4e [measure::lsb_step 0.010 0.304 128]] [format %.4e [measure::lsb_step 0.304 0.010 128]]
} -result {2.2969e-03 2.2969e-03}

test lsb-step-flat {top plates that do not move fail} -body {
    measure::lsb_step 0.2 0.2 128
} -returnCodes error -match glob -result {*did not move*}

test lsb-step-weight {a weight that is not positive fails} -body {
    measure::lsb_step 0.1 0.2 0
} -returnCodes error -match glob -result {*positive*}

test fractional {the residue adds a signed fraction of a code} -body {
    list [measure::fractional_code 512 0.001 0.002] [measure::fractional_code 512 -0.001 0.002]
} -result {512.5 511.5}

test fractional-step {a step that is not positive fails} -body {
    measure::fractional_code 512 0.001 -0.002
} -returnCodes error -match glob -result {*positive*}

test falling-edges {falling crossings are interpolated between rows} -body {
    set rows {{0 3.0} {1 3.0} {2 1.0} {3 1.0} {4 3.0} {5 0.0}}
    measure::falling_edges $rows 0 1 1.5
} -result {1.75 4.5}

test falling-edges-rising {a rising crossing is not a falling one} -body {
    measure::falling_edges {{0 0.0} {1 3.0}} 0 1 1.5
} -result {}

test interpolate-known {a value between two rows is interpolated} -body {
    set rows {{0 1.0} {2 3.0} {4 -1.0}}
    list [measure::interpolate $rows 0 1 1.0] [measure::interpolate $rows 0 1 3.0] [measure::interpolate $rows 0 1 2]
} -result {2.0 1.0 3.0}

test interpolate-beyond {a time past the record fails} -body {
    measure::interpolate {{0 1.0} {2 3.0}} 0 1 2.5
} -returnCodes error -match glob -result {*beyond*}

#-------------------------------------------------------------------------------
# Code read-back
#-------------------------------------------------------------------------------

test strobe-codes {codes are read MSB first after each strobe edge} -body {
    set rows [measure::read_table [file join $cases strobe_two_codes.txt] 6]
    measure::strobe_codes $rows 0 1 {3 5} 0.6 0.5e-9
} -result {1 3}

test strobe-order {the bit order given is the order used} -body {
    set rows [measure::read_table [file join $cases strobe_two_codes.txt] 6]
    measure::strobe_codes $rows 0 1 {5 3} 0.6 0.5e-9
} -result {2 3}

test strobe-none {a strobe that never rises fails} -body {
    measure::strobe_codes {{0 0 0} {1 0 1}} 0 1 {2} 0.6 0
} -returnCodes error -match glob -result {*never rose*}

test table-missing {a missing file fails} -body {
    measure::read_table [file join $cases no_such_file.txt] 4
} -returnCodes error -match glob -result {*cannot read*}

test table-garbled {a non-numeric value fails} -body {
    measure::read_table [file join $cases garbled_value.txt] 4
} -returnCodes error -match glob -result {*not a number*}

test table-short {a short row fails} -body {
    measure::read_table [file join $cases short_row.txt] 4
} -returnCodes error -match glob -result {*columns*}

test value-at {the first row at or after the time is taken} -body {
    measure::value_at {{0 1} {1e-9 2} {2e-9 3}} 0 1 0.5e-9
} -result 2

test value-beyond {a time past the record fails} -body {
    measure::value_at {{0 1} {1e-9 2}} 0 1 5e-9
} -returnCodes error -match glob -result {*beyond*}


#-------------------------------------------------------------------------------
# Conversion records
#-------------------------------------------------------------------------------

test edges-rising {only rising crossings are listed} -body {
    measure::rising_edges {{0 0} {1 1} {2 1} {3 0} {4 0.2} {5 0.9}} 0 1 0.5
} -result {1 5}

test edges-none {a column that never rises lists nothing} -body {
    measure::rising_edges {{0 1} {1 0} {2 0}} 0 1 0.5
} -result {}

test offset-known {code 513 of a zero input is 1.5 LSB of offset in range A} -body {
    measure::zero_offset 513 A
} -result 1.5

test offset-sign {code 509 reads below zero in range B} -body {
    measure::zero_offset 509 B
} -result -2.5

test offset-range {an unknown range fails} -body {
    measure::zero_offset 512 C
} -returnCodes error -match glob -result {*unknown range*}

test settled-first {the first code within tolerance of the last sets the time} -body {
    format %.3g [measure::settled_after {700 690 689 689} {2e-6 3e-6 4e-6 5e-6} 0.5e-6 1]
} -result 2.5e-06

test settled-order {an early settled code that later strays still counts at its edge} -body {
    format %.3g [measure::settled_after {689 700 689} {2e-6 3e-6 4e-6} 0.5e-6 1]
} -result 1.5e-06

test settled-short {one code is not a record} -body {
    measure::settled_after {689} {2e-6} 0 1
} -returnCodes error -match glob -result {*at least two*}

test settled-early {a conversion before the release fails} -body {
    measure::settled_after {689 689} {1e-6 2e-6} 1.5e-6 1
} -returnCodes error -match glob -result {*before the release*}

cleanupTests
