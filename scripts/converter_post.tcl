#!/usr/bin/env tclsh
#-------------------------------------------------------------------------------
# converter_post.tcl   codes and residues of the converter benches
#-------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

# top-plate difference of one DAC LSB, both arrays of 1025 units with an
# estimated 150 fF of comparator, switch and wire load on each top plate
set lsbStep [expr {2.0 * 1.2 / 1024 * 1025 * 3.6e-15 / (1025 * 3.6e-15 + 150e-15)}]

# The deck writes drdy, data9 .. data0, top_p and top_n, each as a time and
# value pair. Codes are read 20 ns after DRDY rises, and residues 25 ns after,
# late in the CLK-high phase that holds the final code on the DAC.
proc conversions {path} {
    global env
    set rows  [measure::read_table $path 26]
    set half  [expr {$env(SIGNOFF_VDD) / 2.0}]
    set codes [measure::strobe_codes $rows 0 1 {3 5 7 9 11 13 15 17 19 21} $half 20e-9]
    set result {}
    foreach edge [measure::rising_edges $rows 0 1 $half] code $codes {
        set residueTime [expr {$edge + 25e-9}]
        set residue [expr {[measure::value_at $rows 0 25 $residueTime] - [measure::value_at $rows 0 23 $residueTime]}]
        lappend result [list $code $residue $edge]
    }
    return $result
}

proc expect_count {bench records count} {
    if {[llength $records] != $count} {
        error "$bench: read [llength $records] conversions, expected $count"
    }
}

set bench [lindex $argv 0]
set records [conversions [file join $env(SIGNOFF_DIR) ${bench}_codes.txt]]

switch -- $bench {
    gain {
        # range A at +vd and -vd, then range B at the same inputs
        expect_count gain $records 4
        set values {}
        foreach record $records name {a_plus a_minus b_plus b_minus} {
            lassign $record code residue
            set value [measure::fractional_code $code $residue $lsbStep]
            lappend values $value
            puts [format "code_%s = %d" $name $code]
            puts [format "fraction_%s = %.4f" $name $value]
        }
        puts [format "ratio = %.6f" [measure::gain_ratio {*}$values]]
    }
    offset {
        # zero input in range A, then in range B
        expect_count offset $records 2
        foreach record $records name {a b} {
            lassign $record code residue
            puts [format "code_%s = %d" $name $code]
            puts [format "residue_%s_mv = %.4f" $name [expr {$residue * 1e3}]]
            puts [format "range_%s_lsb = %.4f" $name [measure::zero_offset $code [string toupper $name]]]
        }
    }
    wakeup {
        # conversions after PD falls at the release time given by the deck
        set release [lindex $argv 1]
        set codes {}
        set times {}
        foreach record $records {
            lappend codes [lindex $record 0]
            lappend times [lindex $record 2]
        }
        puts "codes: $codes"
        puts [format "first_code = %d" [lindex $codes 0]]
        puts [format "settled_code = %d" [lindex $codes end]]
        puts [format "valid_us = %.3f" [expr {[measure::settled_after $codes $times $release 1] * 1e6}]]
    }
    default {
        error "converter_post: unknown bench '$bench'"
    }
}
