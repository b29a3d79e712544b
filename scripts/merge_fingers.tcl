#!/usr/bin/env tclsh
#-------------------------------------------------------------------------------
# merge_fingers.tcl   parallel fingers of an extracted cell as one device
#-------------------------------------------------------------------------------
# Magic extracts every gate finger as a transistor of its own, so sw_in_16
# comes out as 16 devices where the schematic has two. Fingers with the same
# model, gate, bulk, channel size and pair of diffusion nets are written as
# one device of the summed width with ng fingers, and each diffusion net gets
# the areas and perimeters of every finger that touches it. Capacitors and
# every other line pass unchanged.
#
#   tclsh scripts/merge_fingers.tcl IN.spice OUT.spice

namespace eval merge {}

# SPICE number with an optional scale suffix
proc merge::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower $text]
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$} $text -> number suffix]} {
        error "merge: '$text' is no number"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales $suffix]}]
}

# One transistor line: name, d g s b, model and its parameters, or an error
proc merge::device {line} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 6} {
        error "merge: short device line '$line'"
    }
    lassign $fields name drain gate source bulk model
    set parameters {}
    foreach field [lrange $fields 6 end] {
        if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $field -> key text]} {
            error "merge: unreadable parameter '$field' in '$line'"
        }
        dict set parameters [string tolower $key] $text
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $parameters $key]} {
            error "merge: no $key in '$line'"
        }
        dict set parameters $key [value [dict get $parameters $key]]
    }
    if {[dict exists $parameters ng] && [value [dict get $parameters ng]] != 1} {
        error "merge: '$line' already has fingers"
    }
    return [list $name $drain $gate $source $bulk $model $parameters]
}

proc merge::netlist {text} {
    set groups {}
    set order {}
    set lines {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^x} $line]} {
            lappend lines [list text $line]
            continue
        }
        lassign [device $line] name drain gate source bulk model parameters
        set others [dict remove $parameters w l ad as pd ps]
        set key [list $model $gate $bulk [lsort [list $drain $source]] \
                     [dict get $parameters w] [dict get $parameters l] [lsort -stride 2 $others]]
        if {![dict exists $groups $key]} {
            lappend order $key
            lappend lines [list device $key]
            dict set groups $key [list $name $drain $source $others {}]
        }
        set group [dict get $groups $key]
        set fingers [lindex $group 4]
        lappend fingers [list $drain [dict get $parameters ad] [dict get $parameters pd] \
                             $source [dict get $parameters as] [dict get $parameters ps]]
        dict set groups $key [lreplace $group 4 4 $fingers]
    }

    set out {}
    foreach entry $lines {
        lassign $entry kind content
        if {$kind eq "text"} {
            lappend out $content
            continue
        }
        lassign $content model gate bulk pair width length
        lassign [dict get $groups $content] name drain source others fingers
        set area  [dict create $drain 0.0 $source 0.0]
        set perim [dict create $drain 0.0 $source 0.0]
        foreach finger $fingers {
            foreach {net a p} $finger {
                dict set area  $net [expr {[dict get $area $net] + $a}]
                dict set perim $net [expr {[dict get $perim $net] + $p}]
            }
        }
        set count [llength $fingers]
        set line [format "%s %s %s %s %s %s w=%.6g l=%.6g ng=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
            $name $drain $gate $source $bulk $model [expr {$count * $width}] $length $count \
            [dict get $area $drain] [dict get $area $source] \
            [dict get $perim $drain] [dict get $perim $source]]
        dict for {key text} $others {
            append line " $key=$text"
        }
        lappend out $line
    }
    return [join $out \n]
}

proc merge::file {input output} {
    if {![::file readable $input]} {
        error "merge: cannot read $input"
    }
    set handle [open $input r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.subckt\s} $text] || ![regexp -line {^\.ends} $text]} {
        error "merge: $input holds no subcircuit"
    }
    set merged [netlist $text]
    set merged [regsub {^(\*[^\n]*\n)} $merged "\\1* parallel fingers merged by scripts/merge_fingers.tcl\n"]
    ::file mkdir [::file dirname $output]
    set handle [open $output w]
    puts -nonewline $handle $merged
    close $handle
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh merge_fingers.tcl IN.spice OUT.spice"
        exit 2
    }
    merge::file {*}$argv
}
