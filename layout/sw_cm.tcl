#-------------------------------------------------------------------------------
# sw_cm.tcl   range-select switches to VCMB, three sizes
#-------------------------------------------------------------------------------
# The N array places each cell mirrored about its vertical axis. With an even
# finger count the strips run drain, source, ..., drain and the buses are
# centred, so the mirrored cell lies on itself and every finger keeps its
# orientation. The single finger of sw_cm_1 exchanges drain and source sides
# under the mirror, which a pass switch conducting both ways does not see.

source layout/draw.tcl

# Sizes from spice/sw_cm.spice
#   cell        w (um)  l (um)  ng
set sizes {
    sw_cm_1     0.4     0.45    1
    sw_cm_4     1.6     0.45    2
    sw_cm_16    6.4     0.45    8
}

foreach {cell w l ng} $sizes {
    set gate [device ${cell}_n sg13_hv_nmos $w $l $ng top]
    load $cell -silent
    place ${cell}_n 0 0

    # Outline
    set finger [expr {$w / $ng}]
    set xs     [strips $l $ng]
    set edge   [expr {[lindex $xs end] + 0.6}]
    lassign $gate gate_y0 gate_y1
    strip_pads $xs $finger 0

    # Gate bar
    port_label on m1 -$edge $gate_y0 $edge $gate_y1

    # Drain bus below, source bus above
    set bot_y0  [expr {-$finger / 2 - 0.7}]
    set vcmb_y0 [expr {$gate_y1 + 0.3}]
    set bus_x0  [expr {[lindex $xs 0] - 0.1}]
    set bus_x1  [expr {[lindex $xs end] + 0.1}]
    port_label bot  m2 $bus_x0 $bot_y0 $bus_x1 [expr {$bot_y0 + 0.4}]
    port_label vcmb m2 $bus_x0 $vcmb_y0 $bus_x1 [expr {$vcmb_y0 + 0.4}]
    foreach {x_drain x_source} $xs {
        strap $x_drain $bot_y0 0
        if {$x_source ne ""} {
            strap $x_source 0 [expr {$vcmb_y0 + 0.4}]
        }
    }

    # Substrate tie
    set tie_y [expr {$bot_y0 - 0.5}]
    tie_row ptap -$edge $edge $tie_y
    port_label vss m1 -$edge [expr {$tie_y - 0.13}] $edge [expr {$tie_y + 0.13}]

    write_cell $cell
}

quit -noprompt
