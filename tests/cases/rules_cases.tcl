#-------------------------------------------------------------------------------
# rules_cases.tcl   small layouts for the rules.py tests
#-------------------------------------------------------------------------------
# Each case is written to CASE.gds in the current folder. Coordinates are in um.

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# LU.b
# A 10 um tie with a 2 um square of N+ above it, whose far edge sets the distance.
proc lu_case {cell far} {
    load $cell -silent
    rect psd 0 0 10 0.5
    rect ndiff 4 [expr {0.5 + $far - 2}] 6 [expr {0.5 + $far}]
}

lu_case lu_near 19.9
gds write lu_near

lu_case lu_far 20.1
gds write lu_far

# Second N+ square, 40 um out but inside a well
lu_case lu_well 19.9
rect nwell 0 35 10 45
rect ndiff 4 39 6 41
gds write lu_well

# Wide-metal spacing
# Two lines of one width side by side, the upper one space above the lower.
proc line_pair {cell layer width run space} {
    load $cell -silent
    rect $layer 0 0 $run $width
    rect $layer 0 [expr {$width + $space}] $run [expr {2 * $width + $space}]
    gds write $cell
}

#   cell          layer  width  run    space
set pairs {
    m1e_pass      m1     0.4    2      0.23
    m1e_fail      m1     0.4    2      0.21
    m2e_pass      m2     0.5    2      0.25
    m2e_fail      m2     0.5    2      0.23
    m2e_narrow    m2     0.39   2      0.22
    m2e_short     m2     0.5    1      0.23
    m3f_pass      m3     10.5   12     0.61
    m3f_fail      m3     10.5   12     0.59
    tm2_pass      m7     6      60     5.05
    tm2_fail      m7     6      60     4.95
}
foreach {cell layer width run space} $pairs {
    line_pair $cell $layer $width $run $space
}

quit -noprompt
