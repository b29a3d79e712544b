#-------------------------------------------------------------------------------
# rules.test   rules.py on small drawn layouts
#-------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set script [file join $root scripts rules.py]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set cases  [file join $root build tests rules_[pid]]

#-------------------------------------------------------------------------------
# Case layouts
#-------------------------------------------------------------------------------

set names {lu_near lu_far lu_well m1e_pass m1e_fail m2e_pass m2e_fail m2e_narrow
           m2e_short m3f_pass m3f_fail tm2_pass tm2_fail}

proc build_cases {} {
    global env here python cases names
    if {[auto_execok magic] eq ""} {
        error "magic is not on PATH"
    }
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    if {[catch {exec $python -c "import klayout.db" 2>@1} message]} {
        error "$python has no klayout module: $message"
    }

    # Magic writes every case into its working folder
    file mkdir $cases
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set start [pwd]
    cd $cases
    set status [catch {
        exec magic -dnull -noconsole -rcfile $rcfile [file join $here cases rules_cases.tcl] \
            < /dev/null 2>@1
    } log]
    cd $start
    if {$status || [regexp -line {^Error} $log]} {
        error "magic failed: $log"
    }
    foreach name $names {
        if {![file exists [file join $cases $name.gds]]} {
            error "magic wrote no $name.gds: $log"
        }
    }
}

# A missing tool leaves build_error set, and every test then fails on it
set build_error ""
if {[catch build_cases message]} {
    set build_error $message
}

#-------------------------------------------------------------------------------
# Helpers
#-------------------------------------------------------------------------------

proc case {name} {
    return [file join $::cases $name.gds]
}

# Exit code and output of one run
proc rules {args} {
    if {$::build_error ne ""} {
        error "cases not built: $::build_error"
    }
    if {[catch {exec $::python $::script {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $output
        }
        regsub {\nchild process exited abnormally$} $output {} output
        return [list $code $output]
    }
    return [list 0 $output]
}

proc figure {output cell rule} {
    if {![regexp -line "^$cell [string map {. \\.} $rule] worst_\\w+ = (\\S+) limit" $output -> value]} {
        error "no $rule line for $cell in: $output"
    }
    return $value
}

proc violations {output} {
    if {![regexp -line {^violations = (\d+)$} $output -> count]} {
        error "no violations line in: $output"
    }
    return $count
}

# Exit code, figure and violation count of one case
proc measure {name rule} {
    lassign [rules [case $name]] code output
    return [list $code [figure $output $name $rule] [violations $output]]
}

test tools {Magic and the klayout module are found and the cases are drawn} -body {
    set build_error
} -result {}

#-------------------------------------------------------------------------------
# LU.b
#-------------------------------------------------------------------------------

test lu-near {N+ reaching 19.9 um from the tie passes} -body {
    measure lu_near LU.b
} -result {0 19.900 0}

test lu-far {N+ reaching 20.1 um from the tie fails} -body {
    measure lu_far LU.b
} -result {1 20.100 1}

test lu-well {N+ inside a well is not counted} -body {
    measure lu_well LU.b
} -result {0 19.900 0}

test lu-no-nplus {a cell without N+ has no LU.b figure} -body {
    measure m2e_pass LU.b
} -result {0 none 0}

#-------------------------------------------------------------------------------
# Wide-metal spacing
#-------------------------------------------------------------------------------

test m1e-pass {Metal1 0.4 um lines 0.23 um apart pass} -body {
    measure m1e_pass M1.e
} -result {0 0.230 0}

test m1e-fail {Metal1 0.4 um lines 0.21 um apart fail} -body {
    measure m1e_fail M1.e
} -result {1 0.210 1}

test m2e-pass {Metal2 0.5 um lines 0.25 um apart pass} -body {
    measure m2e_pass Mn.e
} -result {0 0.250 0}

test m2e-fail {Metal2 0.5 um lines 0.23 um apart fail} -body {
    measure m2e_fail Mn.e
} -result {1 0.230 1}

test m2e-narrow {Metal2 lines exactly 0.39 um wide are not wide} -body {
    measure m2e_narrow Mn.e
} -result {0 none 0}

test m2e-short {a parallel run of exactly 1 um is not counted} -body {
    measure m2e_short Mn.e
} -result {0 none 0}

test m3f-pass {Metal3 10.5 um lines 0.61 um apart pass} -body {
    measure m3f_pass Mn.f
} -result {0 0.610 0}

test m3f-fail {Metal3 10.5 um lines 0.59 um apart fail} -body {
    measure m3f_fail Mn.f
} -result {1 0.590 1}

test tm2-pass {TopMetal2 6 um lines 5.05 um apart over 60 um pass} -body {
    measure tm2_pass TM2.bR
} -result {0 5.050 0}

test tm2-fail {TopMetal2 6 um lines 4.95 um apart over 60 um fail} -body {
    measure tm2_fail TM2.bR
} -result {1 4.950 1}

test several-cells {violations add up over the cells of one run} -body {
    lassign [rules {*}[lmap name $names {case $name}]] code output
    list $code [violations $output] [llength [regexp -all -inline -line {^\S+ \S+ worst_} $output]]
} -result [list 1 5 [expr {6 * [llength $names]}]]

#-------------------------------------------------------------------------------
# Inputs that must fail
#-------------------------------------------------------------------------------

test missing-file {a missing GDS fails} -body {
    rules [file join $cases absent.gds]
} -match glob -result {2 {rules: cannot read *absent.gds: no such file}}

test garbled-file {a file that is no layout fails} -setup {
    set path [file join $cases garbled.gds]
    set handle [open $path w]
    puts $handle "lu_near 1/0 0 0 10 10"
    close $handle
} -body {
    rules $path
} -match glob -result {2 {rules: cannot read *garbled.gds: *}}

test truncated-file {a GDS cut short fails} -setup {
    set handle [open [case lu_near] rb]
    set data [read $handle]
    close $handle
    set path [file join $cases truncated.gds]
    set handle [open $path wb]
    puts -nonewline $handle [string range $data 0 [expr {[string length $data] / 2}]]
    close $handle
} -body {
    rules $path
} -match glob -result {2 {rules: cannot read *truncated.gds: *end-of-file*}}

test missing-cell {a file without its named cell fails} -setup {
    file copy -force [case lu_near] [file join $cases other.gds]
} -body {
    rules [file join $cases other.gds]
} -match glob -result {2 {rules: cell other not found in *other.gds}}

test error-after-clean {a bad file after a clean one still fails} -body {
    lassign [rules [case lu_near] [file join $cases absent.gds]] code output
    list $code [regexp -line {^violations} $output]
} -result {2 0}

test garbled-map {a layer map that is not XML fails} -setup {
    set path [file join $cases garbled.lyp]
    set handle [open $path w]
    puts $handle "<layer-properties><properties><name>Metal1.drawing</name>"
    close $handle
} -body {
    rules --layers $path [case lu_near]
} -match glob -result {2 {rules: cannot read layer map *garbled.lyp: *}}

test short-map {a layer map without the needed layers fails} -setup {
    set path [file join $cases short.lyp]
    set handle [open $path w]
    puts $handle "<layer-properties><properties><name>Metal1.drawing</name><source>8/0</source></properties></layer-properties>"
    close $handle
} -body {
    rules --layers $path [case lu_near]
} -match glob -result {2 {rules: layer map *short.lyp lacks Activ.drawing, *}}

test missing-map {a missing layer map fails} -body {
    rules --layers [file join $cases absent.lyp] [case lu_near]
} -match glob -result {2 {rules: cannot read layer map *absent.lyp: *}}

file delete -force $cases
cleanupTests
