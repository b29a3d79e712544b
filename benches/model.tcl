#!/usr/bin/env tclsh
#-------------------------------------------------------------------------------
# model.tcl   model SNDR near Nyquist in both ranges
#-------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts model_params.tcl]
source [file join $here .. scripts sar_model.tcl]

set dir    $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)

# 4096-sample coherent record, 1789 cycles (prime, 0.437 of the sample
# rate), at -0.5 dBFS
set samples   4096
set cycles    1789
set backoff   [expr {10 ** (-0.5 / 20.0)}]
set frequency [expr {double($cycles) / $samples}]
set seed      1

# VCMB and reference noise are not simulated: each is a parameter at its
# entry of the noise budget, 0.2 mV rms, the reference one drawn at every
# trial and the VCMB one at every sampling instant.
set noiseParameters {ref_noise_v 0.2e-3 vcmb_noise_v 0.2e-3}

#-------------------------------------------------------------------------------
# Block simulations
#-------------------------------------------------------------------------------

set params [dict merge [model_params::extract] $noiseParameters]
foreach name {c_unit_f top_par_f units_per_switch dac_delay_s dac_tau_s dac_settle_s
              cmp_sigma_v cmp_sigma_hand_v cmp_sigma_latch_v cmp_offset_sigma_v cmp_pair_sigma_v
              cmp_latch_n_gain cmp_latch_p_gain cmp_tint_s cap_sigma} {
    puts "$name = [dict get $params $name]"
}
puts "note: the comparator noise is an estimate from .noise on a copy with the latch cut"
puts "note: cmp_sigma_latch_v is the same estimate with the latch nmos kept as cascodes, printed beside it and not used"
puts "note: VCMB noise reaches both top plates alike and cancels in the model"

#-------------------------------------------------------------------------------
# Records
#-------------------------------------------------------------------------------
# Per range: the full model with DAC mismatch drawn at three times the unit
# sigma (a 3-sigma array) and every noise source, the same without noise, and
# without noise or mismatch, so that the mismatch and tracking terms can be
# told apart.

set image [sar_model::compile $dir]
set ronFile [file join $dir ron.txt]
sar_model::write_ron $ronFile [dict get $params ron_table]

set runs {}
foreach range {A B} {
    set amplitude [expr {[dict get $sar_model::full_scale $range] * $backoff}]
    set stimulus [list +mode=sine +vcm=0.8 +samples=$samples +cycles=$cycles \
        +amplitude=$amplitude +range=[expr {$range eq "A" ? 0 : 1}]]
    dict set runs full_$range     [concat [sar_model::plusargs $params $ronFile 3 1 1 $seed] $stimulus]
    dict set runs quiet_$range    [concat [sar_model::plusargs $params $ronFile 3 0 1 $seed] $stimulus]
    dict set runs matched_$range  [concat [sar_model::plusargs $params $ronFile 0 0 1 $seed] $stimulus]
}
# Static linearity: a ramp over range A, 8 LSB beyond each end and 8 hits a
# code, with the mismatch of the full record, no noise, and ideal sampling,
# since the ramp moves an LSB in 8 us
set rampSamples 8192
set span [expr {2.4 * (1.0 + 16.0 / 1024)}]
dict set runs ramp_A [concat [sar_model::plusargs $params $ronFile 3 0 0 $seed] \
    [list +mode=ramp +vcm=0.8 +samples=$rampSamples +span=$span +range=0]]

set records [sar_model::run_all $dir $image $runs]

#-------------------------------------------------------------------------------
# Figures
#-------------------------------------------------------------------------------
# Contributions are input-referred mV rms, each beside its budget entry. The
# mismatch term is the error power that mismatch adds to the noiseless
# record, the tracking term what a sine fit leaves of the sampled inputs.

foreach range {A B} {
    set lower [string tolower $range]
    set lsb [expr {2.0 * [dict get $sar_model::full_scale $range] / 1024.0 * 1e3}]
    set full    [dict get $records full_$range]
    set quiet   [dict get $records quiet_$range]
    set matched [dict get $records matched_$range]

    set contributions [dict create \
        quantisation [sar_model::quantisation_mv $range] \
        comparator   [sar_model::comparator_mv $params $range] \
        ktc          [sar_model::ktc_mv $params $range] \
        mismatch     [expr {[sar_model::added_rms [dict get $quiet codes] \
                                 [dict get $matched codes] $frequency] * $lsb}] \
        tracking     [expr {[sar_model::residue_rms [dict get $matched held] $frequency] * 1e3}] \
        settling     [sar_model::settling_mv $params $range 31.25e-9] \
        reference    [sar_model::reference_mv $params $range $backoff]]
    dict for {entry value} $contributions {
        puts [format "%s_%s_mv = %.4f" $entry $lower $value]
        puts [format "budget_%s_%s_mv = %.2f" $entry $lower [sar_model::budget_mv $corner $range $entry]]
    }
    puts [format "top_min_%s_v = %.4f" $lower [dict get $full top_min]]
    puts [format "sndr_matched_%s_db = %.2f" $lower [sar_model::sndr_db [dict get $matched codes] $frequency]]
    puts [format "sndr_%s_db = %.2f" $lower [sar_model::sndr_db [dict get $full codes] $frequency]]
}

set linearity [sar_model::linearity [dict get $records ramp_A codes]]
puts [format "dnl_max_a_lsb = %.3f" [dict get $linearity dnl_max]]
puts [format "inl_max_a_lsb = %.3f" [dict get $linearity inl_max]]
