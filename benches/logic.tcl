#-------------------------------------------------------------------------------
# logic.tcl   runs the self-checking logic bench for signoff
#-------------------------------------------------------------------------------
# A failed check is a figure, not an error: the exit status is non-zero only
# when the bench does not build, does not finish or prints no count.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

if {[info exists ::env(SIGNOFF_DIR)]} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    set work [file normalize build/logic]
}
file mkdir $work
set image [file join $work logic_tb.vvp]
set log   [file join $work logic_tb.log]

# model plusargs
# File names in the argument list are relative to the project root, and vvp
# runs in the work folder, so they are made absolute here.
set arguments {}
set handle [open benches/logic_model.args]
foreach line [split [read $handle] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    if {[regexp {^\+ron_file=(.*)$} $line -> path]} {
        set line "+ron_file=[file join $root $path]"
    }
    lappend arguments $line
}
close $handle

# build
if {[catch {exec iverilog -g2012 -s logic_tb -o $image \
        benches/logic_tb.sv logic/sar_ctrl.sv model/sar_analog.sv 2>@1} output]} {
    puts $output
    puts stderr "logic: iverilog failed"
    exit 1
}

# run
cd $work
catch {exec vvp -n $image {*}$arguments 2>@1} output
set handle [open $log w]
puts $handle $output
close $handle

if {![regexp -line {^checks = (\d+)$} $output -> checks]
        || ![regexp -line {^failures = (\d+)$} $output -> failures]} {
    puts stderr $output
    puts stderr "logic: the bench did not finish, see $log"
    exit 1
}
foreach line [split $output \n] {
    if {[string match "FAIL *" $line]} {
        puts $line
    }
}

puts "checks = $checks"
puts "failures = $failures"
exit 0
