#-------------------------------------------------------------------------------
# all.tcl   runs every tcltest file of the project
#-------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# Each file runs in its own tclsh; a file whose summary is missing counts as failed.
foreach path [lsort [glob -directory $here *.test]] {
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        if {$total == 0} {
            puts "[file tail $path]: ran no test"
            incr failed
        }
    } else {
        puts "[file tail $path]: no tcltest summary (exit status $status)"
        incr failed
    }
}

puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0}]
