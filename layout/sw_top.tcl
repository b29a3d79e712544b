#-------------------------------------------------------------------------------
# sw_top.tcl   top-plate reset and shorting switch
#-------------------------------------------------------------------------------
# The three devices share one diffusion of six fingers whose strips run
# vcmb, top_n, top_p, vcmb, top_n, top_p, vcmb. Turned by 180 degrees the
# cell is itself with top_p and top_n exchanged, buses included, so both top
# plates see the same devices and wiring. The cell is placed once, between
# the arrays, and never mirrored.

source layout/draw.tcl

# Sizes from spice/sw_top.spice, equal for the three devices
set w  2.0
set l  0.45
set ng 2

set cell sw_top
set fingers [expr {3 * $ng}]
set gate [device ${cell}_n sg13_hv_nmos [expr {3 * $w}] $l $fingers both]
load $cell -silent
place ${cell}_n 0 0

# Outline
set finger [expr {$w / $ng}]
set xs     [strips $l $fingers]
set edge   [expr {[lindex $xs end] + 0.8}]
lassign $gate gate_y0 gate_y1
strip_pads $xs $finger 0

# Gate bars above and below, joined at both ends
port_label on m1 -$edge $gate_y0 $edge [expr {$gate_y0 + 0.16}]
rect m1 -$edge [expr {$gate_y1 - 0.16}] $edge $gate_y1
rect m1 -$edge $gate_y0 [expr {0.3 - $edge}] $gate_y1
rect m1 [expr {$edge - 0.3}] $gate_y0 $edge $gate_y1

# Top plates on Metal2 below and above, VCMB on Metal3 over the fingers
set bus_x0 [expr {[lindex $xs 0] - 0.1}]
set bus_x1 [expr {[lindex $xs end] + 0.1}]
set p_y0   [expr {$gate_y0 - 0.45}]
set n_y0   [expr {$gate_y1 + 0.05}]
port_label top_p m2 $bus_x0 $p_y0 $bus_x1 [expr {$p_y0 + 0.4}]
port_label top_n m2 $bus_x0 $n_y0 $bus_x1 [expr {$n_y0 + 0.4}]
port_label vcmb  m3 $bus_x0 -0.2 $bus_x1 0.2
foreach x $xs net {vcmb top_n top_p vcmb top_n top_p vcmb} {
    switch $net {
        top_p {strap $x $p_y0 0}
        top_n {strap $x 0 [expr {$n_y0 + 0.4}]}
        vcmb  {via2_at [expr {$x - 0.13}] -0.13 [expr {$x + 0.13}] 0.13}
    }
}

# Substrate ties below and above
set tie_y [expr {$p_y0 - 0.5}]
tie_row ptap -$edge $edge $tie_y
port_label vss m1 -$edge [expr {$tie_y - 0.13}] $edge [expr {$tie_y + 0.13}]
set tie_y [expr {$n_y0 + 0.9}]
tie_row ptap -$edge $edge $tie_y
port_label vss m1 -$edge [expr {$tie_y - 0.13}] $edge [expr {$tie_y + 0.13}]

write_cell $cell

quit -noprompt
