#-------------------------------------------------------------------------------
# ls_hv.tcl   latching level shifter to VDDH
#-------------------------------------------------------------------------------
# Each column is one device, or an nmos and a pmos sharing a gate, with the
# nmos row on the substrate tie and the pmos row in the VDDH well. Gates rise
# on Metal1 through the channel between the rows, drains reach it on Metal2,
# and a, ab and x1 run across it on Metal3. One shifter serves a group of both
# arrays, so the cell is never mirrored, and its gates run vertical like those
# of the switches.

source layout/draw.tcl

# Sizes from spice/ls_hv.spice
#   device  type  w (um)  l (um)  ng
set sizes {
    xnin    n     2.0     0.6     1
    xninb   n     2.0     0.6     1
    xguard  n     1.0     0.6     1
    xpa     p     0.4     1.0     1
    xpab    p     0.4     1.0     1
    xna     n     1.5     0.6     1
    xnab    n     1.5     0.6     1
    xp1     p     1.5     0.5     1
    xn1     n     0.8     0.6     1
    xpout   p     5.0     0.5     2
    xnout   n     2.7     0.6     1
}

# Columns, left to right
#   nmos    pmos    gate    drain
set columns {
    xnin    -       in      a
    xna     xpa     ab      a
    xnab    xpab    a       ab
    xninb   -       in_b    ab
    xguard  -       guard   ab
    xn1     xp1     ab      x1
    xnout   xpout   x1      out
}

# Channel rows from the top of the nmos row
#   gate contacts at 0.22, track row 1, drain joins, track row 2, pmos row
set row(a)     0.9
set row(x1)    0.9
set row(join)  1.6
set row(ab)    2.3
set pmos_y0    3.22

set cell ls_hv

# Devices
foreach {name type w l ng} $sizes {
    set kind [expr {$type eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
    set gate [expr {$type eq "n" ? "top" : "bottom"}]
    device ${cell}_$name $kind $w $l $ng $gate {viasrc 0}
    set size($name) [list $w $l $ng]
}
load $cell -silent

# Column positions
# A column is as wide as its widest device, with room for the gate via stack
# on its right.
set x 0
foreach {nmos pmos gate drain} $columns {
    set half 0.7
    foreach name [list $nmos $pmos] {
        if {$name eq "-"} continue
        lassign $size($name) w l ng
        set half [expr {max($half, $ng * ($l + 0.38) / 2 + 0.45)}]
    }
    set column_x($nmos) [expr {$x + $half}]
    set x [expr {$x + 2 * $half + 0.4}]
}
set left  0
set right [expr {$x - 0.4}]

# Devices and their drains
# The nmos row hangs from y = 0 and the pmos row stands on pmos_y0.
set nmos_low  0
set pmos_high $pmos_y0
foreach {nmos pmos gate drain} $columns {
    set x $column_x($nmos)
    set drains {}
    foreach name [list $nmos $pmos] side {n p} {
        if {$name eq "-"} continue
        lassign $size($name) w l ng
        set finger [expr {$w / $ng}]
        if {$side eq "n"} {
            set y [expr {-$finger / 2}]
            set nmos_low [expr {min($nmos_low, -$finger)}]
            set reach [expr {$pmos eq "-" ? $row($drain) + 0.2 : $row(join) + 0.15}]
        } else {
            set y [expr {$pmos_y0 + $finger / 2}]
            set pmos_high [expr {max($pmos_high, $pmos_y0 + $finger)}]
            set reach [expr {$row(join) - 0.15}]
        }
        place ${cell}_$name $x $y

        # A tie just below each narrow nmos widens the thick-oxide marker,
        # which is otherwise a band under the 0.86 um minimum when written
        # flat. The source strap passes over the tie and joins it to vss.
        if {$side eq "n" && $finger < 0.4} {
            tie_row ptap [expr {$x - 0.6}] [expr {$x + 0.6}] [expr {-$finger - 0.88}]
        }
        set xs {}
        foreach strip [strips $l $ng] {lappend xs [expr {$x + $strip}]}
        strip_pads $xs $finger $y
        foreach {x_drain x_source} $xs {
            strap $x_drain $y $reach
            lappend drains $x_drain $side
            if {$x_source ne ""} {lappend sources($side) $x_source $y}
        }
    }

    # Gate
    if {$pmos eq "-"} {
        port_label $gate m1 [expr {$x - 0.13}] 0.14 [expr {$x + 0.13}] 0.7
        lappend track_x($drain) [lindex $drains 0]
        continue
    }
    rect m1 [expr {$x - 0.13}] 0.14 [expr {$x + 0.13}] [expr {$pmos_y0 - 0.14}]
    rect m1 $x [expr {$row($gate) - 0.15}] [expr {$x + 0.7}] [expr {$row($gate) + 0.15}]
    via_stack [expr {$x + 0.55}] $row($gate)
    lappend track_x($gate) [expr {$x + 0.55}]

    # Drain join
    # The track is reached from the nmos drain below the join, or from the
    # pmos drain above it.
    set xs [lsort -real [dict keys $drains]]
    set x0 [expr {[lindex $xs 0] - 0.1}]
    set x1 [expr {[lindex $xs end] + 0.1}]
    set y0 [expr {$row(join) - 0.15}]
    set y1 [expr {$row(join) + 0.15}]
    if {$drain eq "out"} {
        port_label out m2 $x0 $y0 $x1 $y1
        continue
    }
    rect m2 $x0 $y0 $x1 $y1
    set from [expr {$row($drain) < $row(join) ? "n" : "p"}]
    foreach {x_drain side} $drains {
        if {$side eq $from} {
            lappend track_x($drain) $x_drain
            break
        }
    }
}

# Tracks
foreach net {a ab x1} {
    set xs [lsort -real $track_x($net)]
    foreach x $xs {
        via2_at [expr {$x - 0.1}] [expr {$row($net) - 0.1}] [expr {$x + 0.1}] [expr {$row($net) + 0.1}]
    }
    rect m3 [expr {[lindex $xs 0] - 0.15}] [expr {$row($net) - 0.15}] \
            [expr {[lindex $xs end] + 0.15}] [expr {$row($net) + 0.15}]
}

# Ties, sources and the VDDH well
set vss_y  [expr {$nmos_low - 1.0}]
set vddh_y [expr {$pmos_high + 1.0}]
tie_row ptap $left $right $vss_y
port_label vss m1 $left [expr {$vss_y - 0.13}] $right [expr {$vss_y + 0.13}]
set well_x0 [expr {$left + 0.65}]
set well_x1 [expr {$right - 0.65}]
tie_row ntap $well_x0 $well_x1 $vddh_y
port_label vddh m1 $well_x0 [expr {$vddh_y - 0.13}] $well_x1 [expr {$vddh_y + 0.13}]
rect nwell $left [expr {$pmos_y0 - 0.62}] $right [expr {$vddh_y + 0.8}]
foreach {x y} $sources(n) {
    rect m1 [expr {$x - 0.13}] $vss_y [expr {$x + 0.13}] $y
}
foreach {x y} $sources(p) {
    rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $vddh_y
}

write_cell $cell

quit -noprompt
