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

# Pin input of a -0.5 dBFS sine of 483.3 LSB amplitude at 7/16 of the
# sample rate, in codes, and its slope over the angular frequency
proc pin_record {phase} {
    set inputs [record 483.3 [expr {7.0 / 16}] 511.5 $phase 16]
    set slopes [record 483.3 [expr {7.0 / 16}] 0.0 [expr {$phase + acos(-1) / 2}] 16]
    list $inputs $slopes
}

test input-fit-ideal {codes equal to the pin input read the quantisation floor of 61.47 dB} -body {
    lassign [pin_record 0.37] inputs slopes
    set fit [measure::input_fit_sndr $inputs $inputs $slopes]
    list [format %.2f [dict get $fit sndr_db]] [format %.4f [dict get $fit gain]] [format %.1e [dict get $fit error_rms]]
} -result {61.47 1.0000 0.0e+00}

test input-fit-delay {a delay and a gain error are given back and add no error} -body {
    # Codes of the input 0.05 rad later, at 0.99 of its size, so the signal
    # and the figure fall by 0.09 dB
    lassign [pin_record 0.37] inputs slopes
    set codes [record [expr {0.99 * 483.3}] [expr {7.0 / 16}] 511.0 0.42 16]
    set fit [measure::input_fit_sndr $codes $inputs $slopes]
    list [format %.2f [dict get $fit sndr_db]] [format %.4f [dict get $fit gain]] [format %.4f [dict get $fit phase]]
} -result {61.38 0.9900 0.0500}

test input-fit-tracking {a second harmonic of 1 LSB is counted in full} -body {
    # 10 log10(483.3^2 / 2 / (1/12 + 1/2)) = 53.01 dB
    lassign [pin_record 0.37] inputs slopes
    set harmonic [record 1.0 [expr {14.0 / 16}] 0.0 0.2 16]
    set codes [lmap input $inputs error $harmonic {expr {$input + $error}}]
    set fit [measure::input_fit_sndr $codes $inputs $slopes]
    list [format %.2f [dict get $fit sndr_db]] [format %.3f [dict get $fit error_rms]]
} -result {53.01 0.707}

test input-fit-fraction {an error of 0.3 LSB, below one code, is counted} -body {
    # 10 log10(483.3^2 / 2 / (1/12 + 0.09)) = 58.29 dB
    lassign [pin_record 0.37] inputs slopes
    set codes {}
    foreach input $inputs sign {1 -1 1 -1 1 -1 1 -1 1 -1 1 -1 1 -1 1 -1} {
        lappend codes [expr {$input + 0.3 * $sign}]
    }
    format %.2f [dict get [measure::input_fit_sndr $codes $inputs $slopes] sndr_db]
} -result 58.29

test input-fit-doubled {half an LSB and one LSB of error read 55.45 and 50.33 dB} -body {
    lassign [pin_record 0.37] inputs slopes
    set one {}
    set two {}
    foreach input $inputs sign {1 -1 1 -1 1 -1 1 -1 1 -1 1 -1 1 -1 1 -1} {
        lappend one [expr {$input + 0.5 * $sign}]
        lappend two [expr {$input + 1.0 * $sign}]
    }
    set first [dict get [measure::input_fit_sndr $one $inputs $slopes] sndr_db]
    set second [dict get [measure::input_fit_sndr $two $inputs $slopes] sndr_db]
    list [format %.2f $first] [format %.2f $second]
} -result {55.45 50.33}

test input-fit-length {codes, inputs and slopes of different length fail} -body {
    lassign [pin_record 0.37] inputs slopes
    measure::input_fit_sndr [lrange $inputs 1 end] $inputs $slopes
} -returnCodes error -match glob -result {*15 codes against 16 inputs*}

test input-fit-garbled {a value that is not a number fails} -body {
    lassign [pin_record 0.37] inputs slopes
    measure::input_fit_sndr [lreplace $inputs 4 4 nan] $inputs $slopes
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
        set code [expr {round($exact)}]
        set residue [expr {($exact - $code + 0.5) * $step}]
        lappend values [measure::fractional_code $code $residue $step]
    }
    list [format %.5f [measure::gain_ratio {*}$values]] [lmap value $values {format %.1f $value}]
} -result {0.75000 {899.8 200.0 802.7 277.9}}

test gain-residue-sign {a residue read with the wrong sign moves the ratio} -body {
    # The codes of 0.91 V and -0.73 V are themselves in the ratio 0.75, so
    # the mirrored residues of those inputs would land on it again.
    set step 2.3e-3
    set values {}
    foreach {units input} {1024 0.91 1024 -0.77 768 0.91 768 -0.77} {
        set exact [expr {511.5 + $input / (2.4 / 1024) * $units / 1024.0}]
        set code [expr {round($exact)}]
        set residue [expr {($exact - $code + 0.5) * $step}]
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

test window-consistent {residues of a correct search give back code plus residue, less the shared offset} -body {
    # Every fraction lies within one LSB, as behind a comparator offset of
    # about a quarter LSB
    set codes     {100 101 102 103 104 105 106}
    set fractions {0.35 0.9 0.75 0.6 0.8 0.5 1.0}
    lmap value [measure::window_codes $codes $fractions] {format %.2f $value}
} -result {99.60 101.15 102.00 102.85 104.05 104.75 106.25}

test window-wrong-high {a code decided one high keeps the part of its error beyond the window} -body {
    # The third conversion should read 102 with 0.75, but decided 103 and
    # its residue fell by a step. Code plus residue would rebuild 102.15 in
    # the window's frame, so the wrong decision would vanish.
    set codes     {100 101 103 103 104 105 106}
    set fractions {0.35 0.9 -0.25 0.6 0.8 0.5 1.0}
    set held [measure::window_codes $codes $fractions]
    list [format %.2f [lindex $held 2]] [format %.2f [expr {[lindex $held 2] - (103 - 0.5 - 0.25 - 0.1)}]]
} -result {102.50 0.35}

test window-wrong-low {a code decided one low keeps its error with the other sign} -body {
    set codes     {100 101 101 103 104 105 106}
    set fractions {0.35 0.9 1.75 0.6 0.8 0.5 1.0}
    set held [measure::window_codes $codes $fractions]
    list [format %.2f [lindex $held 2]] [format %.2f [expr {[lindex $held 2] - (101 - 0.5 + 1.75 - 0.3)}]]
} -result {101.50 -0.45}

test window-length {codes and residues of different length fail} -body {
    measure::window_codes {100 101} {0.5}
} -returnCodes error -match glob -result {*2 codes against 1 residues*}

test window-garbled {a residue that is not a number fails} -body {
    measure::window_codes {100 101} {0.5 x}
} -returnCodes error -match glob -result {*not a number*}

test lsb-step-weight {a weight that is not positive fails} -body {
    measure::lsb_step 0.1 0.2 0
} -returnCodes error -match glob -result {*positive*}

test fractional {the residue adds a signed fraction of a code below its threshold} -body {
    list [measure::fractional_code 512 0.001 0.002] [measure::fractional_code 512 -0.001 0.002] \
        [measure::fractional_code 512 0.0003 0.002]
} -result {512.0 511.0 511.65}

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
