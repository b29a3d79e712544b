#-------------------------------------------------------------------------------
# converter.tcl   whole-converter runs split over parallel ngspice jobs
#-------------------------------------------------------------------------------

source [file join [file dirname [info script]] spiceinit.tcl]

namespace eval converter {
    variable root    [pwd]
    variable dir     ""
    variable rows    {}
    variable options ".option method=gear reltol=1e-3"
    variable retries {".option method=gear reltol=5e-4" ".option method=gear reltol=1e-4"}
}

proc converter::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc converter::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Whether a run's header draws capacitor mismatch: true when it selects a
# mismatch section of the kit's capacitor corners, and also when it names no
# capacitor corner at all, so that an unknown header keeps every unit.
proc converter::cap_mismatch {header} {
    if {![regexp -line {cornerCAP\.lib\s+(\S+)\s*$} $header -> section]} {
        return 1
    }
    return [string match *_mismatch $section]
}

# The netlist with each group of the DAC's unit capacitors as one cap_cmim
# instance of m units. The units are separate instances so that each takes
# its own mismatch draw; without mismatch they are identical, and a group of
# m in parallel is the same circuit with about 2000 fewer nodes and
# elements. Only unit lines of the form "NAME PLUS MINUS cap_cmim w=W l=L"
# are grouped, by their nodes and size, and a netlist without such a line
# in a cdac subcircuit fails.
proc converter::lumped_cdac {text} {
    set out {}
    set inside 0
    set grouped 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+cdac\s} $line]} {
            set inside 1
            set groups [dict create]
            lappend out $line
            continue
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            set index 0
            dict for {key count} $groups {
                lassign $key plus minus w l
                lappend out "xunits_$index $plus $minus cap_cmim w=$w l=$l m=$count"
                incr index
            }
            set inside 0
            lappend out $line
            continue
        }
        if {$inside && [regexp -nocase {^x\S+\s+(\S+)\s+(\S+)\s+cap_cmim\s+w=(\S+)\s+l=(\S+)\s*$} $line -> plus minus w l]} {
            dict incr groups [list $plus $minus $w $l]
            incr grouped
            continue
        }
        lappend out $line
    }
    if {$inside} {
        error "converter: the cdac subcircuit has no .ends"
    }
    if {$grouped == 0} {
        error "converter: no cap_cmim unit in a cdac subcircuit of the netlist"
    }
    return [join $out \n]
}

# Run folder with its own .spiceinit, since ngspice reads it from the folder
# it starts in, and the harness with the project root filled in. A run
# without capacitor mismatch simulates the DAC with its unit groups lumped.
# The package inductance is 0 in every bench of CI and 2.5 nH a pin where
# the bench asks for the whole package.
proc converter::setup {{package 0}} {
    variable root
    variable dir
    global env
    set dir $env(SIGNOFF_DIR)
    write_spiceinit $dir
    set delta 0
    if {[info exists env(SIGNOFF_VDDD_DELTA)]} {
        set delta $env(SIGNOFF_VDDD_DELTA)
    }
    if {![string is double -strict $delta]} {
        error "converter: vddd_delta '$delta' is not a number"
    }
    set inductance [expr {$package ? "2.5n" : "0"}]
    set harness [string map [list \$ROOT $root \$VDDD_DELTA $delta \$PACKAGE_L $inductance] \
        [read_file [file join $root benches converter.inc]]]
    write_file [file join $dir converter.inc] $harness
    set netlist [read_file $env(SIGNOFF_NETLIST)]
    if {![cap_mismatch [read_file $env(SIGNOFF_HEADER)]]} {
        set netlist [lumped_cdac $netlist]
    }
    write_file [file join $dir netlist.spice] $netlist
}

# One deck on the analog core and the harness. The body holds the stimulus,
# .tran and .control lines.
proc converter::deck {name title body} {
    variable root
    variable dir
    variable options
    global env
    set stdcells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    write_file [file join $dir $name.sp] [join [list \
        "* $title" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include [file join $dir netlist.spice]" \
        ".include $stdcells" \
        ".include $root/spice/phase_drive.spice" \
        ".include $root/spice/sar_core.spice" \
        ".include converter.inc" \
        "" \
        "* Gear integration at reltol 1e-3 keeps the whole converter within the run" \
        "* budget, and reads the comparator's half-LSB decisions at fast_hot as gear" \
        "* at 1e-4 does, where the trapezoidal rule misread them (design notes, 1.17)." \
        "* Every run starts from 0 V on every node with the supplies on (uic), as at" \
        "* power-up, because KLU finds the operating point singular at slow_cold." \
        $options \
        "" $body ".end" ""] \n]
}

# Start every deck at once and wait for all of them. A shell around each run
# reports the CPU time of its ngspice child, so the figure holds even when
# the jobs share cores. Runs named in urgent keep the normal priority and the
# rest yield to them, so the longest single run is not stretched by the
# others when CI starts more runs than it has cores.
proc converter::start {names urgent} {
    variable dir
    set here [pwd]
    cd $dir
    set pipes {}
    foreach name $names {
        set nice [expr {$name in $urgent ? "" : "nice -n 5 "}]
        set script "${nice}ngspice -b $name.sp > $name.log 2>&1; status=\$?; times > $name.cpu; exit \$status"
        lappend pipes $name [open [list | sh -c $script] r]
    }
    set failed {}
    foreach {name pipe} $pipes {
        if {[catch {close $pipe}]} {
            lappend failed $name
        }
    }
    cd $here
    set stopped {}
    foreach name $names {
        set log [read_file [file join $dir $name.log]]
        if {$name in $failed || [regexp -nocase {error|aborted|too small} $log]} {
            lappend stopped $name
        }
    }
    return $stopped
}

# A run that stops is run again with gear at reltol 5e-4, and if that stops
# too, at 1e-4; the bench says so, and the CPU time of each stopped attempt
# is added to the run's own. A stop on the last method fails the bench.
proc converter::run {names {urgent {}}} {
    variable dir
    variable options
    variable retries
    set stopped [start $names $urgent]
    set reruns 0
    set attempt 0
    set current $options
    foreach retry $retries {
        if {![llength $stopped]} {
            break
        }
        incr attempt
        foreach name $stopped {
            puts "note: run $name stopped, rerun with [string map {".option method=" ""} $retry]"
            file rename -force [file join $dir $name.log] [file join $dir $name.stopped$attempt.log]
            file rename -force [file join $dir $name.cpu] [file join $dir $name.stopped$attempt.cpu]
            set deck [read_file [file join $dir $name.sp]]
            if {[string first $current $deck] < 0} {
                error "converter: run $name does not hold '$current'"
            }
            write_file [file join $dir $name.sp] [string map [list $current $retry] $deck]
            incr reruns
        }
        set current $retry
        set stopped [start $stopped $urgent]
    }
    if {[llength $stopped]} {
        error "ngspice run [join $stopped {, }] stopped on every method, see [file join $dir [lindex $stopped 0].log]"
    }
    puts "reruns = $reruns"
    set result {}
    foreach name $names {
        dict set result $name [read_file [file join $dir $name.log]]
    }
    return $result
}

# Conversion records of a run's wrdata of drdy, data9 .. data0, top_p and
# top_n: the code 20 ns after each DRDY edge, the residue top_n - top_p 25 ns
# after it, late in the CLK-high phase that holds the final code on the DAC,
# and the edge time. The rows are kept for other reads of the top plates.
proc converter::conversions {name} {
    variable dir
    variable rows
    global env
    set rows [measure::read_table [file join $dir ${name}_codes.txt] 26]
    set half [expr {$env(SIGNOFF_VDD) / 2.0}]
    set codes [measure::strobe_codes $rows 0 1 {3 5 7 9 11 13 15 17 19 21} $half 20e-9]
    set result {}
    foreach edge [measure::rising_edges $rows 0 1 $half] code $codes {
        if {$code eq ""} {
            break
        }
        lappend result [list $code [top_difference [expr {$edge + 25e-9}]] $edge]
    }
    return $result
}

# top_n - top_p at a time, from the rows of the last conversions read
proc converter::top_difference {time} {
    variable rows
    expr {[measure::interpolate $rows 0 25 $time] - [measure::interpolate $rows 0 23 $time]}
}

# Top-plate difference of one DAC LSB, from the edge that sets bit 7 in the
# conversion that reports at drdyEdge. Bit 7 is set 8 CLK cycles before DRDY,
# and both readings are late in a CLK-high phase, with the comparator reset.
proc converter::lsb_step {drdyEdge} {
    set edge [expr {$drdyEdge - 8 * 62.5e-9}]
    measure::lsb_step [top_difference [expr {$edge - 37.5e-9}]] [top_difference [expr {$edge + 25e-9}]] 128
}

# The wrdata vectors that conversions reads
proc converter::record_vectors {} {
    return "v(drdy) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(xcore.top_p) v(xcore.top_n)"
}

# Host clock and reset, with PD as a source value, for the body of a deck.
# CLK rises at 10 ns + k 62.5 ns and RST_N is released at 40 ns.
proc converter::host {pd} {
    return [join [list \
        "vclk    clk_s   0 pulse(0 {vdd} 10n 100p 100p 31.15n 62.5n)" \
        "vrst    rst_s   0 pwl(0 0 40n 0 40.1n {vdd})" \
        "vpd     pd_s    0 $pd"] \n]
}

# PWL of a value that steps at 1.64 + n us, after the report of conversion n
# and before the next tracking phase, from each value of a list to the next
proc converter::step_pwl {values} {
    set points [list 0 [lindex $values 0]]
    set time 1.64
    foreach previous [lrange $values 0 end-1] value [lrange $values 1 end] {
        lappend points [format %.2fu $time] $previous [format %.3fu [expr {$time + 0.001}]] $value
        set time [expr {$time + 1.0}]
    }
    return "pwl([join $points])"
}

# Transient to stop (us) that writes the conversion records of a run
proc converter::record {name stop} {
    set vectors [record_vectors]
    return [join [list \
        ".tran 5n ${stop}u uic" \
        ".control" \
        "save $vectors" \
        "run" \
        "wrdata ${name}_codes.txt $vectors" \
        ".endc"] \n]
}

# PWL of a comparator output that spells codes, MSB first, one conversion
# every 16 CLK periods. The bit of trial j of conversion c is set at
# first + (16 c + j) period, in ns, and held until the next trial.
proc converter::comparator_pattern {codes first period} {
    set points [list 0n 0]
    set level 0
    foreach code $codes conversion [lsearch -all $codes *] {
        if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
            error "converter: '$code' is not a 10-bit code"
        }
        for {set trial 0} {$trial < 10} {incr trial} {
            set bit [expr {($code >> (9 - $trial)) & 1}]
            if {$bit == $level} {
                continue
            }
            set time [expr {$first + (16 * $conversion + $trial) * $period}]
            lappend points [format %gn $time] [expr {$level ? "{vdd}" : 0}]
            lappend points [format %gn [expr {$time + 0.1}]] [expr {$bit ? "{vdd}" : 0}]
            set level $bit
        }
    }
    return "pwl([join $points])"
}

# CPU seconds of the ngspice child, from the second line of the shell's
# times, with those of its stopped attempts
proc converter::cpu_seconds {name} {
    variable dir
    set total 0.0
    set files [lsort [glob -nocomplain -directory $dir -tails $name.stopped*.cpu]]
    foreach file [concat $files [list $name.cpu]] {
        set path [file join $dir $file]
        set lines [split [string trim [read_file $path]] \n]
        if {[llength $lines] != 2} {
            error "no CPU time for run $name"
        }
        foreach field [lindex $lines 1] {
            if {![regexp {^(\d+)m([\d.]+)s$} $field -> minutes seconds]} {
                error "unreadable CPU time '$field' for run $name"
            }
            set total [expr {$total + 60 * $minutes + $seconds}]
        }
    }
    return $total
}

# A finite number only, since string is double takes nan and inf as well
proc converter::figure {log name} {
    set number {[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?}
    if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*\$" $log -> value] || ![regexp "^$number\$" $value]} {
        error "the run printed no value for $name"
    }
    return $value
}
