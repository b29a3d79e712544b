#!/usr/bin/env tclsh
#-------------------------------------------------------------------------------
# crossings.tcl   block benches at the crossings, two at a time
#-------------------------------------------------------------------------------

set config   sweeps/crossings.toml
set out      build/crossings
set parallel 2

# Runs
set blocks  {comparator vcm switch_drive supply_guard sw_in_ron}
set corners {slow_hot fast_hot_low fast_hot_wcs slow_cold_bcs}
set splits  {slow_cold_vdda_low_vddh_high slow_cold_vdda_high_vddh_low
             fast_hot_vdda_low_vddh_high fast_hot_vdda_high_vddh_low}

set queue {}
foreach corner $corners {
    foreach bench $blocks {
        lappend queue $bench $corner
    }
}
foreach corner $splits {
    foreach bench {switch_drive supply_guard} {
        lappend queue $bench $corner
    }
}

# powerdown and model start ngspice runs of their own (two and three), so they
# run last and one at a time
set last {powerdown fast_hot_vddd_low model slow_hot}

# One signoff sim
# Its log sits beside the run folder because signoff empties that folder.
proc start {bench corner} {
    global config out running
    set name ${bench}_$corner
    set script "signoff sim $config $bench --corner $corner --out $out/$name > $out/$name.log 2>&1; echo \$?"
    set pipe [open [list | sh -c $script] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list finish $pipe $name]
    incr running
}

proc finish {pipe name} {
    global status running
    set text [read $pipe]
    if {![eof $pipe]} {
        append ::partial($name) $text
        return
    }
    if {[info exists ::partial($name)]} {
        set text $::partial($name)$text
    }
    close $pipe
    dict set status $name [string trim $text]
    incr running -1
    set ::done 1
}

proc drain {limit} {
    global running
    while {$running > $limit} {
        vwait ::done
    }
}

file mkdir $out
set running 0
set status  {}
set order   {}

foreach {bench corner} $queue {
    drain [expr {$parallel - 1}]
    lappend order $bench $corner
    start $bench $corner
}
drain 0
foreach {bench corner} $last {
    lappend order $bench $corner
    start $bench $corner
    drain 0
}

# Summary
# signoff sim exits 1 when a row is missed and also when a run gives no
# value, so a run counts as made only when no row says "not measured" and,
# for exit 1, some row says "missed".
set failed 0
set summary [open $out/summary.log w]
foreach {bench corner} $order {
    set name ${bench}_$corner
    set code [dict get $status $name]
    set handle [open $out/$name.log r]
    set text [string trim [read $handle]]
    close $handle

    set made [expr {$code eq "0" || ($code eq "1" && [regexp -line {^row \S+, missed} $text])}]
    if {[regexp -line {^row \S+, not measured} $text]} {
        set made 0
    }
    if {$made} {
        set verdict "ran"
    } else {
        set verdict "did not run (exit $code)"
        incr failed
    }

    puts $summary "== $bench at $corner: $verdict"
    puts $summary $text
    puts $summary ""
}
puts $summary "[expr {[llength $order] / 2}] runs, $failed did not run"
close $summary

puts "summary in $out/summary.log, $failed of [expr {[llength $order] / 2}] runs did not run"
exit [expr {$failed > 0}]
