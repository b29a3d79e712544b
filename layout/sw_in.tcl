#-------------------------------------------------------------------------------
# sw_in.tcl   input transmission gates, three sizes
#-------------------------------------------------------------------------------
# The N array places each cell mirrored about its vertical axis. With an even
# finger count both devices run drain, source, ..., drain about the centre,
# and the buses and the bot strap are centred, so the mirrored cell lies on
# itself and every finger keeps its orientation. The single fingers of
# sw_in_1 exchange drain and source sides under the mirror, which a
# transmission gate conducting both ways does not see.

source layout/draw.tcl

# Sizes from spice/sw_in.spice
#   cell        nmos w  nmos l  pmos w  pmos l  ng
set sizes {
    sw_in_1     1.15    0.45    1.0     0.4     1
    sw_in_4     3.9     0.45    3.9     0.4     2
    sw_in_16    15.6    0.45    15.6    0.4     12
}

foreach {cell wn ln wp lp ng} $sizes {
    set gate_n [device ${cell}_n sg13_hv_nmos $wn $ln $ng bottom]
    set gate_p [device ${cell}_p sg13_hv_pmos $wp $lp $ng top]
    load $cell -silent

    # Outline
    # The nmos sits at y = 0 with its gate bar below, the pmos above it in
    # the VDDH well with its gate bar on top, and the in bus between them.
    set finger_n [expr {$wn / $ng}]
    set finger_p [expr {$wp / $ng}]
    set xs_n     [strips $ln $ng]
    set xs_p     [strips $lp $ng]
    set edge     [expr {max([lindex $xs_n end], [lindex $xs_p end]) + 0.8}]
    set in_y0    [expr {$finger_n / 2 + 0.6}]
    set pmos_y   [expr {$in_y0 + 1.0 + $finger_p / 2}]
    lassign $gate_n on_y0 on_y1
    lassign $gate_p onb_y0 onb_y1
    set onb_y0   [expr {$pmos_y + $onb_y0}]
    set onb_y1   [expr {$pmos_y + $onb_y1}]

    # Devices
    place ${cell}_n 0 0
    place ${cell}_p 0 $pmos_y
    strip_pads $xs_n $finger_n 0
    strip_pads $xs_p $finger_p $pmos_y

    # Gate bars
    port_label on   m1 -$edge $on_y0 $edge $on_y1
    port_label on_b m1 -$edge $onb_y0 $edge $onb_y1

    # Buses
    set bus_x0 [expr {min([lindex $xs_n 0], [lindex $xs_p 0]) - 0.1}]
    set bus_x1 [expr {-$bus_x0}]
    set bot_y0 [expr {$on_y0 - 0.45}]
    set top_y0 [expr {$onb_y1 + 0.05}]
    port_label bot m2 $bus_x0 $bot_y0 $bus_x1 [expr {$bot_y0 + 0.4}]
    rect       m2     $bus_x0 $top_y0 $bus_x1 [expr {$top_y0 + 0.4}]
    port_label in  m2 $bus_x0 $in_y0  $bus_x1 [expr {$in_y0 + 0.4}]

    # Drain and source straps
    foreach {x_drain x_source} $xs_n {
        strap $x_drain $bot_y0 0
        if {$x_source ne ""} {
            strap $x_source 0 [expr {$in_y0 + 0.4}]
        }
    }
    foreach {x_drain x_source} $xs_p {
        strap $x_drain $pmos_y [expr {$top_y0 + 0.4}]
        if {$x_source ne ""} {
            strap $x_source $in_y0 $pmos_y
        }
    }

    # Both bot buses joined on Metal3 at the centre
    via2_at -0.13 [expr {$bot_y0 + 0.07}] 0.13 [expr {$bot_y0 + 0.33}]
    via2_at -0.13 [expr {$top_y0 + 0.07}] 0.13 [expr {$top_y0 + 0.33}]
    rect m3 -0.18 [expr {$bot_y0 + 0.02}] 0.18 [expr {$top_y0 + 0.38}]

    # Substrate tie and VDDH well
    set tie_y [expr {$bot_y0 - 0.5}]
    tie_row ptap -$edge $edge $tie_y
    port_label vss m1 -$edge [expr {$tie_y - 0.13}] $edge [expr {$tie_y + 0.13}]
    set well_tie_y [expr {$top_y0 + 0.9}]
    set well_x     [expr {$edge - 0.65}]
    tie_row ntap -$well_x $well_x $well_tie_y
    port_label vddh m1 -$well_x [expr {$well_tie_y - 0.13}] $well_x [expr {$well_tie_y + 0.13}]
    rect nwell -$edge [expr {$pmos_y - $finger_p / 2 - 0.62}] $edge [expr {$well_tie_y + 0.8}]

    write_cell $cell
}

quit -noprompt
