#-------------------------------------------------------------------------------
# converter.tcl   whole-converter runs split over parallel ngspice jobs
#-------------------------------------------------------------------------------

namespace eval converter {
    variable root [pwd]
    variable dir  ""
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

# Run folder with its own .spiceinit, since ngspice reads it from the folder
# it starts in, and the harness with the project root filled in.
proc converter::setup {} {
    variable root
    variable dir
    global env
    set dir $env(SIGNOFF_DIR)
    set osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
    write_file [file join $dir .spiceinit] [join [list \
        "set num_threads=1" "set ng_nomodcheck" \
        "osdi $osdi/psp103.osdi" "osdi $osdi/psp103_nqs.osdi" \
        "osdi $osdi/r3_cmc.osdi" "osdi $osdi/mosvar.osdi" ""] \n]
    set harness [string map [list \$ROOT $root] [read_file [file join $root benches converter.inc]]]
    write_file [file join $dir converter.inc] $harness
}

# One deck on the analog core and the harness. The body holds the stimulus,
# .tran and .control lines.
proc converter::deck {name title body} {
    variable root
    variable dir
    global env
    set stdcells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    write_file [file join $dir $name.sp] [join [list \
        "* $title" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include $stdcells" \
        ".include $root/spice/sar_core.spice" \
        ".include converter.inc" \
        "" $body ".end" ""] \n]
}

# Start every deck at once and wait for all of them. A shell around each run
# reports the CPU time of its ngspice child, so the figure holds even when
# the jobs share cores. Runs named in urgent keep the normal priority and the
# rest yield to them, so the longest single run is not stretched by the
# others when CI starts more runs than it has cores.
proc converter::run {names {urgent {}}} {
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
    set result {}
    foreach name $names {
        set log [read_file [file join $dir $name.log]]
        if {$name in $failed || [regexp -nocase {error|aborted|too small} $log]} {
            error "ngspice run $name failed, see [file join $dir $name.log]"
        }
        dict set result $name $log
    }
    return $result
}

# Codes of a run's wrdata of drdy and data9 .. data0, read 20 ns after each
# DRDY edge
proc converter::codes {name} {
    variable dir
    global env
    set rows [measure::read_table [file join $dir ${name}_codes.txt] 22]
    measure::strobe_codes $rows 0 1 {3 5 7 9 11 13 15 17 19 21} [expr {$env(SIGNOFF_VDD) / 2.0}] 20e-9
}

# CPU seconds of the ngspice child, from the second line of the shell's times
proc converter::cpu_seconds {name} {
    variable dir
    set lines [split [string trim [read_file [file join $dir $name.cpu]]] \n]
    if {[llength $lines] != 2} {
        error "no CPU time for run $name"
    }
    set total 0.0
    foreach field [lindex $lines 1] {
        if {![regexp {^(\d+)m([\d.]+)s$} $field -> minutes seconds]} {
            error "unreadable CPU time '$field' for run $name"
        }
        set total [expr {$total + 60 * $minutes + $seconds}]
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
