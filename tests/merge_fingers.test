#-------------------------------------------------------------------------------
# merge_fingers.test   parallel fingers of an extracted cell
#-------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts merge_fingers.tcl]

set work [file join [file dirname $here] build tests merge_[pid]]
file mkdir $work

proc device_line {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return ""
}

proc parameter {line key} {
    regexp "\\m$key=(\\S+)" $line -> value
    return $value
}

#-------------------------------------------------------------------------------
# Numbers
#-------------------------------------------------------------------------------

test value-1 {scale suffixes} -body {
    list [merge::value 1.5u] [merge::value 0.228p] [merge::value 2meg] [merge::value 3] [merge::value 4e-7]
} -result {1.5e-6 2.28e-13 2000000.0 3.0 4e-7}

test value-2 {a word is no number} -body {
    merge::value 1.2um
} -returnCodes error -match glob -result {*no number*}

#-------------------------------------------------------------------------------
# Merging
#-------------------------------------------------------------------------------

set twoFingers {* cell, extracted by Magic
.subckt cell a b g vss
X0 a g b vss sg13_hv_nmos ad=1p pd=2u as=2p ps=3u w=1.2u l=0.45u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=4p pd=5u as=8p ps=7u w=1.2u l=0.45u pre_layout=0
Cw0 a b 1.5e-15
Cw1 g vss 2.5e-16
.ends cell}

test merge-1 {two fingers, either orientation, give one device with the areas of each net} -body {
    set line [device_line [merge::netlist $twoFingers] X0]
    list [lrange $line 0 5] [parameter $line w] [parameter $line ng] \
        [parameter $line ad] [parameter $line as] [parameter $line pd] [parameter $line ps] \
        [parameter $line l] [parameter $line pre_layout]
} -result {{X0 a g b vss sg13_hv_nmos} 2.4e-06 2 9e-12 6e-12 9e-06 8e-06 4.5e-07 0}

test merge-2 {the other finger first swaps drain and source areas} -body {
    set swapped [string map [list "X0 a g b" "X9 a g b"] $twoFingers]
    set lines [split $swapped \n]
    set swapped [join [list {*}[lrange $lines 0 1] [lindex $lines 3] [lindex $lines 2] {*}[lrange $lines 4 end]] \n]
    set line [device_line [merge::netlist $swapped] X1]
    list [lrange $line 0 3] [parameter $line ad] [parameter $line as] [parameter $line pd] [parameter $line ps]
} -result {{X1 b g a} 6e-12 9e-12 8e-06 9e-06}

test merge-3 {capacitors and the subcircuit lines pass unchanged} -body {
    set text [merge::netlist $twoFingers]
    list [regexp -all -line {^Cw} $text] [regexp -line {^Cw0 a b 1.5e-15$} $text] \
        [regexp -line {^\.subckt cell a b g vss$} $text] [regexp -line {^\.ends cell$} $text] \
        [regexp -all -line {^X} $text]
} -result {2 1 1 1 1}

test merge-4 {different gates, widths or bulks stay apart} -body {
    set text {.subckt cell a b g h vss vdd
X0 a g b vss sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=1.2u l=0.45u
X1 a h b vss sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=1.2u l=0.45u
X2 a g b vss sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=0.6u l=0.45u
X3 a g b vdd sg13_hv_pmos ad=1p pd=2u as=1p ps=2u w=1.2u l=0.4u
X4 a g b vss sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=1.2u l=0.45u
.ends cell}
    set merged [merge::netlist $text]
    list [regexp -all -line {^X} $merged] [parameter [device_line $merged X0] ng] \
        [parameter [device_line $merged X0] w] [parameter [device_line $merged X2] ng]
} -result {4 2 2.4e-06 1}

#-------------------------------------------------------------------------------
# Bad input
#-------------------------------------------------------------------------------

test bad-1 {a device without its width fails} -body {
    merge::netlist ".subckt c a g\nX0 a g a a sg13_hv_nmos ad=1p pd=2u as=1p ps=2u l=0.45u\n.ends c"
} -returnCodes error -match glob -result {*no w in*}

test bad-2 {a garbled parameter fails} -body {
    merge::netlist ".subckt c a g\nX0 a g a a sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=1.2u l=0.45u stray\n.ends c"
} -returnCodes error -match glob -result {*unreadable parameter*}

test bad-3 {a short device line fails} -body {
    merge::netlist ".subckt c a g\nX0 a g a\n.ends c"
} -returnCodes error -match glob -result {*short device line*}

test bad-4 {a device that already has fingers fails} -body {
    merge::netlist ".subckt c a g\nX0 a g a a sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=1.2u l=0.45u ng=2\n.ends c"
} -returnCodes error -match glob -result {*already has fingers*}

test bad-5 {a missing file fails} -body {
    merge::file [file join $work none.spice] [file join $work out.spice]
} -returnCodes error -match glob -result {*cannot read*}

test bad-6 {a file without a subcircuit fails} -body {
    set path [file join $work empty.spice]
    set handle [open $path w]
    puts $handle "* nothing here"
    close $handle
    merge::file $path [file join $work out.spice]
} -returnCodes error -match glob -result {*no subcircuit*}

test file-1 {a file is written with the merge noted after its title} -body {
    set path [file join $work cell.spice]
    set handle [open $path w]
    puts -nonewline $handle $twoFingers
    close $handle
    merge::file $path [file join $work merged.spice]
    set handle [open [file join $work merged.spice] r]
    set lines [split [read $handle] \n]
    close $handle
    lrange $lines 0 1
} -result {{* cell, extracted by Magic} {* parallel fingers merged by scripts/merge_fingers.tcl}}

file delete -force $work
cleanupTests
