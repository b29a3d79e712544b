#-------------------------------------------------------------------------------
# reset.tcl   Icarus reset test of sar_ctrl for signoff
#-------------------------------------------------------------------------------
# Prints unknown_outputs from benches/reset_tb.sv. The exit status is
# non-zero when the test does not build, does not finish or fails a check.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

if {[info exists ::env(SIGNOFF_DIR)]} {
    set work $::env(SIGNOFF_DIR)
} else {
    set work build/logic
}
file mkdir $work
set image [file join $work reset_tb.vvp]

# build
if {[catch {exec iverilog -g2012 -s reset_tb -o $image \
        benches/reset_tb.sv logic/sar_ctrl.sv 2>@1} output]} {
    puts $output
    puts stderr "reset: iverilog failed"
    exit 1
}

# run
# The testbench ends with $fatal when a check fails, so the result is taken
# from its printed counts rather than from the exit status of vvp. Its log is
# shown only on a failure, to keep its own count lines out of the figures.
catch {exec vvp -n $image 2>@1} output

if {![regexp -line {^unknown_outputs = (\d+)$} $output -> unknown]
        || ![regexp -line {^failures = (\d+)$} $output -> failures]} {
    puts stderr $output
    puts stderr "reset: the simulation did not finish"
    exit 1
}
if {$failures > 0} {
    puts stderr $output
}

puts "unknown_outputs = $unknown"
exit [expr {$failures > 0}]
