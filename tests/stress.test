#-------------------------------------------------------------------------------
# stress.test   thin-oxide terminal voltages from a flattened netlist
#-------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts stress.tcl]
set cases [file join $here cases]
set netlist [stress::read_netlist [list [file join $cases stress_netlist.spice]]]
set devices [stress::devices $netlist]
set pairs [stress::pairs $devices]

# Log with every pair at a base value and chosen pairs set apart, each
# reached at a time of its own
proc pair_log {pairs base chosen} {
    set lines {}
    set index 0
    foreach pair $pairs {
        set value $base
        if {[dict exists $chosen $pair]} {
            set value [dict get $chosen $pair]
        }
        lappend lines [format "pair_%-14d =  %s at=  %.6e" $index $value [expr {($index + 1) * 1e-7}]]
        incr index
    }
    join $lines \n
}

#-------------------------------------------------------------------------------
# Flattening
#-------------------------------------------------------------------------------

test flatten-names {nested thin-oxide devices get ngspice names and nets} -body {
    join $devices \n
} -result {xtop.xi1.xn {xtop.mid x 0 0} inner
xtop.xi1.xp {xtop.mid x vdd vdd} inner
xtop.xi2.xn {y xtop.mid 0 0} inner
xtop.xi2.xp {y xtop.mid vdd vdd} inner
xcell.xn {q x 0 0} inner
xcell.xp {q x vdd vdd} inner}

test flatten-unknown {a subcircuit that no file defines fails} -body {
    stress::devices [stress::read_netlist [list [file join $cases stress_unknown.spice]]]
} -returnCodes error -match glob -result {*xmissing uses no_such_cell*}

test flatten-missing-file {a netlist file that cannot be read fails} -body {
    stress::read_netlist [list [file join $cases no_such_netlist.spice]]
} -returnCodes error -match glob -result {*cannot read*}

test flatten-empty {a netlist without thin-oxide devices fails} -body {
    stress::devices [dict create {} [dict create ports {} instances {}]]
} -returnCodes error -match glob -result {*no thin-oxide device*}

#-------------------------------------------------------------------------------
# Pairs and control lines
#-------------------------------------------------------------------------------

test pairs-distinct {shared pairs are listed once and same-net pairs not at all} -body {
    stress::pairs $devices
} -result {{0 q} {0 x} {0 xtop.mid} {0 y} {q vdd} {q x} {vdd x} {vdd xtop.mid} {vdd y} {x xtop.mid} {xtop.mid y}}

test pairs-labels {each terminal pair of a device is labelled} -body {
    stress::device_pairs {dn gn 0 0}
} -result {{dg dn gn} {ds 0 dn} {db 0 dn} {gs 0 gn} {gb 0 gn}}

test control-ground {ground is the number 0, other nets are vectors} -body {
    stress::control_lines {{0 q} {q x}} 3e-7
} -result {{let stress = abs(v(q))} {meas tran pair_0 max stress from=3e-7} {let stress = abs(v(q)-v(x))} {meas tran pair_1 max stress from=3e-7}}

test control-start {a start time that is not a number fails} -body {
    stress::control_lines {{0 q}} 0.3u
} -returnCodes error -match glob -result {*not a start time*}

test nets-saved {ground is not saved} -body {
    stress::nets {{0 q} {q x}}
} -result {q x}

#-------------------------------------------------------------------------------
# Thick-oxide measures by leaf block
#-------------------------------------------------------------------------------

proc hv_devices {} {
    set stress::models {sg13_hv_nmos sg13_hv_pmos}
    set devices [stress::devices [stress::read_netlist [list [file join $::cases stress_hv.spice]]]]
    set stress::models {sg13_lv_nmos sg13_lv_pmos}
    return $devices
}

test blocks-leaf {a shifter inside a driver counts as the shifter} -body {
    dict get [stress::block_pairs [hv_devices]] shifter
} -result {{0 a} {0 b} {0 c} {0 xdrv.mid} {a vddh} {a xdrv.mid} {b c} {b vddh} {c vddh} {vddh xdrv.mid}}

test blocks-own {the driver keeps only its own devices, bulk pairs included} -body {
    dict get [stress::block_pairs [hv_devices]] driver
} -result {{b vddh} {b xdrv.mid} {vddh xdrv.mid}}

test blocks-top {a device at the top level counts under top} -body {
    stress::block_pairs {{xn {d g 0 0} {}}}
} -result {top {{0 d} {0 g} {d g}}}

test max-tree {an odd list of terms makes a balanced tree} -body {
    stress::max_tree {a b c d e}
} -result {max(max(max(a, b), max(c, d)), e)}

test max-tree-empty {no terms fails} -body {
    stress::max_tree {}
} -returnCodes error -match glob -result {*no terms*}

test measure-lines {one measure a block, the largest of all and its excess over vddh} -body {
    stress::measure_lines {shifter {{0 a} {a vddh}} driver {{b vddh}}} 1e-9
} -result {{.meas tran shifter_stress_v max par('max(abs(v(a)), abs(v(a)-v(vddh)))') from=1e-9} {.meas tran driver_stress_v max par('abs(v(b)-v(vddh))') from=1e-9} {.meas tran hv_max_v param='max(shifter_stress_v, driver_stress_v)'} {.meas tran hv_over_vddh_v param='hv_max_v - vddh'}}

test measure-start {a start time that is not a number fails} -body {
    stress::measure_lines {driver {{b vddh}}} 1n
} -returnCodes error -match glob -result {*not a start time*}

test generator-file {the generator writes every block of a circuit and the figure} -body {
    set output [makeFile {} hv_measures.inc]
    exec [info nameofexecutable] [file join $here .. scripts gen_hv_stress.tcl] \
        [file join $cases stress_hv.spice] $output
    set handle [open $output r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    lmap line $lines {
        if {![string match .meas* $line]} continue
        lindex $line 2
    }
} -result {driver_stress_v shifter_stress_v hv_max_v hv_over_vddh_v}

#-------------------------------------------------------------------------------
# Device maxima
#-------------------------------------------------------------------------------

test maxima-gate-drain {the largest pair names its device and terminals} -body {
    lindex [stress::device_maxima $devices $pairs [pair_log $pairs 1.0 {{x xtop.mid} 1.9}]] 0
} -result {xtop.xi1.xn dg 1.9 1.000000e-06}

test maxima-order {a larger value elsewhere moves the worst device} -body {
    set log [pair_log $pairs 1.0 {{x xtop.mid} 1.7 {q vdd} 1.8}]
    lrange [stress::device_maxima $devices $pairs $log] 0 1
} -result {{xcell.xp ds 1.8 5.000000e-07} {xtop.xi1.xn dg 1.7 1.000000e-06}}

test maxima-count {devices above the limit are counted} -body {
    set log [pair_log $pairs 1.0 {{x xtop.mid} 1.7 {q vdd} 1.8}]
    stress::count_above [stress::device_maxima $devices $pairs $log] 1.6
} -result {3}

test maxima-missing {a pair that the run did not print fails} -body {
    set lines [lrange [split [pair_log $pairs 1.0 {}] \n] 0 end-1]
    stress::device_maxima $devices $pairs [join $lines \n]
} -returnCodes error -match glob -result {*no value for pair_10*}

test maxima-garbled {a value that is not a number fails} -body {
    stress::device_maxima $devices $pairs [pair_log $pairs 1.0 {{0 q} nan}]
} -returnCodes error -match glob -result {*no value for pair_0*}

test maxima-no-time {a value without its time fails} -body {
    set log [regsub -line {^(pair_3 .*) at=.*$} [pair_log $pairs 1.0 {}] {\1}]
    stress::device_maxima $devices $pairs $log
} -returnCodes error -match glob -result {*no value for pair_3*}

test matching-skip {devices outside the patterns are passed over} -body {
    stress::worst_matching {{xcore.xbbm_9.xnfp ds 1.78 2e-6} {xcore.xcomparator.xinn dg 1.5 1e-6}} {xcore.xcomparator.* xcore.xbuffer.*}
} -result {xcore.xcomparator.xinn dg 1.5 1e-6}

test matching-first {the first matching device is kept} -body {
    stress::worst_matching {{xcore.xbuffer.xloop.xout ds 1.3 1e-6} {xcore.xcomparator.xinn dg 1.2 2e-6}} {xcore.xcomparator.* xcore.xbuffer.*}
} -result {xcore.xbuffer.xloop.xout ds 1.3 1e-6}

test matching-none {nothing is returned when no device matches} -body {
    stress::worst_matching {{xcore.xbbm_9.xnfp ds 1.78 2e-6}} {xcore.xcomparator.*}
} -result {}

#-------------------------------------------------------------------------------
# Largest of a dict
#-------------------------------------------------------------------------------

test largest-first {the largest value wins when it comes first} -body {
    stress::largest {fast_hot 1.52 typical 1.47 slow_cold 1.39}
} -result {fast_hot}

test largest-last {the largest value wins when it comes last} -body {
    stress::largest {slow_cold 1.39 typical 1.47 fast_hot 1.52}
} -result {fast_hot}

test largest-empty {no values fails} -body {
    stress::largest {}
} -returnCodes error -match glob -result {*no values*}

test largest-garbled {a value that is not a number fails} -body {
    stress::largest {typical 1.47 fast_hot none}
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
