#-------------------------------------------------------------------------------
# sar_model.tcl   runs of the real-number model and their figures
#-------------------------------------------------------------------------------

namespace eval sar_model {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # full-scale differential peak of each range, V
    variable full_scale {A 1.2 B 1.6}

    # Architecture, section 5: noise budget referred to the input in range A,
    # mV rms, by corner column. Range B scales every entry by 4/3.
    variable budget {
        fast_hot  {quantisation 0.68 comparator 0.60 ktc 0.05 mismatch 0.45
                   tracking 0.25 settling 0.15 reference 0.20}
        slow_cold {quantisation 0.68 comparator 0.50 ktc 0.04 mismatch 0.45
                   tracking 0.50 settling 0.20 reference 0.20}
    }

    variable k_boltzmann 1.380649e-23
}

#-------------------------------------------------------------------------------
# Build and run
#-------------------------------------------------------------------------------

proc sar_model::compile {dir} {
    variable root
    set image [file join $dir model_tb.vvp]
    if {[catch {exec iverilog -g2012 -s model_tb -o $image \
            [file join $root model model_tb.sv] [file join $root model sar_analog.sv] \
            [file join $root logic sar_ctrl.sv] 2>@1} output]} {
        error "sar_model: iverilog failed: $output"
    }
    return $image
}

# Plusargs of the analog model from a parameter dict of model_params and the
# switches of one run: mismatch (scale of the unit sigma), noise (1 or 0) and
# track (1 for the sw_in and source model, 0 for ideal sampling). The
# comparator offset is drawn at one sigma whenever mismatch is drawn.
proc sar_model::plusargs {params ronFile mismatch noise track seed} {
    set args [list +vrefp=1.2 +vrefn=0 +vcm=0.8 +r_source=1000 +seed=$seed +ron_file=$ronFile \
        +c_unit=[dict get $params c_unit_f] \
        +cap_sigma=[dict get $params cap_sigma] \
        +mismatch_scale=$mismatch \
        +top_par=[dict get $params top_par_f] \
        +units_per_switch=[dict get $params units_per_switch] \
        +dac_delay=[dict get $params dac_delay_s] \
        +dac_tau=[dict get $params dac_tau_s] \
        +cmp_offset_sigma=[expr {$mismatch > 0 ? [dict get $params cmp_offset_sigma_v] : 0}] \
        +ideal_track=[expr {$track ? 0 : 1}]]
    if {$noise} {
        lappend args +cmp_sigma=[dict get $params cmp_sigma_v] +temp_k=[dict get $params temp_k] \
            +ref_noise=[dict get $params ref_noise_v] +vcmb_noise=[dict get $params vcmb_noise_v]
    } else {
        lappend args +cmp_sigma=0 +temp_k=0 +ref_noise=0 +vcmb_noise=0
    }
    foreach group {9 8 7 6 5 4 3 2 1 0 d} {
        lappend args +units_$group=[dict get $params units $group] \
            +bottom_par_$group=[dict get $params bottom_par_f $group]
    }
    return $args
}

proc sar_model::write_ron {path table} {
    if {[llength $table] < 2} {
        error "sar_model: the on-resistance table holds fewer than two points"
    }
    set handle [open $path w]
    foreach point $table {
        lassign $point volts ohms
        if {![string is double -strict $volts] || ![string is double -strict $ohms] || $ohms <= 0} {
            close $handle
            error "sar_model: on-resistance point '$point' is not a voltage and a resistance"
        }
        puts $handle "$volts $ohms"
    }
    close $handle
}

# Start every run at once, each a vvp of its own, and wait. runs is a dict of
# name to plusargs; each writes name.txt in dir. Returns the records.
proc sar_model::run_all {dir image runs} {
    set pipes {}
    foreach {name args} $runs {
        set out [file join $dir $name.txt]
        file delete $out
        lappend pipes $name [open [list | vvp -n $image {*}$args +out=$out 2>@1] r]
    }
    set failed {}
    foreach {name pipe} $pipes {
        set log [read $pipe]
        if {[catch {close $pipe}] || [regexp {FATAL|ERROR} $log]} {
            lappend failed "$name: [string trim $log]"
        }
    }
    if {[llength $failed]} {
        error "sar_model: model run failed\n[join $failed \n]"
    }
    set records {}
    foreach {name args} $runs {
        dict set records $name [read_record [file join $dir $name.txt]]
    }
    return $records
}

# A record: one "index code held residue step" line per conversion, then
# "top_min V". Returns a dict of codes, held, fractions (the code with its
# residue, as measure::fractional_code) and top_min.
proc sar_model::read_record {path} {
    if {![file exists $path]} {
        error "sar_model: no record $path"
    }
    set text [measure::read_text $path]
    set codes {}
    set held {}
    set fractions {}
    set topMin ""
    foreach line [split [string trim $text] \n] {
        if {[regexp {^top_min\s+(\S+)$} $line -> value] && [string is double -strict $value]} {
            set topMin $value
        } elseif {[regexp {^(\d+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> index code value residue step]
                  && [string is double -strict $value] && [string is double -strict $residue]
                  && [string is double -strict $step] && $index == [llength $codes]} {
            if {$code > 1023} {
                error "sar_model: code $code out of range in $path"
            }
            lappend codes $code
            lappend held $value
            lappend fractions [measure::fractional_code $code $residue $step]
        } else {
            error "sar_model: unreadable line '$line' in $path"
        }
    }
    if {$topMin eq "" || [llength $codes] == 0} {
        error "sar_model: $path is incomplete"
    }
    return [dict create codes $codes held $held fractions $fractions top_min $topMin]
}

#-------------------------------------------------------------------------------
# Figures
#-------------------------------------------------------------------------------

# SNDR of a coherent record from a sine fit at the known frequency: the fitted
# power over the power of everything else, harmonics and quantisation included.
proc sar_model::sndr_db {values cyclesPerSample} {
    set fit [measure::sine_fit $values $cyclesPerSample]
    set residue [dict get $fit residue]
    if {$residue <= 0} {
        error "sar_model: the record fits its sine exactly, no SNDR"
    }
    expr {20.0 * log10([dict get $fit amplitude] / sqrt(2.0) / $residue)}
}

# rms of what a sine fit leaves, in the unit of the values
proc sar_model::residue_rms {values cyclesPerSample} {
    dict get [measure::sine_fit $values $cyclesPerSample] residue
}

# rms of the error that one record adds to another of the same input, in
# LSB, from the powers that a sine fit leaves in each. Quantisation stays in
# both and drops out of the difference, which a direct comparison of codes
# would not do, since a threshold moved by a fraction of an LSB changes codes
# by a whole one.
proc sar_model::added_rms {with without cyclesPerSample} {
    if {[llength $with] != [llength $without]} {
        error "sar_model: records of [llength $with] and [llength $without] codes"
    }
    set power [expr {[residue_rms $with $cyclesPerSample] ** 2
                     - [residue_rms $without $cyclesPerSample] ** 2}]
    expr {$power > 0 ? sqrt($power) : 0.0}
}

# Sampled, total and top-plate parasitic capacitance of one side, F
proc sar_model::capacitances {params range} {
    set unit [dict get $params c_unit_f]
    set total 0
    dict for {group count} [dict get $params units] {
        incr total $count
    }
    set sampled [expr {$range eq "A" ? $total
                       : [dict get $params units 9] + [dict get $params units 8]}]
    dict create sampled [expr {$sampled * $unit}] \
        total [expr {$total * $unit + [dict get $params top_par_f]}]
}

# Input-referred contributions of the noise sources, mV rms, differential
proc sar_model::comparator_mv {params range} {
    set caps [capacitances $params $range]
    expr {[dict get $params cmp_sigma_v] * [dict get $caps total] / [dict get $caps sampled] * 1e3}
}

proc sar_model::ktc_mv {params range} {
    variable k_boltzmann
    set caps [capacitances $params $range]
    expr {sqrt(2.0 * $k_boltzmann * [dict get $params temp_k] / [dict get $caps sampled]) * 1e3}
}

# The reference noise reaches the comparator through the capacitance at VREFP
# on one side against the other, which at the last trial is the code's
# distance from mid-scale. Over a sine of peak a (fraction of full scale) its
# rms is a over the square root of 2, in range B on 3/4 of the units.
proc sar_model::reference_mv {params range amplitude} {
    set caps [capacitances $params $range]
    set total [dict get $caps total]
    expr {[dict get $params ref_noise_v] * $amplitude / sqrt(2.0)
          * ($total - [dict get $params top_par_f]) / [dict get $caps sampled] * 1e3}
}

# DAC residue of the MSB step at the comparator decision, half a clock after
# the DAC update, in mV at the input
proc sar_model::settling_mv {params range halfPeriod} {
    variable full_scale
    set lsb [expr {2.0 * [dict get $full_scale $range] / 1024.0}]
    set elapsed [expr {$halfPeriod - [dict get $params dac_delay_s]}]
    set fraction [expr {$elapsed <= 0 ? 1.0 : exp(-$elapsed / [dict get $params dac_tau_s])}]
    expr {512 * $lsb * $fraction * 1e3}
}

proc sar_model::quantisation_mv {range} {
    variable full_scale
    expr {2.0 * [dict get $full_scale $range] / 1024.0 / sqrt(12.0) * 1e3}
}

# Budget entry of the architecture for a corner and range, mV rms. Typical
# is held to the fast_hot column, the larger of the two on the comparator.
proc sar_model::budget_mv {corner range entry} {
    variable budget
    set column [expr {$corner eq "slow_cold" ? "slow_cold" : "fast_hot"}]
    set value [dict get $budget $column $entry]
    expr {$range eq "B" ? $value * 4.0 / 3.0 : $value}
}

# DNL and INL in LSB from the code histogram of a ramp that overdrives both
# ends. The end codes are left out, DNL(k) is the hits of code k over the
# mean of codes 1 to 1022, less one, and the INL is its running sum with the
# straight line through its ends taken away.
proc sar_model::linearity {codes} {
    set hits [lrepeat 1024 0]
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
            error "sar_model: '$code' is not a 10-bit code"
        }
        lset hits $code [expr {[lindex $hits $code] + 1}]
    }
    set inner [lrange $hits 1 1022]
    set mean [expr {double([tcl::mathop::+ {*}$inner]) / [llength $inner]}]
    if {$mean < 4} {
        error "sar_model: [format %.1f $mean] hits a code is too few for a histogram"
    }
    set dnl {}
    set running 0.0
    set sums {}
    foreach count $inner {
        set step [expr {$count / $mean - 1.0}]
        lappend dnl $step
        set running [expr {$running + $step}]
        lappend sums $running
    }
    set last [expr {[llength $sums] - 1}]
    set first [lindex $sums 0]
    set slope [expr {([lindex $sums end] - $first) / $last}]
    set inl {}
    set k 0
    foreach value $sums {
        lappend inl [expr {$value - $first - $slope * $k}]
        incr k
    }
    dict create dnl $dnl inl $inl \
        dnl_max [tcl::mathfunc::max {*}[lmap value $dnl {expr {abs($value)}}]] \
        inl_max [tcl::mathfunc::max {*}[lmap value $inl {expr {abs($value)}}]]
}
