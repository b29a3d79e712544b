#!/usr/bin/env tclsh
#-------------------------------------------------------------------------------
# model_params.tcl   block parameters of the real-number model
#-------------------------------------------------------------------------------

source [file join [file dirname [info script]] spiceinit.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] threshold.tcl]

namespace eval model_params {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable dir    ""
    variable jobs   3

    # references and common modes (V)
    variable vrefp  1.2
    variable vrefn  0.0
    variable vcm    0.8
    variable vcmb   0.8

    # long-channel saturation value, used for the hand noise figure
    variable gamma  [expr {2.0 / 3.0}]

    variable settle_budget 12e-9

    # latch gate offset of the sensitivity runs, their window and resolution (V)
    variable latch_shift      10e-3
    variable latch_window     10e-3
    variable latch_resolution 5e-6
    variable boltzmann     1.380649e-23
}

#-------------------------------------------------------------------------------
# Files and numbers
#-------------------------------------------------------------------------------

proc model_params::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# SPICE number with an optional scale suffix and unit letters (1.5u, 3.6e-15,
# 2meg, 25fF)
proc model_params::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set pattern {^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$}
    if {![regexp -nocase $pattern [string trim $text] -> mantissa suffix]} {
        error "model_params: '$text' is not a number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

#-------------------------------------------------------------------------------
# Netlist readers
#-------------------------------------------------------------------------------

# Logical lines of a netlist: continuations joined, comments and inline
# comments removed, parameter assignments closed up (w = 1u to w=1u)
proc model_params::logical_lines {text} {
    set lines {}
    foreach raw [split $text \n] {
        set line [string trim [regsub {;.*$} $raw ""]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "model_params: continuation line before any statement"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    set result {}
    foreach line $lines {
        lappend result [regsub -all {\s*=\s*} $line =]
    }
    return $result
}

# Ports and statements of one subcircuit
proc model_params::subckt {text name} {
    set ports ""
    set body {}
    set inside 0
    foreach line [logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$keyword eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
                set inside 1
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] < 0 && ![string equal -nocase $word params:]} {
                        lappend ports $word
                    }
                }
            }
            continue
        }
        if {$keyword eq ".ends"} {
            return [dict create ports $ports body $body]
        }
        lappend body $line
    }
    if {$inside} {
        error "model_params: subcircuit $name has no .ends"
    }
    error "model_params: no subcircuit $name in the netlist"
}

# Name, nodes, model and parameters of an X instance or a C element
proc model_params::instance {line} {
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    set positional {}
    set params {}
    foreach word [lrange $words 1 end] {
        set split [string first = $word]
        if {$split < 0} {
            lappend positional $word
        } else {
            dict set params [string tolower [string range $word 0 $split-1]] [string range $word $split+1 end]
        }
    }
    switch -- [string tolower [string index $name 0]] {
        x {
            set nodes [lrange $positional 0 end-1]
            set model [string tolower [lindex $positional end]]
        }
        c {
            set nodes [lrange $positional 0 1]
            set model c
            if {[llength $positional] > 2} {
                dict set params c [lindex $positional 2]
            }
        }
        default {
            set nodes [lrange $positional 0 end-1]
            set model [string tolower [lindex $positional end]]
        }
    }
    return [dict create name $name nodes $nodes model $model params $params]
}

proc model_params::parameter {device key} {
    set params [dict get $device params]
    if {![dict exists $params $key]} {
        error "model_params: [dict get $device name] has no $key"
    }
    number [dict get $params $key]
}

# Unit counts, unit size and wire loads of the cdac subcircuit. Every cap_cmim
# is one unit, in the group named by its bottom-plate net (b9 .. b0, bd).
proc model_params::read_cdac {text} {
    set cdac   [subckt $text cdac]
    set ports  [dict get $cdac ports]
    set top    [lindex $ports 0]
    set ground [lindex $ports end]
    set units  [dict create]
    set size   ""
    set bottom [dict create]
    set wire   0.0
    foreach line [dict get $cdac body] {
        set device [instance $line]
        set nodes  [dict get $device nodes]
        switch -- [dict get $device model] {
            cap_cmim {
                lassign $nodes plus minus
                if {$plus ne $top || ![regexp {^b(\d+|d)$} $minus -> group]} {
                    error "model_params: cdac unit [dict get $device name] lies on $plus and $minus"
                }
                set unit [list [parameter $device w] [parameter $device l]]
                if {$size eq ""} {
                    set size $unit
                } elseif {$unit ne $size} {
                    error "model_params: cdac unit [dict get $device name] is not the size of the others"
                }
                dict incr units $group
            }
            cparasitic - c {
                set farad [parameter $device c]
                set other [lsearch -inline -not -exact $nodes $ground]
                if {[llength $nodes] != 2 || $ground ni $nodes} {
                    continue
                }
                if {$other eq $top} {
                    set wire [expr {$wire + $farad}]
                } elseif {[regexp {^b(\d+|d)$} $other -> group]} {
                    if {![dict exists $bottom $group]} {
                        dict set bottom $group 0.0
                    }
                    dict set bottom $group [expr {[dict get $bottom $group] + $farad}]
                }
            }
        }
    }
    if {![dict size $units]} {
        error "model_params: cdac holds no cap_cmim unit"
    }
    set ordered [dict create]
    set parasitic [dict create]
    set groups [lsort -integer -decreasing [lsearch -all -inline -regexp [dict keys $units] {^\d+$}]]
    if {[dict exists $units d]} {
        lappend groups d
    }
    foreach group $groups {
        dict set ordered $group [dict get $units $group]
        dict set parasitic $group [expr {[dict exists $bottom $group] ? [dict get $bottom $group] : 0.0}]
    }
    return [dict create units $ordered unit_w [lindex $size 0] unit_l [lindex $size 1] \
        bottom_par $parasitic top_wire $wire]
}

# Group 9 bottom-plate net of the P array in sar_core, and the sw_in_16 and
# sw_ref_16 instances on it
proc model_params::read_core {text} {
    set core [subckt $text sar_core]
    set plate ""
    foreach line [dict get $core body] {
        set device [instance $line]
        if {[dict get $device model] eq "cdac"} {
            set plate [lindex [dict get $device nodes] 1]
            break
        }
    }
    if {$plate eq ""} {
        error "model_params: sar_core holds no cdac"
    }
    set inputs 0
    set references 0
    foreach line [dict get $core body] {
        set device [instance $line]
        if {[lindex [dict get $device nodes] 0] ne $plate} {
            continue
        }
        switch -- [dict get $device model] {
            sw_in_16  { incr inputs }
            sw_ref_16 { incr references }
        }
    }
    if {!$inputs || !$references} {
        error "model_params: no sw_in_16 or sw_ref_16 on $plate in sar_core"
    }
    return [dict create plate $plate sw_in_16 $inputs sw_ref_16 $references]
}

# Tail and input pair of the comparator subcircuit: the devices gated by the
# first two ports and every other device on their common source
proc model_params::read_pair {text} {
    set comparator [subckt $text comparator]
    set ports [dict get $comparator ports]
    lassign $ports inp inn clk
    set devices {}
    foreach line [dict get $comparator body] {
        set device [instance $line]
        if {[regexp {^sg13_(lv|hv)_(nmos|pmos)$} [dict get $device model]]} {
            dict set device line $line
            lappend devices $device
        }
    }
    set pair [dict create]
    foreach side {p n} gate [list $inp $inn] {
        set found {}
        foreach device $devices {
            if {[lindex [dict get $device nodes] 1] eq $gate} {
                lappend found $device
            }
        }
        if {[llength $found] != 1} {
            error "model_params: [llength $found] devices on comparator input $gate, expected one"
        }
        dict set pair $side [lindex $found 0]
    }
    set source [lindex [dict get $pair p nodes] 2]
    if {[lindex [dict get $pair n nodes] 2] ne $source} {
        error "model_params: the comparator input devices share no source"
    }
    set drainP [lindex [dict get $pair p nodes] 0]
    set drainN [lindex [dict get $pair n nodes] 0]
    if {$drainP eq $drainN} {
        error "model_params: the comparator input devices share their drain"
    }
    set latch [latch_devices $devices $drainP $drainN]
    set lines [list [dict get $pair p line] [dict get $pair n line]]
    set tail 0
    foreach device $devices {
        set nodes [dict get $device nodes]
        if {[dict get $device name] in [list [dict get $pair p name] [dict get $pair n name]]} {
            continue
        }
        if {[lindex $nodes 0] eq $source || [lindex $nodes 2] eq $source} {
            lappend lines [dict get $device line]
            incr tail
        }
    }
    if {!$tail} {
        error "model_params: no tail device on the comparator's $source"
    }
    set w [parameter [dict get $pair p] w]
    set l [parameter [dict get $pair p] l]
    if {$w != [parameter [dict get $pair n] w] || $l != [parameter [dict get $pair n] l]} {
        error "model_params: the comparator input devices differ in size"
    }
    return [dict create ports $ports drain_p $drainP drain_n $drainN \
        latch_p [dict get $latch latch_p] latch_n [dict get $latch latch_n] w $w l $l \
        model [dict get $pair p model] lines $lines \
        latch_nmos [dict get $latch nmos] latch_pmos [dict get $latch pmos] \
        latch_lines [dict get $latch lines]]
}

# Cross-coupled nmos and pmos of the latch. The nmos pair is the one with a
# channel end on each input-pair drain, its other ends on two latch nodes and
# each gate on the other side's latch node. Reset devices on the same drains
# are gated by a clock and never match. The pmos pair is cross-coupled on
# those latch nodes.
proc model_params::latch_devices {devices drainP drainN} {
    set sides {p {} n {}}
    foreach device $devices {
        if {![string match *nmos [dict get $device model]]} {
            continue
        }
        lassign [dict get $device nodes] drain gate source
        foreach side {p n} node [list $drainP $drainN] {
            if {$source eq $node && $drain ne $node} {
                dict lappend sides $side [list $drain $gate $device]
            } elseif {$drain eq $node && $source ne $node} {
                dict lappend sides $side [list $source $gate $device]
            }
        }
    }
    set found {}
    foreach p [dict get $sides p] {
        foreach n [dict get $sides n] {
            if {[lindex $p 1] eq [lindex $n 0] && [lindex $n 1] eq [lindex $p 0]} {
                lappend found [list $p $n]
            }
        }
    }
    if {[llength $found] != 1} {
        error "model_params: [llength $found] cross-coupled nmos pairs on the comparator's $drainP and $drainN, expected one"
    }
    lassign [lindex $found 0] p n
    set latchP [lindex $p 0]
    set latchN [lindex $n 0]
    set pmos {}
    foreach device $devices {
        if {![string match *pmos [dict get $device model]]} {
            continue
        }
        lassign [dict get $device nodes] drain gate
        if {($drain eq $latchP && $gate eq $latchN) || ($drain eq $latchN && $gate eq $latchP)} {
            lappend pmos $device
        }
    }
    if {[llength $pmos] != 2} {
        error "model_params: [llength $pmos] cross-coupled pmos on the comparator's $latchP and $latchN, expected two"
    }
    set result [dict create latch_p $latchP latch_n $latchN \
        lines [list [dict get [lindex $p 2] line] [dict get [lindex $n 2] line]]]
    foreach kind {nmos pmos} pairDevices [list [list [lindex $p 2] [lindex $n 2]] $pmos] {
        lassign $pairDevices first second
        set size [list [parameter $first w] [parameter $first l]]
        if {$size ne [list [parameter $second w] [parameter $second l]]} {
            error "model_params: the comparator latch $kind differ in size"
        }
        dict set result $kind [dict create name [dict get $first name] gate [lindex [dict get $first nodes] 1] \
            w [lindex $size 0] l [lindex $size 1] model [dict get $first model]]
    }
    return $result
}

# Copy of the comparator named name whose device moves its gate onto a new
# node, driven from the old one through a source of shift volts
proc model_params::shifted_subckt {text device shift name} {
    set comparator [subckt $text comparator]
    set lines [list ".subckt $name [join [dict get $comparator ports]]"]
    set moved 0
    foreach line [dict get $comparator body] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] $device]} {
            set gate [lindex $words 2]
            lset words 2 ${gate}_shift
            lappend lines [join $words] "vshift ${gate}_shift $gate dc $shift"
            incr moved
        } else {
            lappend lines $line
        }
    }
    if {$moved != 1} {
        error "model_params: no device $device in the comparator"
    }
    lappend lines ".ends $name"
    join $lines \n
}

# Copy of the tail and pair as a subcircuit whose ports are the comparator's
# own ports that the devices use and the two drains
proc model_params::cut_subckt {pair} {
    set nodes {}
    foreach line [dict get $pair lines] {
        lappend nodes {*}[dict get [instance $line] nodes]
    }
    set used {}
    foreach port [dict get $pair ports] {
        if {$port in $nodes} {
            lappend used $port
        }
    }
    set ports [concat $used [list [dict get $pair drain_p] [dict get $pair drain_n]]]
    set text ".subckt comparator_cut [join $ports]\n[join [dict get $pair lines] \n]\n.ends comparator_cut\n"
    return [list $ports $text]
}

#-------------------------------------------------------------------------------
# Kit mismatch and the noise arithmetic
#-------------------------------------------------------------------------------

proc model_params::kit_delvto {path model} {
    set text [measure::read_text $path]
    set name [regsub {^sg13_} $model sg13g2_]_delvto_mm
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)" $text -> value]} {
        error "model_params: no $name in $path"
    }
    number $value
}

# The kit writes the spread of cap_carea_mm as agauss(1, spread, n) with n one
# sigma whenever mismatch is on, so the spread is the sigma at 1 um2.
proc model_params::kit_carea {path} {
    set text [measure::read_text $path]
    if {![regexp {cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([^,\s]+)\s*,} $text -> spread]} {
        error "model_params: no cap_carea_mm in $path"
    }
    number $spread
}

# Offset sigma of a pair (V): one device's kit sigma over the root of its
# area in um2, times the root of two
proc model_params::pelgrom {coefficient w l} {
    expr {sqrt(2.0) * $coefficient / sqrt($w * $l * 1e12)}
}

# Relative sigma of one cap_cmim
proc model_params::cap_sigma {coefficient w l} {
    expr {$coefficient / sqrt($w * $l * 1e12)}
}

# Input-referred sigma of an integration of length tint
proc model_params::noise_sigma {sid gm tint} {
    if {$sid <= 0 || $gm <= 0 || $tint <= 0} {
        error "model_params: noise inputs must be positive (S_id $sid, gm $gm, t_int $tint)"
    }
    expr {sqrt($sid / ($gm * $gm) / (2.0 * $tint))}
}

# Input-referred threshold move per volt of gate offset on one latch device,
# from the thresholds at the bottom plates without and with the offset and
# the attenuation from the bottom plates to the comparator input
proc model_params::referred_gain {base shifted shift attenuation} {
    if {$shift == 0 || $attenuation <= 0 || $attenuation > 1} {
        error "model_params: latch gain needs a nonzero shift and an attenuation in (0, 1], got $shift and $attenuation"
    }
    expr {($shifted - $base) / $shift * $attenuation}
}

# Offset sigma at the comparator input: the input pair's and each latch
# pair's sigma times its gain to the input, in quadrature
proc model_params::offset_sigma {pair terms} {
    if {![string is double -strict $pair] || $pair <= 0} {
        error "model_params: input pair sigma '$pair' must be a positive number"
    }
    set sum [expr {$pair * $pair}]
    foreach term $terms {
        if {[llength $term] != 2} {
            error "model_params: latch term '$term' is not a sigma and a gain"
        }
        lassign $term sigma gain
        if {![string is double -strict $sigma] || $sigma <= 0 || ![string is double -strict $gain]} {
            error "model_params: latch term '$term' needs a positive sigma and a numeric gain"
        }
        set sum [expr {$sum + ($sigma * $gain) ** 2}]
    }
    expr {sqrt($sum)}
}

# Hand value from the thermal noise of both input devices, 4kT gamma gm each
proc model_params::hand_sigma {gm tint kelvin gamma} {
    variable boltzmann
    noise_sigma [expr {2.0 * 4.0 * $boltzmann * $kelvin * $gamma * $gm}] $gm $tint
}

#-------------------------------------------------------------------------------
# Simulator output
#-------------------------------------------------------------------------------

# A finite number printed as "name = value"
proc model_params::figure {log name} {
    set pattern {[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?}
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $log -> value] || ![regexp "^$pattern\$" $value]} {
        error "model_params: the run printed no value for $name"
    }
    return $value
}

# Pairs of a wrdata file with one vector: {time value} rows
proc model_params::read_pairs {path} {
    set rows {}
    foreach line [split [measure::read_text $path] \n] {
        set row [regexp -all -inline {\S+} $line]
        if {![llength $row]} {
            continue
        }
        if {[llength $row] != 2 || ![string is double -strict [lindex $row 0]] || ![string is double -strict [lindex $row 1]]} {
            error "model_params: unreadable row '$line' in $path"
        }
        lappend rows $row
    }
    if {[llength $rows] < 10} {
        error "model_params: $path holds too few rows"
    }
    return $rows
}

# Exponential tail of a step: the time constant from a least-squares line
# through ln|v - final| between two error levels, and the time after start
# at which the error last exceeds band
proc model_params::tail_fit {rows final start upper lower band} {
    set n 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    set last $start
    set previous ""
    foreach row $rows {
        lassign $row time value
        if {$time < $start} {
            continue
        }
        set error [expr {abs($value - $final)}]
        if {$error > $band} {
            set last $time
            set previous $row
        } elseif {$previous ne "" && [lindex $previous 0] == $last} {
            # interpolate the band crossing
            lassign $previous t0 v0
            set e0 [expr {abs($v0 - $final)}]
            set last [expr {$t0 + ($time - $t0) * ($e0 - $band) / ($e0 - $error)}]
            set previous ""
        }
        if {$error < $upper && $error > $lower} {
            set y [expr {log($error)}]
            incr n
            set sx  [expr {$sx + $time}]
            set sy  [expr {$sy + $y}]
            set sxx [expr {$sxx + $time * $time}]
            set sxy [expr {$sxy + $time * $y}]
        }
    }
    if {$n < 5} {
        error "model_params: only $n points in the fitted tail"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    if {$slope >= 0} {
        error "model_params: the tail does not decay"
    }
    return [list [expr {-1.0 / $slope}] [expr {$last - $start}]]
}

#-------------------------------------------------------------------------------
# Runs
#-------------------------------------------------------------------------------

proc model_params::setup {} {
    variable dir
    global env
    set dir $env(SIGNOFF_DIR)
    write_spiceinit $dir
}

proc model_params::deck {name title lines} {
    variable dir
    write_file [file join $dir $name.sp] "* $title\n[join $lines \n]\n.end\n"
}

proc model_params::finish {name pipe} {
    variable running
    variable failed
    fconfigure $pipe -blocking 1
    read $pipe
    if {[catch {close $pipe}]} {
        lappend failed $name
    }
    dict unset running $name
}

# Runs the decks at most jobs at a time, one ngspice thread each. A follow-up
# command, keyed by the deck it waits for, writes further decks and returns
# their names. Every log is checked once all runs have ended.
proc model_params::run {names {followups {}}} {
    variable dir
    variable jobs
    variable running [dict create]
    variable failed {}
    set queue $names
    set started {}
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $jobs} {
            set queue [lassign $queue name]
            lappend started $name
            set script "cd '$dir' && exec ngspice -b $name.sp > $name.log 2>&1"
            set pipe [open [list | sh -c $script] r]
            fconfigure $pipe -blocking 0
            dict set running $name $pipe
            fileevent $pipe readable [list [namespace current]::finish $name $pipe]
        }
        vwait [namespace current]::running
        foreach name [dict keys $followups] {
            if {$name in $started && ![dict exists $running $name]} {
                set script [dict get $followups $name]
                dict unset followups $name
                if {$name ni $failed} {
                    lappend queue {*}[{*}$script]
                }
            }
        }
    }
    set logs [dict create]
    foreach name $started {
        set log [measure::read_text [file join $dir $name.log]]
        if {$name in $failed || [regexp -nocase {error|aborted|too small} $log]} {
            error "model_params: ngspice run $name failed, see [file join $dir $name.log]"
        }
        dict set logs $name $log
    }
    return $logs
}

#-------------------------------------------------------------------------------
# Block decks
#-------------------------------------------------------------------------------

# Top-plate common mode in the trials. The plates are sampled at VCMB with the
# inputs at VCM, and each P and N bottom-plate pair then averages the
# references, which puts the comparator at 0.6 V rather than at VCMB.
proc model_params::trial_level {} {
    variable vrefp
    variable vrefn
    variable vcm
    variable vcmb
    format %.6g [expr {$vcmb + ($vrefp + $vrefn) / 2.0 - $vcm}]
}

proc model_params::includes {{stdcells 0}} {
    global env
    set lines [list ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    if {$stdcells} {
        lappend lines ".include $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    }
    return $lines
}

# One unit, the kit's wire model and one top plate's load at the corner
proc model_params::caps_deck {cdac} {
    variable vcmb
    set w [dict get $cdac unit_w]
    set l [dict get $cdac unit_l]
    set wire [dict get $cdac top_wire]
    deck mp_caps "model_params: unit, wire and top-plate capacitance" [concat [includes] [list \
        "" \
        "* unit and wire model" \
        "vunit   unit   0  dc 0 ac 1" \
        "xunit   unit   0  cap_cmim w=$w l=$l" \
        "vwire   wire   0  dc 0 ac 1" \
        "xwire   wire   0  cparasitic c=1p" \
        "" \
        "* The comparator is held in reset, its state while the DAC settles and" \
        "* the top plates share their charge. The other top plate and VCMB are" \
        "* AC ground, so the P to N coupling counts to ground." \
        "vtop    top_p  0  dc $vcmb ac 1" \
        "vtopn   top_n  0  dc $vcmb" \
        "vvcmb   vcmb   0  dc $vcmb" \
        "vvdda   vdda   0  dc {vdd}" \
        "voff    off    0  dc 0" \
        "xcw_top top_p  0  cparasitic c=$wire" \
        "xtop    top_p top_n vcmb off 0  sw_top" \
        "xcmp    top_p top_n off outp outn vdda 0  comparator" \
        "" \
        ".control" \
        "ac lin 1 1meg 1meg" \
        "let omega = 2*pi*1e6" \
        "let c_unit = abs(imag(i(vunit)))/omega" \
        "let c_wire = abs(imag(i(vwire)))/omega" \
        "let c_top = abs(imag(i(vtop)))/omega" \
        "echo \"c_unit_f = \$&c_unit\"" \
        "echo \"wire_1p_f = \$&c_wire\"" \
        "echo \"top_par_f = \$&c_top\"" \
        ".endc"]]
}

# sw_in_16 on-resistance with its gates at the VDDH rails. The bottom plate is
# held 1 mV above the swept input, so the probe current gives the
# small-signal on-resistance at that input.
proc model_params::ron_deck {} {
    deck mp_ron "model_params: sw_in_16 on-resistance" [concat [includes] [list \
        "" \
        "vvddh   vddh   0  {vddh}" \
        "vgate   on     0  {vddh}" \
        "vgateb  on_b   0  0" \
        "vvin    in     0  dc 0" \
        "vprobe  bot    in dc 1m" \
        "xsw     bot in on on_b vddh 0  sw_in_16" \
        "" \
        ".control" \
        "dc vvin 0 1.6 0.1" \
        "let ron = 1m/abs(i(vprobe))" \
        "let k = 0" \
        "while k < length(ron)" \
        "  let vin_k = v(in)\[k\]" \
        "  let ron_k = ron\[k\]" \
        "  echo \"ron_point \$&vin_k \$&ron_k\"" \
        "  let k = k + 1" \
        "end" \
        ".endc"]]
}

# Group 9 of both arrays behind one decoder and its two level shifters, as in
# sar_core. The bit rises at 5 ns (P plate to VREFP) and falls at 45 ns.
proc model_params::dac_deck {cdac core} {
    variable vrefp
    variable vrefn
    variable vcm
    global env
    set w      [dict get $cdac unit_w]
    set l      [dict get $cdac unit_l]
    set units  [dict get $cdac units]
    set total  [threshold::unit_total $cdac]
    set group  [dict get $units 9]
    set rest   [expr {$total - $group}]
    set bottom [dict get $cdac bottom_par 9]
    set wire   [dict get $cdac top_wire]
    set trial  [trial_level]
    set lines [concat [includes 1] [list \
        "" \
        "* supplies, references as in the converter harness, core wire estimates" \
        "vvdda     vdda     0  {vdd}" \
        "vvddd     vddd     0  {vdd}" \
        "vvddh     vddh     0  {vddh}" \
        "vvrefp    vrefp_s  0  $vrefp" \
        "rvrefp    vrefp_s  vrefp  5" \
        "cvrefp    vrefp    0  100p" \
        "vvrefn    vrefn_s  0  $vrefn" \
        "rvrefn    vrefn_s  vrefn  5" \
        "cvrefn    vrefn    0  100p" \
        "xcw_vrefp vrefp    0  cparasitic c=150f" \
        "xcw_vrefn vrefn    0  cparasitic c=150f" \
        "vvin      vin      0  $vcm" \
        "voff      off      0  0" \
        "" \
        "* drivers" \
        "vdrv_en   drv_en   0  {vdd}" \
        "vref_en   ref_en   0  {vdd}" \
        "vbit      bit_s    0  pwl(0 0 5n 0 5.1n {vdd} 45n {vdd} 45.1n 0)" \
        "xbit      bit      bit_s vddd 0  sg13g2_buf_1" \
        "xguard    vdda vddh 0 drv_en vdrv guard  supply_guard" \
        "xbbm      ref_en bit p_on p_off n_on n_off vdrv 0  bbm" \
        "xls_p     p_on p_off gp guard vddh 0  ls_hv" \
        "xls_n     n_on n_off gn guard vddh 0  ls_hv" \
        "xcw_gp    gp       0  cparasitic c=25f" \
        "xcw_gn    gn       0  cparasitic c=25f" \
        "" \
        "* Group 9 plates with their off input switches. Each top plate floats" \
        "* at the trial common mode on the rest of its array and its wire." \
        "xcp       top_p    bp  cap_cmim w=$w l=$l m=$group" \
        "xcn       top_n    bn  cap_cmim w=$w l=$l m=$group" \
        "xcw_bp    bp       0   cparasitic c=$bottom" \
        "xcw_bn    bn       0   cparasitic c=$bottom" \
        "xrest_p   top_p    0   cap_cmim w=$w l=$l m=$rest" \
        "xrest_n   top_n    0   cap_cmim w=$w l=$l m=$rest" \
        "xcw_top_p top_p    0   cparasitic c=$wire" \
        "xcw_top_n top_n    0   cparasitic c=$wire" \
        "vtrial    trial    0   $trial" \
        "rtop_p    top_p    trial  1g" \
        "rtop_n    top_n    trial  1g"]]
    for {set index 0} {$index < [dict get $core sw_ref_16]} {incr index} {
        lappend lines "xref_p$index   bp vrefp vrefn gp gn 0  sw_ref_16"
        lappend lines "xref_n$index   bn vrefp vrefn gn gp 0  sw_ref_16"
    }
    for {set index 0} {$index < [dict get $core sw_in_16]} {incr index} {
        lappend lines "xin_p$index    bp vin off vddh vddh 0  sw_in_16"
        lappend lines "xin_n$index    bn vin off vddh vddh 0  sw_in_16"
    }
    set half  [expr {$env(SIGNOFF_VDD) / 2.0}]
    set gate  [expr {$env(SIGNOFF_VDDH) / 2.0}]
    set plate [expr {($vrefp + $vrefn) / 2.0}]
    lappend lines \
        "" \
        ".control" \
        "save v(bit) v(gp) v(gn) v(bp)" \
        "tran 10p 85n" \
        "meas tran t_bit_rise when v(bit)=$half rise=1" \
        "meas tran t_gate_rise when v(gp)=$gate rise=1" \
        "meas tran t_plate_rise when v(bp)=$plate rise=1" \
        "meas tran t_bit_fall when v(bit)=$half fall=1" \
        "meas tran t_gate_fall when v(gn)=$gate rise=1" \
        "meas tran t_plate_fall when v(bp)=$plate fall=1" \
        "echo \"t_bit_rise = \$&t_bit_rise\"" \
        "echo \"t_gate_rise = \$&t_gate_rise\"" \
        "echo \"t_plate_rise = \$&t_plate_rise\"" \
        "echo \"t_bit_fall = \$&t_bit_fall\"" \
        "echo \"t_gate_fall = \$&t_gate_fall\"" \
        "echo \"t_plate_fall = \$&t_plate_fall\"" \
        "wrdata mp_dac_plate.txt v(bp)" \
        ".endc"
    deck mp_dac "model_params: DAC step of group 9" $lines
}

# The real comparator deciding between two floating top plates at the trial
# common mode, a quarter LSB apart
proc model_params::cmp_deck {cdac pair} {
    variable vrefp
    variable vrefn
    global env
    set w     [dict get $cdac unit_w]
    set l     [dict get $cdac unit_l]
    set total 0
    foreach count [dict values [dict get $cdac units]] {
        incr total $count
    }
    set wire  [dict get $cdac top_wire]
    set trial [trial_level]
    set step  [expr {($vrefp - $vrefn) / 1024.0 / 4.0}]
    set plus  [format %.6g [expr {$trial + $step / 2.0}]]
    set minus [format %.6g [expr {$trial - $step / 2.0}]]
    set half  [expr {$env(SIGNOFF_VDD) / 2.0}]
    set edge  [expr {0.9 * $env(SIGNOFF_VDD)}]
    foreach key {drain_p drain_n latch_p latch_n} {
        set $key xcmp.[dict get $pair $key]
    }
    deck mp_cmp_tran "model_params: comparator integration time" [concat [includes 1] [list \
        "" \
        "vvdda   vdda   0  {vdd}" \
        "vvddd   vddd   0  {vdd}" \
        "vclk    clk_s  0  pwl(0 0 5n 0 5.1n {vdd})" \
        "xclk    clk    clk_s vddd 0  sg13g2_buf_1" \
        "xcw_clk clk    0  cparasitic c=20f" \
        "" \
        "* Top plates: the whole array and its wire, set through 100 kohm that" \
        "* leaves them floating over the decision" \
        "vinp    inp_s  0  dc $plus" \
        "vinn    inn_s  0  dc $minus" \
        "rinp    inp_s  inp  100k" \
        "rinn    inn_s  inn  100k" \
        "xcap_p  inp    0  cap_cmim w=$w l=$l m=$total" \
        "xcap_n  inn    0  cap_cmim w=$w l=$l m=$total" \
        "xcw_p   inp    0  cparasitic c=$wire" \
        "xcw_n   inn    0  cparasitic c=$wire" \
        "" \
        "xcmp    inp inn clk outp outn vdda 0  comparator" \
        "xloadp  bufp   outp vddd 0  sg13g2_buf_1" \
        "xloadn  bufn   outn vddd 0  sg13g2_buf_1" \
        "xcw_op  outp   0  cparasitic c=20f" \
        "xcw_on  outn   0  cparasitic c=20f" \
        "" \
        "* Integration ends when the latch nodes leave the rail." \
        ".control" \
        "save v(clk) v($drain_p) v($drain_n) v($latch_p) v($latch_n)" \
        "tran 5p 15n" \
        "meas tran t_clk when v(clk)=$half rise=1" \
        "let latch_mean = (v($latch_p) + v($latch_n))/2" \
        "meas tran t_end when latch_mean=$edge fall=1" \
        "let t_int = t_end - t_clk" \
        "let t_mid = t_clk + t_int/2" \
        "let drain_mean = (v($drain_p) + v($drain_n))/2" \
        "meas tran v_mid find drain_mean at=\$&t_mid" \
        "meas tran l_mid find latch_mean at=\$&t_mid" \
        "echo \"t_int = \$&t_int\"" \
        "echo \"v_mid = \$&v_mid\"" \
        "echo \"l_mid = \$&l_mid\"" \
        ".endc"]]
}

# .noise of the tail and pair alone, clock gate high, drains held at the
# mid-integration voltage through zero-volt probes. Two noiseless CCVS turn
# the differential drain current into v(sense_p, sense_n) at 1 V/A, so
# onoise is the root of S_id and the gain from the input is gm.
proc model_params::noise_deck {pair vmid {name mp_cmp_noise}} {
    global env
    set trial [trial_level]
    lassign [cut_subckt $pair] ports text
    lassign [dict get $pair ports] inp inn clk
    set roles [dict create $inp inp $inn inn $clk clk [lindex [dict get $pair ports] end] 0 \
        [dict get $pair drain_p] drain_p [dict get $pair drain_n] drain_n]
    set nodes {}
    foreach port $ports {
        if {![dict exists $roles $port]} {
            error "model_params: the comparator's $port reaches the tail or the input pair"
        }
        lappend nodes [dict get $roles $port]
    }
    deck $name "model_params: comparator input pair noise" [list \
        ".include $env(SIGNOFF_HEADER)" \
        "" \
        "* ngspice runs no .noise under the header's KLU, so this deck returns to" \
        "* the sparse solver." \
        ".option sparse" \
        "" \
        [string trimright $text] \
        "" \
        "vinp    inp    0  dc $trial ac 1" \
        "vinn    inn    0  dc $trial" \
        "vclk    clk    0  dc {vdd}" \
        "vdrain  drain  0  dc $vmid" \
        "vsense_p drain drain_p 0" \
        "vsense_n drain drain_n 0" \
        "hsense_p sense_p 0 vsense_p 1" \
        "hsense_n sense_n 0 vsense_n 1" \
        "xcut    [join $nodes]  comparator_cut" \
        "" \
        ".control" \
        "noise v(sense_p,sense_n) vinp lin 1 100meg 100meg" \
        "setplot noise1" \
        "let sid = onoise_spectrum^2" \
        "let gm = onoise_spectrum/inoise_spectrum" \
        "echo \"sid = \$&sid\"" \
        "echo \"gm = \$&gm\"" \
        ".endc"]
    return $name
}

# The pair alone, and the pair with the latch nmos as cascodes into the latch
# nodes held at their mid-integration level
proc model_params::noise_after {pair} {
    variable dir
    set log [measure::read_text [file join $dir mp_cmp_tran.log]]
    set cascoded [dict merge $pair [dict create \
        lines [concat [dict get $pair lines] [dict get $pair latch_lines]] \
        drain_p [dict get $pair latch_p] drain_n [dict get $pair latch_n]]]
    list [noise_deck $pair [figure $log v_mid]] \
        [noise_deck $cascoded [figure $log l_mid] mp_cmp_noise_latch]
}

# One decision from reset on the comparator or a copy with a shifted latch
# gate. cases maps each case to its subcircuit name; copies holds the copies.
proc model_params::latch_decide {cdac cases copies inputs} {
    global env
    set names {}
    dict for {name input} $inputs {
        lappend names mp_latch_$name
        deck mp_latch_$name "model_params: comparator threshold, $name" [concat \
            [includes 1] [list "" $copies] \
            [threshold::deck_lines {} $input $cdac [dict get $cases $name]]]
    }
    set logs [run $names]
    set decisions [dict create]
    dict for {name input} $inputs {
        set log [dict get $logs mp_latch_$name]
        dict set decisions $name [threshold::checked_decision $log {} $env(SIGNOFF_VDD)]
        if {abs($input) > 1e-3} {
            variable attenuation [expr {[figure $log vin_1] / $input}]
        }
    }
    return $decisions
}

# Gain from a gate offset on each latch pair to the comparator input
proc model_params::latch_gains {netlist cdac pair} {
    variable latch_shift
    variable latch_window
    variable latch_resolution
    variable attenuation ""
    set cases [dict create base comparator]
    set copies {}
    foreach kind {nmos pmos} {
        dict set cases $kind comparator_$kind
        lappend copies [shifted_subckt $netlist [dict get $pair latch_$kind name] $latch_shift comparator_$kind]
    }
    set windows [dict map {name subckt} $cases {list [expr {-$latch_window}] $latch_window}]
    set found [threshold::bisect $windows $latch_resolution \
        [list [namespace current]::latch_decide $cdac $cases [join $copies \n]]]
    if {$attenuation eq ""} {
        error "model_params: no latch run converted more than 1 mV, so the plate attenuation is unknown"
    }
    set gains [dict create attenuation $attenuation]
    foreach kind {nmos pmos} {
        dict set gains $kind [referred_gain [dict get $found base] [dict get $found $kind] $latch_shift $attenuation]
    }
    return $gains
}

#-------------------------------------------------------------------------------
# Extraction
#-------------------------------------------------------------------------------

proc model_params::extract {} {
    variable root
    variable dir
    variable gamma
    variable vrefp
    variable vrefn
    global env

    setup
    set netlist [measure::read_text $env(SIGNOFF_NETLIST)]
    set cdac    [read_cdac $netlist]
    set core    [read_core [measure::read_text [file join $root spice sar_core.spice]]]
    set pair    [read_pair $netlist]
    set models  $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models

    caps_deck $cdac
    ron_deck
    dac_deck $cdac $core
    cmp_deck $cdac $pair
    set logs [run {mp_dac mp_cmp_tran mp_caps mp_ron} [dict create mp_cmp_tran [list [namespace current]::noise_after $pair]]]
    foreach name {mp_cmp_noise mp_cmp_noise_latch} {
        if {![regexp {Using SPARSE} [dict get $logs $name]]} {
            error "model_params: the noise run $name did not leave KLU"
        }
    }

    # capacitances
    set caps [dict get $logs mp_caps]
    set scale [expr {[figure $caps wire_1p_f] / 1e-12}]
    set bottom [dict create]
    dict for {group farad} [dict get $cdac bottom_par] {
        dict set bottom $group [expr {$farad * $scale}]
    }

    # input switch
    set table {}
    foreach {- vin ohm} [regexp -all -line -inline {^ron_point\s+(\S+)\s+(\S+)\s*$} [dict get $logs mp_ron]] {
        lappend table [list [format %.2f $vin] [number $ohm]]
    }
    if {[llength $table] != 17} {
        error "model_params: the ron run gave [llength $table] points, expected 17"
    }

    # DAC step, on the slower of the two edges
    # The time constant is fitted from 2 LSB down to 0.02 LSB of error. There
    # the reference's recovery through its 5 ohm into 100 pF sets the tail,
    # not the switch.
    set dac [dict get $logs mp_dac]
    set rows [read_pairs [file join $dir mp_dac_plate.txt]]
    set lsb [expr {($vrefp - $vrefn) / 1024.0}]
    set edges {}
    foreach edge {rise fall} stop {44e-9 84e-9} {
        set bit   [figure $dac t_bit_$edge]
        set gate  [figure $dac t_gate_$edge]
        set plate [figure $dac t_plate_$edge]
        set window {}
        foreach row $rows {
            if {[lindex $row 0] >= $gate && [lindex $row 0] <= $stop} {
                lappend window $row
            }
        }
        set end [lindex $window end 1]
        lassign [tail_fit $window $end $gate [expr {2.0 * $lsb}] [expr {0.02 * $lsb}] [expr {0.1 * $lsb}]] tau settle
        lappend edges [dict create edge $edge delay [expr {$plate - $bit}] drive [expr {$gate - $bit}] \
            tau $tau settle $settle]
    }
    set slow [lindex $edges 0]
    if {[dict get [lindex $edges 1] settle] > [dict get $slow settle]} {
        set slow [lindex $edges 1]
    }

    # comparator noise and offset
    set tint  [figure [dict get $logs mp_cmp_tran] t_int]
    set vmid  [figure [dict get $logs mp_cmp_tran] v_mid]
    set sid   [figure [dict get $logs mp_cmp_noise] sid]
    set gm    [figure [dict get $logs mp_cmp_noise] gm]
    set kelvin [expr {$env(SIGNOFF_TEMP) + 273.15}]
    set sigma [noise_sigma $sid $gm $tint]
    set hand  [hand_sigma $gm $tint $kelvin $gamma]
    set ratio [expr {$sigma / $hand}]
    if {$ratio < 0.5 || $ratio > 2.0} {
        error "model_params: .noise gives $sigma V against the hand value $hand V"
    }

    # The model keeps the pair alone. With the latch nmos as cascodes, each
    # carrying its whole side current, the estimate reads 2 % to 3 % lower
    # at every corner, so the latch adds nothing that the pair figure misses.
    set latchNoise [noise_sigma [figure [dict get $logs mp_cmp_noise_latch] sid] \
        [figure [dict get $logs mp_cmp_noise_latch] gm] $tint]
    set delvto [kit_delvto $models/sg13g2_moslv_mismatch.lib [dict get $pair model]]
    set carea  [kit_carea $models/capacitors_mod_mismatch.lib]

    # latch pairs referred to the input
    set gains [latch_gains $netlist $cdac $pair]
    set inputSigma [pelgrom $delvto [dict get $pair w] [dict get $pair l]]
    set terms {}
    foreach kind {nmos pmos} {
        set device [dict get $pair latch_$kind]
        set coefficient [kit_delvto $models/sg13g2_moslv_mismatch.lib [dict get $device model]]
        set deviceSigma [pelgrom $coefficient [dict get $device w] [dict get $device l]]
        dict set latchSigma $kind $deviceSigma
        lappend terms [list $deviceSigma [dict get $gains $kind]]
    }

    set group9 [dict get $cdac units 9]
    set inputs [dict get $core sw_in_16]
    if {$group9 % $inputs} {
        error "model_params: $group9 units of group 9 do not divide over $inputs sw_in_16"
    }

    return [dict create \
        c_unit_f            [figure $caps c_unit_f] \
        units               [dict get $cdac units] \
        bottom_par_f        $bottom \
        top_par_f           [figure $caps top_par_f] \
        units_per_switch    [expr {$group9 / $inputs}] \
        ron_table           $table \
        dac_delay_s         [dict get $slow delay] \
        dac_tau_s           [dict get $slow tau] \
        dac_settle_s        [dict get $slow settle] \
        dac_drive_s         [dict get $slow drive] \
        dac_edge            [dict get $slow edge] \
        cmp_sigma_v         $sigma \
        cmp_sigma_hand_v    $hand \
        cmp_sigma_latch_v   $latchNoise \
        cmp_lmid_v          [figure [dict get $logs mp_cmp_tran] l_mid] \
        cmp_gamma           $gamma \
        cmp_sid_a2hz        $sid \
        cmp_gm_s            $gm \
        cmp_tint_s          $tint \
        cmp_vmid_v          $vmid \
        cmp_offset_sigma_v  [offset_sigma $inputSigma $terms] \
        cmp_pair_sigma_v    $inputSigma \
        cmp_latch_n_sigma_v [dict get $latchSigma nmos] \
        cmp_latch_n_gain    [dict get $gains nmos] \
        cmp_latch_p_sigma_v [dict get $latchSigma pmos] \
        cmp_latch_p_gain    [dict get $gains pmos] \
        cap_sigma           [cap_sigma $carea [dict get $cdac unit_w] [dict get $cdac unit_l]] \
        temp_k              $kelvin]
}

#-------------------------------------------------------------------------------
# Run as a script
#-------------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set params [model_params::extract]
    dict for {name value} $params {
        switch -- $name {
            dac_edge {
                set step [expr {$value eq "rise" ? "VREFN to VREFP" : "VREFP to VREFN"}]
                puts "note: the DAC figures are from the $step step, the slower to settle"
                continue
            }
            units {
                set value [lmap {group count} $value {list $group $count}]
            }
            ron_table {
                set value [lmap pair $value {format {%s %.2f} {*}$pair}]
            }
            bottom_par_f {
                set value [lmap {group farad} $value {list $group [format %.4g $farad]}]
            }
            default {
                set value [format %.6g $value]
            }
        }
        puts "$name = $value"
    }
    if {[dict get $params dac_settle_s] > $model_params::settle_budget} {
        puts "note: DAC settling [format %.2f [expr {[dict get $params dac_settle_s] * 1e9}]] ns exceeds the 12 ns budget"
    }
}
