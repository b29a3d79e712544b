#!/usr/bin/env tclsh
#-------------------------------------------------------------------------------
# dc_set_post.tcl   codes and errors of the DC set
#-------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

set points {A 0 A 256 A 512 A 768 A 1023 B 0 B 256 B 512 B 768 B 1023}

# drdy then data9 .. data0, each as a time and value pair
set rows  [measure::read_table [file join $env(SIGNOFF_DIR) dc_set_codes.txt] 22]
set bits  {3 5 7 9 11 13 15 17 19 21}
set codes [measure::strobe_codes $rows 0 1 $bits [expr {$env(SIGNOFF_VDD) / 2.0}] 20e-9]
if {[llength $codes] != [llength $points] / 2} {
    error "dc_set: read [llength $codes] codes, expected [expr {[llength $points] / 2}]"
}

set errors {}
foreach {range target} $points code $codes {
    set input [measure::code_centre $target $range]
    set error [measure::code_error $code $input $range]
    lappend errors $error
    puts [format "code_%s_%d = %d" [string tolower $range] $target $code]
}
puts [format "error_lsb = %.3f" [expr {abs([measure::worst $errors])}]]
