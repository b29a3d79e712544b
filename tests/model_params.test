#-------------------------------------------------------------------------------
# model_params.test   netlist readers and arithmetic of the model parameters
#-------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model_params.tcl]
set cases [file join $here cases]
set netlist [measure::read_text [file join $cases model_params_netlist.spice]]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

#-------------------------------------------------------------------------------
# Numbers
#-------------------------------------------------------------------------------

test number-suffixes {scale suffixes and unit letters} -body {
    lmap text {1.5u 3.6e-15 2meg 25fF 0.12p 4.5E-7 10k} {format %.4g [model_params::number $text]}
} -result {1.5e-06 3.6e-15 2e+06 2.5e-14 1.2e-13 4.5e-07 1e+04}

test number-garbled {a value that is no number fails} -body {
    model_params::number 1.5.2u
} -returnCodes error -match glob -result {*not a number*}

#-------------------------------------------------------------------------------
# DAC, core and comparator readers
#-------------------------------------------------------------------------------

test cdac-units {unit count of every group, continuation and spaced lines included} -body {
    dict get [model_params::read_cdac $netlist] units
} -result {9 4 8 2 0 1 d 1}

test cdac-size {unit size} -body {
    set cdac [model_params::read_cdac $netlist]
    format {%.3g %.3g} [dict get $cdac unit_w] [dict get $cdac unit_l]
} -result {1.5e-06 1.5e-06}

test cdac-bottom {bottom-plate wire of every group, C elements added in} -body {
    dict map {group farad} [dict get [model_params::read_cdac $netlist] bottom_par] {format %.3g $farad}
} -result {9 4e-14 8 2.5e-14 0 1e-15 d 0}

test cdac-top {top-plate wire} -body {
    format %.3g [dict get [model_params::read_cdac $netlist] top_wire]
} -result {1.2e-13}

test cdac-missing {a netlist without cdac fails} -body {
    model_params::read_cdac [measure::read_text [file join $cases model_params_no_cdac.spice]]
} -returnCodes error -match glob -result {*no subcircuit cdac*}

test cdac-size-mixed {a unit of another size fails} -body {
    model_params::read_cdac [measure::read_text [file join $cases model_params_bad_unit.spice]]
} -returnCodes error -match glob -result {*not the size of the others*}

test cdac-no-ends {a cdac without .ends fails} -body {
    model_params::read_cdac ".subckt cdac top b9 vss\nxc9_0 top b9 cap_cmim w=1.5u l=1.5u\n"
} -returnCodes error -match glob -result {*has no .ends*}

test core-switches {input and reference switches on the P group 9 plate} -body {
    model_params::read_core $netlist
} -result {plate bp9 sw_in_16 2 sw_ref_16 2}

test core-units-per-switch {units driven by one sw_in_16} -body {
    expr {[dict get [model_params::read_cdac $netlist] units 9] / [dict get [model_params::read_core $netlist] sw_in_16]}
} -result 2

test core-missing {a netlist without sar_core fails} -body {
    model_params::read_core [measure::read_text [file join $cases model_params_no_cdac.spice]]
} -returnCodes error -match glob -result {*no subcircuit sar_core*}

test pair-size {input pair width and length} -body {
    set pair [model_params::read_pair $netlist]
    format {%.3g %.3g %s} [dict get $pair w] [dict get $pair l] [dict get $pair model]
} -result {4e-06 1e-06 sg13_lv_nmos}

test pair-nodes {pair drains and latch nodes} -body {
    set pair [model_params::read_pair $netlist]
    list [dict get $pair drain_p] [dict get $pair drain_n] [dict get $pair latch_p] [dict get $pair latch_n]
} -result {xp xn lp ln}

test pair-cut {the cut copy holds the pair and the tail, and no latch} -body {
    lassign [model_params::cut_subckt [model_params::read_pair $netlist]] ports text
    list $ports [regexp -all -line {^x} $text] [string match *xlat* $text]
} -result {{inp inn clk vss xp xn} 3 0}

test pair-latch {cross-coupled nmos and pmos of the latch} -body {
    set pair [model_params::read_pair $netlist]
    lmap kind {latch_nmos latch_pmos} {
        set device [dict get $pair $kind]
        format {%s %s %.3g %.3g %s} [dict get $device name] [dict get $device gate] \
            [dict get $device w] [dict get $device l] [dict get $device model]
    }
} -result {{xlatnp ln 2e-06 1.3e-07 sg13_lv_nmos} {xlatpp ln 3e-06 1.3e-07 sg13_lv_pmos}}

# a comparator whose drains reset through nmos followers from vdda
set followers [string map {
    "xprexp xp clk vdda vdda sg13_lv_pmos" "xprexp vdda clkb xp vss sg13_lv_nmos"
    "xprexn xn clk vdda vdda sg13_lv_pmos" "xprexn xn clkb vdda vss sg13_lv_nmos"} $netlist]

test pair-followers {reset nmos on the pair drains, either way round, are not the latch} -body {
    set pair [model_params::read_pair $followers]
    list [string match "*xprexn xn clkb vdda vss sg13_lv_nmos*" $followers] [dict get $pair latch_p] [dict get $pair latch_n] \
        [dict get $pair latch_nmos name]
} -result {1 lp ln xlatnp}

test pair-no-latch {a comparator without a cross-coupled nmos pair fails} -body {
    model_params::read_pair [string map {"xlatnn ln lp xn" "xlatnn ln clk xn"} $netlist]
} -returnCodes error -match glob -result {*0 cross-coupled nmos pairs*}

test pair-latch-mixed {latch pmos of unequal size fail} -body {
    model_params::read_pair [string map {"xlatpn ln lp vdda vdda sg13_lv_pmos w=3u" "xlatpn ln lp vdda vdda sg13_lv_pmos w=2u"} $netlist]
} -returnCodes error -match glob -result {*latch pmos differ in size*}

test shifted-copy {one latch gate moved behind a source, the rest unchanged} -body {
    set text [model_params::shifted_subckt $netlist xlatnp 0.01 comparator_nmos]
    list [lindex [split $text \n] 0] [regexp -line -inline {^xlatnp.*$} $text] \
        [regexp -line -inline {^vshift.*$} $text] [regexp -all -line {^x} $text] [lindex [split $text \n] end]
} -result {{.subckt comparator_nmos inp inn clk outp outn vdda vss} {{xlatnp lp ln_shift xp vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.68p as=0.68p pd=2.68u ps=2.68u}} {{vshift ln_shift ln dc 0.01}} 9 {.ends comparator_nmos}}

test shifted-missing {a device that is not in the comparator fails} -body {
    model_params::shifted_subckt $netlist xnone 0.01 comparator_nmos
} -returnCodes error -match glob -result {*no device xnone*}

test pair-missing {a comparator without its input pair fails} -body {
    model_params::read_pair [measure::read_text [file join $cases model_params_no_cdac.spice]]
} -returnCodes error -match glob -result {*0 devices on comparator input inp*}

#-------------------------------------------------------------------------------
# Noise and mismatch arithmetic
#-------------------------------------------------------------------------------

test noise-known {sigma of S_id 1e-22 A2/Hz, gm 1 mS, 1 ns} -body {
    near [model_params::noise_sigma 1e-22 1e-3 1e-9] 2.2360680e-4 1e-6
} -result 1

test noise-hand {hand value at 300 K, gamma 2/3, gm 1 mS, 1 ns} -body {
    near [model_params::hand_sigma 1e-3 1e-9 300.0 [expr {2.0 / 3.0}]] 1.0509612e-4 1e-6
} -result 1

test noise-negative {a negative density fails} -body {
    model_params::noise_sigma -1e-22 1e-3 1e-9
} -returnCodes error -match glob -result {*must be positive*}

test pelgrom-known {two 16 x 0.5 um devices at 3.9 mV um} -body {
    near [model_params::pelgrom 0.0039 16e-6 0.5e-6] 1.95e-3 1e-6
} -result 1

test latch-gain-known {threshold moved by -2 mV for 10 mV, plates at 0.96} -body {
    near [model_params::referred_gain 0.1e-3 -1.9e-3 10e-3 0.96] -0.192 1e-9
} -result 1

test latch-gain-no-shift {a zero gate shift fails} -body {
    model_params::referred_gain 0.1e-3 -1.9e-3 0 0.96
} -returnCodes error -match glob -result {*nonzero shift*}

test offset-known {input pair and two latch pairs in quadrature} -body {
    near [model_params::offset_sigma 1.95e-3 {{10.8e-3 0.1} {6.1e-3 -0.05}}] 2.2498722e-3 1e-6
} -result 1

test offset-pair-only {no latch term leaves the pair sigma} -body {
    near [model_params::offset_sigma 1.95e-3 {}] 1.95e-3 1e-12
} -result 1

test offset-garbled {a latch term without its gain fails} -body {
    model_params::offset_sigma 1.95e-3 {{10.8e-3}}
} -returnCodes error -match glob -result {*not a sigma and a gain*}

test offset-negative {a negative latch sigma fails} -body {
    model_params::offset_sigma 1.95e-3 {{-10.8e-3 0.1}}
} -returnCodes error -match glob -result {*positive sigma*}

test cap-sigma-known {1.5 x 1.5 um unit at 1 % um} -body {
    near [model_params::cap_sigma 0.01 1.5e-6 1.5e-6] 6.6666667e-3 1e-6
} -result 1

test kit-delvto {delvto of the pair's model from the mismatch library} -body {
    model_params::kit_delvto [file join $cases model_params_mismatch.lib] sg13_lv_nmos
} -result 0.0039

test kit-carea {cap_carea_mm spread from the mismatch library} -body {
    model_params::kit_carea [file join $cases model_params_mismatch.lib]
} -result 0.01

test kit-missing {a library without the model's parameter fails} -body {
    model_params::kit_delvto [file join $cases model_params_mismatch.lib] sg13_hv_nmos
} -returnCodes error -match glob -result {*no sg13g2_hv_nmos_delvto_mm*}

#-------------------------------------------------------------------------------
# Simulator output
#-------------------------------------------------------------------------------

set log [measure::read_text [file join $cases model_params_log.txt]]

test figure-found {a printed measure} -body {
    model_params::figure $log t_int
} -result 3.62293E-10

test figure-missing {a log without the measure fails} -body {
    model_params::figure $log sid
} -returnCodes error -match glob -result {*printed no value for sid*}

test figure-empty {a measure printed without a value fails} -body {
    model_params::figure $log v_mid
} -returnCodes error -match glob -result {*printed no value for v_mid*}

test figure-nan {a measure printed as nan fails} -body {
    model_params::figure $log gm
} -returnCodes error -match glob -result {*printed no value for gm*}

test tail-known {time constant and settling of a known exponential step} -body {
    set rows {}
    for {set k 0} {$k <= 2000} {incr k} {
        set time [expr {$k * 10e-12}]
        lappend rows [list $time [expr {1.2 * (1.0 - exp(-$time / 0.5e-9))}]]
    }
    lassign [model_params::tail_fit $rows 1.2 0.0 2.3e-3 2.3e-5 1.2e-4] tau settle
    list [near $tau 0.5e-9 1e-3] [near $settle [expr {0.5e-9 * log(1.2 / 1.2e-4)}] 1e-3]
} -result {1 1}

test tail-flat {a tail with too few points fails} -body {
    model_params::tail_fit {{0 1.2} {1e-9 1.2}} 1.2 0.0 2.3e-3 2.3e-5 1.2e-4
} -returnCodes error -match glob -result {*points in the fitted tail*}

#-------------------------------------------------------------------------------
# Runs
#-------------------------------------------------------------------------------

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]
set runs [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_params_runs_[pid]]

proc small_deck {name body} {
    model_params::write_file [file join $model_params::dir $name.sp] \
        "* $name\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n$body\n.endc\n.end\n"
}

test run-follow-up {a follow-up deck runs after the one it waits for} -constraints ngspice -setup {
    file mkdir $runs
    set model_params::dir $runs
    small_deck first {echo "current = $&i(v1)"}
    proc second_deck {} {
        small_deck second {echo "voltage = $&v(a)"}
        return second
    }
} -body {
    set logs [model_params::run first [dict create first second_deck]]
    list [lsort [dict keys $logs]] [model_params::figure [dict get $logs second] voltage]
} -cleanup {
    file delete -force $runs
} -result {{first second} 1}

test run-error {a run whose log reports an error fails} -constraints ngspice -setup {
    file mkdir $runs
    set model_params::dir $runs
    small_deck broken {echo "current = $&no_such_vector"}
} -body {
    model_params::run broken
} -cleanup {
    file delete -force $runs
} -returnCodes error -match glob -result {*ngspice run broken failed*}

cleanupTests
