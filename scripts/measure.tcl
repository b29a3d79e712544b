#-------------------------------------------------------------------------------
# measure.tcl   measurement procedures for the converter benches
#-------------------------------------------------------------------------------

namespace eval measure {
    variable ranges {A 2.4 B 3.2}
}

#-------------------------------------------------------------------------------
# Reading simulator output
#-------------------------------------------------------------------------------

# Whole text of a file that must be readable.
proc measure::read_text {path} {
    if {![file readable $path]} {
        error "measure: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Rows of numbers from an ngspice wrdata file. Every row must hold exactly
# columns numbers; a short, long or non-numeric row is an error, not a skip.
proc measure::read_table {path columns} {
    set text [read_text $path]

    set rows {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        if {[string trim $line] eq ""} continue
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $columns} {
            error "measure: $path line $lineNumber has [llength $row] columns, expected $columns"
        }
        foreach value $row {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "measure: $path line $lineNumber holds '$value', not a number"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "measure: $path holds no data"
    }
    return $rows
}

# Codes read at each rising crossing of the strobe column, delay seconds after
# the crossing. bitColumns lists the data columns MSB first.
proc measure::strobe_codes {rows timeColumn strobeColumn bitColumns threshold delay} {
    set codes {}
    set previous ""
    set pending ""
    foreach row $rows {
        set time   [lindex $row $timeColumn]
        set strobe [lindex $row $strobeColumn]
        if {$pending ne "" && $time >= $pending} {
            set code 0
            foreach column $bitColumns {
                set code [expr {2 * $code + ([lindex $row $column] > $threshold)}]
            }
            lappend codes $code
            set pending ""
        }
        if {$previous ne "" && $previous <= $threshold && $strobe > $threshold} {
            set pending [expr {$time + $delay}]
        }
        set previous $strobe
    }
    if {[llength $codes] == 0} {
        error "measure: the strobe never rose, so no code was read"
    }
    return $codes
}

# Value of a column at the first row at or after the given time.
proc measure::value_at {rows timeColumn column time} {
    foreach row $rows {
        if {[lindex $row $timeColumn] >= $time} {
            return [lindex $row $column]
        }
    }
    error "measure: time $time lies beyond the record"
}

#-------------------------------------------------------------------------------
# Sine fit and SNDR
#-------------------------------------------------------------------------------

# Least-squares fit of offset + a cos + b sin at a known frequency, given in
# cycles per sample. Returns a dict of amplitude, phase, offset and the rms of
# the residue.
proc measure::sine_fit {samples cyclesPerSample} {
    set count [llength $samples]
    if {$count < 4} {
        error "measure: a sine fit needs at least 4 samples, got $count"
    }
    set omega [expr {2.0 * acos(-1) * $cyclesPerSample}]

    # Normal equations
    set basis {}
    for {set n 0} {$n < $count} {incr n} {
        lappend basis [list [expr {cos($omega * $n)}] [expr {sin($omega * $n)}] 1.0]
    }
    set matrix {{0 0 0} {0 0 0} {0 0 0}}
    set vector {0 0 0}
    foreach row $basis value $samples {
        if {![string is double -strict $value]} {
            error "measure: sample '$value' is not a number"
        }
        for {set i 0} {$i < 3} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + [lindex $row $i] * $value}]
            for {set j 0} {$j < 3} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    lassign [solve3 $matrix $vector] cosine sine offset

    set sumSquares 0.0
    foreach row $basis value $samples {
        set fitted [expr {$cosine * [lindex $row 0] + $sine * [lindex $row 1] + $offset}]
        set sumSquares [expr {$sumSquares + ($value - $fitted) ** 2}]
    }
    return [dict create \
        amplitude [expr {hypot($cosine, $sine)}] \
        phase     [expr {atan2(-$sine, $cosine)}] \
        offset    $offset \
        residue   [expr {sqrt($sumSquares / $count)}]]
}

proc measure::solve3 {matrix vector} {
    lassign $matrix row0 row1 row2
    set determinant [determinant3 $row0 $row1 $row2]
    if {abs($determinant) < 1e-12} {
        error "measure: the fit is singular (frequency at 0 or Nyquist?)"
    }
    set result {}
    for {set column 0} {$column < 3} {incr column} {
        set swapped {}
        foreach row $matrix value $vector {
            lappend swapped [lreplace $row $column $column $value]
        }
        lappend result [expr {[determinant3 {*}$swapped] / $determinant}]
    }
    return $result
}

proc measure::determinant3 {a b c} {
    lassign $a a0 a1 a2
    lassign $b b0 b1 b2
    lassign $c c0 c1 c2
    expr {$a0 * ($b1 * $c2 - $b2 * $c1) - $a1 * ($b0 * $c2 - $b2 * $c0) + $a2 * ($b0 * $c1 - $b1 * $c0)}
}

# SNDR in dB of a short record of continuous codes against the converter's
# own input. inputs holds the pin input at each sampling instant and slopes
# its rate of change there over the angular frequency, both in codes. The
# codes are fitted as gain x input + quadrature x slope + offset, which for a
# sine is a gain and a phase, so a delay or a linear tracking loss costs
# nothing while whatever the fit leaves counts as noise and distortion. The
# signal power is that of the fitted part, and the noise is the
# quantisation power of one LSB plus the mean square of what is left.
# Returns a dict of sndr_db, gain, phase (rad) and error_rms (LSB).
proc measure::input_fit_sndr {fractions inputs slopes} {
    set count [llength $fractions]
    if {$count != [llength $inputs] || $count != [llength $slopes]} {
        error "measure: [llength $fractions] codes against [llength $inputs] inputs and [llength $slopes] slopes"
    }
    if {$count < 4} {
        error "measure: an input fit needs at least 4 samples, got $count"
    }

    # Normal equations
    set matrix {{0 0 0} {0 0 0} {0 0 0}}
    set vector {0 0 0}
    foreach value $fractions input $inputs slope $slopes {
        foreach number [list $value $input $slope] {
            if {![string is double -strict $number] || [regexp -nocase {nan|inf} $number]} {
                error "measure: '$number' is not a number"
            }
        }
        set row [list $input $slope 1.0]
        for {set i 0} {$i < 3} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + [lindex $row $i] * $value}]
            for {set j 0} {$j < 3} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    lassign [solve3 $matrix $vector] gain quadrature offset

    # Signal and what the fit leaves
    set signal {}
    set sumSquares 0.0
    foreach value $fractions input $inputs slope $slopes {
        set part [expr {$gain * $input + $quadrature * $slope}]
        lappend signal $part
        set sumSquares [expr {$sumSquares + ($value - $part - $offset) ** 2}]
    }
    set mean [expr {[tcl::mathop::+ {*}$signal] / double($count)}]
    set power 0.0
    foreach part $signal {
        set power [expr {$power + ($part - $mean) ** 2 / $count}]
    }
    set noise [expr {1.0 / 12.0 + $sumSquares / $count}]
    return [dict create \
        sndr_db   [expr {10.0 * log10($power / $noise)}] \
        gain      [expr {hypot($gain, $quadrature)}] \
        phase     [expr {atan2($quadrature, $gain)}] \
        error_rms [expr {sqrt($sumSquares / $count)}]]
}

#-------------------------------------------------------------------------------
# DC figures
#-------------------------------------------------------------------------------

proc measure::lsb {range} {
    variable ranges
    if {![dict exists $ranges $range]} {
        error "measure: unknown range '$range'"
    }
    expr {[dict get $ranges $range] / 1024.0}
}

# Ideal continuous code of a differential input: input above the range bottom
# over one LSB, less a half, so that the centre of code k reads exactly k.
proc measure::ideal_code {input range} {
    variable ranges
    set lsb [lsb $range]
    expr {($input + [dict get $ranges $range] / 2.0) / $lsb - 0.5}
}

proc measure::code_error {code input range} {
    expr {$code - [ideal_code $input $range]}
}

# Code of an ideal quantiser, clipped at both ends of the range.
proc measure::ideal_quantiser {input range} {
    set code [expr {round([ideal_code $input $range])}]
    expr {min(1023, max(0, $code))}
}

# Differential input at the centre of a code.
proc measure::code_centre {code range} {
    variable ranges
    set lsb [lsb $range]
    expr {($code + 0.5) * $lsb - [dict get $ranges $range] / 2.0}
}

# The signed value of largest magnitude.
proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "measure: no values to pick the worst of"
    }
    set chosen [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($chosen)} {
            set chosen $value
        }
    }
    return $chosen
}

# Continuous code from the final code and its residue, on the scale of
# ideal_code. residue is top_n - top_p with the final code on the DAC, which
# is positive when the input lies above the DAC, and step is the top-plate
# difference that one LSB of DAC makes. The DAC of code k sits on the
# threshold below k, half an LSB under the code's centre.
proc measure::fractional_code {code residue step} {
    if {$step <= 0} {
        error "measure: the LSB step must be positive, got $step"
    }
    expr {$code - 0.5 + $residue / $step}
}

# Continuous codes of a record whose conversions share one comparator. A
# correct search ends with each residue inside the same one-LSB window, set
# by the comparator's offset. Code plus residue rebuilds the input whatever
# the search decided, so a wrong decision would vanish from it: each
# fraction is held to the window around the record's median, and a code
# that a wrong decision moved keeps that error. fractions are the residues
# over the LSB step.
proc measure::window_codes {codes fractions} {
    if {[llength $codes] != [llength $fractions] || [llength $codes] == 0} {
        error "measure: [llength $codes] codes against [llength $fractions] residues"
    }
    foreach value [concat $codes $fractions] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "measure: '$value' is not a number"
        }
    }
    set sorted [lsort -real $fractions]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        set median [lindex $sorted $middle]
    } else {
        set median [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
    }
    set low [expr {$median - 0.5}]
    set result {}
    foreach code $codes fraction $fractions {
        set held [expr {min($low + 1.0, max($low, $fraction))}]
        lappend result [expr {$code - 0.5 + $held - $low}]
    }
    return $result
}

# Top-plate difference of one DAC LSB from the change at a trial edge. The
# edge that sets bit k also settles bit k + 1, so the change is 2^k steps
# whichever way bit k + 1 was decided.
proc measure::lsb_step {before after weight} {
    if {$weight <= 0} {
        error "measure: the bit weight must be positive, got $weight"
    }
    set step [expr {abs($after - $before) / double($weight)}]
    if {$step == 0} {
        error "measure: the top plates did not move at the trial edge"
    }
    return $step
}

# Units of each bottom-plate group in a DAC netlist, as a dict of net name
# to count. Every cap_cmim instance is one unit.
proc measure::dac_units {path} {
    set text [read_text $path]
    set units {}
    foreach line [split $text \n] {
        if {[regexp {^x\S+\s+(\S+)\s+(\S+)\s+cap_cmim\s} $line -> top bottom]} {
            dict incr units $bottom
        }
    }
    if {[dict size $units] == 0} {
        error "measure: $path holds no cap_cmim unit"
    }
    return $units
}

# Range B to range A gain that the charge balance of a DAC netlist gives:
# range A samples on every unit and range B on groups 9 and 8.
proc measure::netlist_gain_ratio {path} {
    set units [dac_units $path]
    set all [tcl::mathop::+ {*}[dict values $units]]
    foreach group {b9 b8} {
        if {![dict exists $units $group]} {
            error "measure: $path has no group $group"
        }
    }
    expr {double([dict get $units b9] + [dict get $units b8]) / $all}
}

# Range B to range A gain from the same pair of inputs converted in both ranges.
proc measure::gain_ratio {rangeAPlus rangeAMinus rangeBPlus rangeBMinus} {
    set spanA [expr {$rangeAPlus - $rangeAMinus}]
    if {$spanA == 0} {
        error "measure: range A read the same at both inputs"
    }
    expr {($rangeBPlus - $rangeBMinus) / $spanA}
}

#-------------------------------------------------------------------------------
# Conversion records
#-------------------------------------------------------------------------------

# Times of the rising crossings of a column.
proc measure::rising_edges {rows timeColumn column threshold} {
    set edges {}
    set previous ""
    foreach row $rows {
        set value [lindex $row $column]
        if {$previous ne "" && $previous <= $threshold && $value > $threshold} {
            lappend edges [lindex $row $timeColumn]
        }
        set previous $value
    }
    return $edges
}

# Times of the falling crossings of a column, interpolated between rows.
proc measure::falling_edges {rows timeColumn column threshold} {
    set edges {}
    set previous ""
    foreach row $rows {
        set time  [lindex $row $timeColumn]
        set value [lindex $row $column]
        if {$previous ne "" && [lindex $previous 1] > $threshold && $value <= $threshold} {
            lassign $previous lastTime lastValue
            lappend edges [expr {$lastTime + ($time - $lastTime) * ($lastValue - $threshold) / ($lastValue - $value)}]
        }
        set previous [list $time $value]
    }
    return $edges
}

# Value of a column at a time, interpolated between the rows around it.
proc measure::interpolate {rows timeColumn column time} {
    set previous ""
    foreach row $rows {
        set rowTime [lindex $row $timeColumn]
        if {$rowTime >= $time} {
            if {$previous eq "" || $rowTime == $time} {
                return [lindex $row $column]
            }
            set lastTime [lindex $previous $timeColumn]
            set lastValue [lindex $previous $column]
            return [expr {$lastValue + ([lindex $row $column] - $lastValue) * ($time - $lastTime) / ($rowTime - $lastTime)}]
        }
        set previous $row
    }
    error "measure: time $time lies beyond the record"
}

# Offset in LSB of the code, or the continuous code, of a zero input: its
# distance from the ideal continuous code of zero.
proc measure::zero_offset {code range} {
    code_error $code 0.0 $range
}

# Time from release to the end of the first conversion that is within
# tolerance codes of the last one. times are the DRDY edges of the codes.
proc measure::settled_after {codes times release tolerance} {
    if {[llength $codes] < 2 || [llength $codes] != [llength $times]} {
        error "measure: need at least two codes, each with its time"
    }
    set final [lindex $codes end]
    foreach code $codes time $times {
        if {$time < $release} {
            error "measure: a conversion ended before the release at $release"
        }
        if {abs($code - $final) <= $tolerance} {
            return [expr {$time - $release}]
        }
    }
}
