#-------------------------------------------------------------------------------
# stress.tcl   terminal voltages of thin-oxide devices in a flattened netlist
#-------------------------------------------------------------------------------

namespace eval stress {
    variable models    {sg13_lv_nmos sg13_lv_pmos}
    variable leaves    {cap_cmim cparasitic rppd rhigh rsil}
    variable terminals {d g s b}
}

#-------------------------------------------------------------------------------
# Netlist reading
#-------------------------------------------------------------------------------

# Logical lines of SPICE files in lower case, continuations joined and
# comments dropped
proc stress::spice_lines {paths} {
    set lines {}
    foreach path $paths {
        if {![file readable $path]} {
            error "stress: cannot read $path"
        }
        set handle [open $path r]
        set text [string tolower [read $handle]]
        close $handle
        foreach raw [split $text \n] {
            set line [string trim [lindex [split $raw ";"] 0]]
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            if {[string index $line 0] eq "+"} {
                if {[llength $lines] == 0} {
                    error "stress: $path begins with a continuation line"
                }
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }
    }
    return $lines
}

# Name, nodes and subcircuit of an x line, or nothing for any other line
proc stress::instance {line} {
    set tokens [regexp -all -inline {\S+} $line]
    if {[string index [lindex $tokens 0] 0] ne "x"} {
        return {}
    }
    set positional {}
    foreach token [lrange $tokens 1 end] {
        if {[string first = $token] >= 0} {
            break
        }
        lappend positional $token
    }
    if {[llength $positional] < 2} {
        error "stress: instance line '$line' names no nodes"
    }
    list [lindex $tokens 0] [lrange $positional 0 end-1] [lindex $positional end]
}

# Subcircuits as a dict of name to ports and instances, and the instances
# outside any subcircuit under the key {}
proc stress::read_netlist {paths} {
    set netlist [dict create {} [dict create ports {} instances {}]]
    set current {}
    foreach line [spice_lines $paths] {
        set tokens [regexp -all -inline {\S+} $line]
        switch -- [lindex $tokens 0] {
            .subckt {
                set current [lindex $tokens 1]
                set ports {}
                foreach token [lrange $tokens 2 end] {
                    if {[string first = $token] >= 0 || $token eq "params:"} {
                        break
                    }
                    lappend ports $token
                }
                dict set netlist $current [dict create ports $ports instances {}]
            }
            .ends {
                set current {}
            }
            default {
                set instance [instance $line]
                if {[llength $instance]} {
                    set instances [dict get $netlist $current instances]
                    lappend instances $instance
                    dict set netlist $current instances $instances
                }
            }
        }
    }
    return $netlist
}

#-------------------------------------------------------------------------------
# Flattening
#-------------------------------------------------------------------------------

# Thin-oxide devices under the top level, each as its hierarchical name, its
# drain, gate, source and bulk nets named as ngspice names them, and the
# subcircuit that holds it ({} at the top level). A subcircuit that is neither
# defined nor a kit device is an error, so that a missing file cannot hide
# devices.
proc stress::devices {netlist} {
    set found {}
    walk $netlist {} {} {} found
    if {[llength $found] == 0} {
        error "stress: the netlist holds no thin-oxide device"
    }
    return $found
}

proc stress::walk {netlist cell prefix portMap foundName} {
    variable models
    variable leaves
    upvar 1 $foundName found
    foreach instance [dict get $netlist $cell instances] {
        lassign $instance name nodes model
        set nets {}
        foreach node $nodes {
            lappend nets [net_name $node $prefix $portMap]
        }
        if {$model in $models} {
            if {[llength $nets] != 4} {
                error "stress: $prefix$name has [llength $nets] terminals, expected 4"
            }
            lappend found [list $prefix$name $nets $cell]
        } elseif {[dict exists $netlist $model]} {
            set ports [dict get $netlist $model ports]
            if {[llength $ports] != [llength $nets]} {
                error "stress: $prefix$name connects [llength $nets] nets to the [llength $ports] ports of $model"
            }
            set inner {}
            foreach port $ports net $nets {
                dict set inner $port $net
            }
            walk $netlist $model $prefix$name. $inner found
        } elseif {$model ni $leaves && ![string match sg13_* $model]} {
            error "stress: $prefix$name uses $model, which no file defines"
        }
    }
}

proc stress::net_name {node prefix portMap} {
    if {[dict exists $portMap $node]} {
        return [dict get $portMap $node]
    }
    if {$prefix eq "" && $node in {0 gnd}} {
        return 0
    }
    return $prefix$node
}

#-------------------------------------------------------------------------------
# Terminal pairs
#-------------------------------------------------------------------------------

# Distinct unordered pairs of different nets over every two terminals of
# every device, sorted so that the same netlist gives the same indices
proc stress::pairs {devices} {
    set pairs {}
    foreach device $devices {
        foreach pair [device_pairs [lindex $device 1]] {
            dict set pairs [lrange $pair 1 2] 1
        }
    }
    lsort [dict keys $pairs]
}

# Terminal label and nets of each pair of a device's terminals, nets in
# sorted order, pairs on one net left out
proc stress::device_pairs {nets} {
    variable terminals
    set result {}
    for {set i 0} {$i < 4} {incr i} {
        for {set j [expr {$i + 1}]} {$j < 4} {incr j} {
            set first  [lindex $nets $i]
            set second [lindex $nets $j]
            if {$first eq $second} {
                continue
            }
            set label [lindex $terminals $i][lindex $terminals $j]
            lappend result [list $label {*}[lsort [list $first $second]]]
        }
    }
    return $result
}

# Nets to save, ground left out
proc stress::nets {pairs} {
    set nets {}
    foreach pair $pairs {
        foreach net $pair {
            if {$net ne "0"} {
                dict set nets $net 1
            }
        }
    }
    lsort [dict keys $nets]
}

proc stress::vector {net} {
    expr {$net eq "0" ? "0" : "v($net)"}
}

# Magnitude of the voltage between the two nets of a pair, as an ngspice
# expression; ground is net 0
proc stress::difference {pair} {
    lassign $pair first second
    if {$first eq "0"} {
        return "abs([vector $second])"
    }
    return "abs([vector $first]-[vector $second])"
}

# ngspice control lines that measure the largest voltage of each pair from
# a time in seconds to the end of the run, printed as pair_INDEX = value
# at= time. One scratch vector is reused, so memory does not grow with the
# number of pairs.
proc stress::control_lines {pairs from} {
    if {![string is double -strict $from] || $from < 0} {
        error "stress: '$from' is not a start time"
    }
    set lines {}
    set index 0
    foreach pair $pairs {
        lappend lines "let stress = [difference $pair]"
        lappend lines "meas tran pair_$index max stress from=$from"
        incr index
    }
    return $lines
}

#-------------------------------------------------------------------------------
# Measures by leaf block
#-------------------------------------------------------------------------------

# Distinct net pairs over every two terminals of each device, filed under the
# subcircuit that holds the device (top for the top level), as a dict of
# block to sorted pairs
proc stress::block_pairs {devices} {
    set found [dict create]
    foreach device $devices {
        lassign $device name nets cell
        if {$cell eq ""} {
            set cell top
        }
        foreach pair [device_pairs $nets] {
            dict set found $cell [lrange $pair 1 2] 1
        }
    }
    set blocks [dict create]
    foreach block [lsort [dict keys $found]] {
        dict set blocks $block [lsort [dict keys [dict get $found $block]]]
    }
    return $blocks
}

# Balanced tree of two-argument max, the form ngspice's max takes
proc stress::max_tree {terms} {
    if {[llength $terms] == 0} {
        error "stress: no terms to take the largest of"
    }
    while {[llength $terms] > 1} {
        set next {}
        foreach {a b} $terms {
            lappend next [expr {$b eq "" ? $a : "max($a, $b)"}]
        }
        set terms $next
    }
    lindex $terms 0
}

# Deck lines that measure the largest pair voltage of each block from a time
# in seconds to the end of the run (BLOCK_stress_v), the largest of all
# (hv_max_v) and how far that lies above the parameter vddh (hv_over_vddh_v)
proc stress::measure_lines {blocks from} {
    if {![string is double -strict $from] || $from < 0} {
        error "stress: '$from' is not a start time"
    }
    set lines {}
    set names {}
    dict for {block pairs} $blocks {
        set terms {}
        foreach pair $pairs {
            lappend terms [difference $pair]
        }
        lappend names ${block}_stress_v
        lappend lines ".meas tran ${block}_stress_v max par('[max_tree $terms]') from=$from"
    }
    lappend lines ".meas tran hv_max_v param='[max_tree $names]'"
    lappend lines ".meas tran hv_over_vddh_v param='hv_max_v - vddh'"
    return $lines
}

#-------------------------------------------------------------------------------
# Results
#-------------------------------------------------------------------------------

# Largest pair voltage of each device from a run log, as a list of device,
# terminal label, volts and time, largest first
proc stress::device_maxima {devices pairs log} {
    set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    set values {}
    set index 0
    foreach pair $pairs {
        if {![regexp -line "^pair_$index\\s*=\\s*($number)\\s+at=\\s*($number)\\s*\$" $log -> value time]} {
            error "stress: the run printed no value for pair_$index ([join $pair { to }])"
        }
        dict set values $pair [list $value $time]
        incr index
    }
    set result {}
    foreach device $devices {
        lassign $device name nets
        set worst {}
        foreach pair [device_pairs $nets] {
            lassign [dict get $values [lrange $pair 1 2]] value time
            if {$worst eq "" || $value > [lindex $worst 2]} {
                set worst [list $name [lindex $pair 0] $value $time]
            }
        }
        if {$worst ne ""} {
            lappend result $worst
        }
    }
    lsort -real -decreasing -index 2 $result
}

# First entry of a list from device_maxima whose device matches one of the
# glob patterns, or nothing if none does
proc stress::worst_matching {maxima patterns} {
    foreach entry $maxima {
        foreach pattern $patterns {
            if {[string match $pattern [lindex $entry 0]]} {
                return $entry
            }
        }
    }
    return {}
}

# Number of devices above a limit in a list from device_maxima
proc stress::count_above {maxima limit} {
    set count 0
    foreach entry $maxima {
        if {[lindex $entry 2] > $limit} {
            incr count
        }
    }
    return $count
}

# Key of the largest value in a dict, an error for an empty one
proc stress::largest {values} {
    if {[dict size $values] == 0} {
        error "stress: no values to pick the largest of"
    }
    set chosen {}
    dict for {key value} $values {
        if {![string is double -strict $value]} {
            error "stress: value '$value' of $key is not a number"
        }
        if {$chosen eq "" || $value > [dict get $values $chosen]} {
            set chosen $key
        }
    }
    return $chosen
}
