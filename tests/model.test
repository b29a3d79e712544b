#-------------------------------------------------------------------------------
# model.test   known answers for the model's records and figures
#-------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts sar_model.tcl]
set cases [file join $here cases]

set samples   4096
set frequency [expr {1789.0 / 4096}]

# sine of the given peak plus a second, coherent tone of the given rms that
# stands in for noise
proc tone_record {peak rms} {
    global samples frequency
    set values {}
    for {set n 0} {$n < $samples} {incr n} {
        lappend values [expr {$peak * sin(2 * acos(-1) * $frequency * $n + 0.4)
                              + $rms * sqrt(2) * sin(2 * acos(-1) * 301.0 / $samples * $n)}]
    }
    return $values
}

# codes of an ideal 10-bit quantiser for a -0.5 dBFS sine
proc quantised_record {} {
    global samples frequency
    set peak [expr {512 * 10 ** (-0.5 / 20)}]
    set codes {}
    for {set n 0} {$n < $samples} {incr n} {
        set code [expr {round(511.5 + $peak * sin(2 * acos(-1) * $frequency * $n + 0.1))}]
        lappend codes [expr {min(1023, max(0, $code))}]
    }
    return $codes
}

#-------------------------------------------------------------------------------
# SNDR and added error
#-------------------------------------------------------------------------------

test sndr-tone {a tone 1000 times below the sine's rms gives 60 dB} -body {
    format %.3f [sar_model::sndr_db [tone_record [expr {1000 * sqrt(2)}] 1.0] $frequency]
} -result {60.000}

test sndr-doubled {twice the error costs 6.02 dB} -body {
    format %.3f [sar_model::sndr_db [tone_record [expr {1000 * sqrt(2)}] 2.0] $frequency]
} -result {53.979}

test sndr-quantiser {an ideal 10-bit quantiser at -0.5 dBFS gives about 61.5 dB} -body {
    set sndr [sar_model::sndr_db [quantised_record] $frequency]
    expr {abs($sndr - 61.46) < 0.15}
} -result 1

test sndr-garbled {a record with a word in it fails} -body {
    sar_model::sndr_db [lreplace [quantised_record] 9 9 x] $frequency
} -returnCodes error -match glob -result {*not a number*}

test added-known {an error of 0.3 LSB rms on a quantised record is found} -body {
    set clean [quantised_record]
    set noisy {}
    set n 0
    foreach code $clean {
        lappend noisy [expr {$code + 0.3 * sqrt(2) * sin(2 * acos(-1) * 301.0 / 4096 * $n)}]
        incr n
    }
    # the tone is not exactly uncorrelated with the quantisation error
    expr {abs([sar_model::added_rms $noisy $clean $frequency] - 0.3) < 0.01}
} -result 1

test added-order {the cleaner record first adds nothing} -body {
    set clean [quantised_record]
    set noisy [tone_record 480.0 2.0]
    list [expr {[sar_model::added_rms $noisy [tone_record 480.0 0.5] $frequency] > 1.9}] \
        [sar_model::added_rms [tone_record 480.0 0.5] $noisy $frequency]
} -result {1 0.0}

test added-length {records of different length fail} -body {
    sar_model::added_rms {1 2 3 4 5} {1 2 3 4} 0.25
} -returnCodes error -match glob -result {*records of 5 and 4*}

#-------------------------------------------------------------------------------
# Records
#-------------------------------------------------------------------------------

test record-read {a record gives its codes, inputs and lowest top plate} -body {
    set record [sar_model::read_record [file join $cases model_record.txt]]
    list [dict get $record codes] [dict get $record held] [dict get $record top_min]
} -result {{0 512 1023} {-1.198830000 0.001170000 1.198830000} -0.012000}

test record-fractions {each code of a record takes its residue over the LSB step} -body {
    set record [sar_model::read_record [file join $cases model_record.txt]]
    lmap value [dict get $record fractions] {format %.2f $value}
} -result {0.25 511.00 1022.80}

test record-no-residue {a conversion line without its residue fails} -body {
    sar_model::read_record [file join $cases model_record_short.txt]
} -returnCodes error -match glob -result {*unreadable line*}

test record-garbled {a line that is not a conversion fails} -body {
    sar_model::read_record [file join $cases model_record_garbled.txt]
} -returnCodes error -match glob -result {*unreadable line*}

test record-cut {a record without its last line fails} -body {
    sar_model::read_record [file join $cases model_record_cut.txt]
} -returnCodes error -match glob -result {*incomplete*}

test record-missing {a missing record fails} -body {
    sar_model::read_record [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result {*no record*}

test ron-garbled {an on-resistance table with a negative value fails} -body {
    sar_model::write_ron [file join [temporaryDirectory] ron.txt] {{0 100} {0.1 -5}}
} -cleanup {
    removeFile ron.txt
} -returnCodes error -match glob -result {*is not a voltage and a resistance*}

#-------------------------------------------------------------------------------
# Noise and settling terms
#-------------------------------------------------------------------------------

set params [dict create c_unit_f 3.6e-15 top_par_f 0.4e-12 temp_k 300.0 \
    cmp_sigma_v 0.5e-3 ref_noise_v 0.2e-3 dac_delay_s 5e-9 dac_tau_s 1e-9 \
    units {9 512 8 256 7 128 6 64 5 32 4 16 3 8 2 4 1 2 0 1 d 1}]

test ktc-range-a {kT/C of 1024 units of 3.6 fF at 300 K, both sides} -body {
    format %.4f [sar_model::ktc_mv $params A]
} -result {0.0474}

test comparator-ranges {the comparator noise is divided by C_s/C_T, more so in range B} -body {
    list [format %.4f [sar_model::comparator_mv $params A]] [format %.4f [sar_model::comparator_mv $params B]]
} -result {0.5543 0.7390}

test settling-known {ten time constants leave 512 LSB times e^-10} -body {
    format %.5f [sar_model::settling_mv $params A 15e-9]
} -result {0.05448}

test settling-early {a decision before the delay sees the whole step} -body {
    format %.1f [sar_model::settling_mv $params A 4e-9]
} -result {1200.0}

test reference-known {reference noise scaled by the sine's rms and C_T less parasitic over C_s} -body {
    format %.4f [sar_model::reference_mv $params A 1.0]
} -result {0.1414}

test budget-columns {slow_cold has its own column, typical takes fast_hot, range B 4/3} -body {
    list [sar_model::budget_mv slow_cold A tracking] [sar_model::budget_mv typical A tracking] \
        [format %.3f [sar_model::budget_mv fast_hot B comparator]]
} -result {0.5 0.25 0.800}

test quantisation-ranges {one LSB over the square root of 12 in each range} -body {
    list [format %.4f [sar_model::quantisation_mv A]] [format %.4f [sar_model::quantisation_mv B]]
} -result {0.6766 0.9021}

#-------------------------------------------------------------------------------
# Linearity
#-------------------------------------------------------------------------------

# eight hits a code, with one code given 12 and another 4
proc ramp_codes {{wide 300} {narrow 301}} {
    set codes {}
    for {set code 0} {$code < 1024} {incr code} {
        set count [expr {$code == $wide ? 12 : ($code == $narrow ? 4 : 8)}]
        lappend codes {*}[lrepeat $count $code]
    }
    return $codes
}

test linearity-known {a wide and a narrow code give DNL +0.5 and -0.5} -body {
    set result [sar_model::linearity [ramp_codes]]
    list [format %.3f [lindex [dict get $result dnl] 299]] [format %.3f [lindex [dict get $result dnl] 300]] \
        [format %.3f [dict get $result dnl_max]] [format %.3f [dict get $result inl_max]]
} -result {0.500 -0.500 0.500 0.500}

test linearity-order {the narrow code first gives the signs swapped} -body {
    set result [sar_model::linearity [ramp_codes 301 300]]
    list [format %.3f [lindex [dict get $result dnl] 299]] [format %.3f [lindex [dict get $result dnl] 300]]
} -result {-0.500 0.500}

test linearity-garbled {a code beyond 10 bits fails} -body {
    sar_model::linearity [concat [ramp_codes] 1024]
} -returnCodes error -match glob -result {*not a 10-bit code*}

test linearity-short {a ramp of one hit a code fails} -body {
    sar_model::linearity [lsort -integer [lrange [ramp_codes] 0 1023]]
} -returnCodes error -match glob -result {*too few*}

cleanupTests
