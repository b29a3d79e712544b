#-------------------------------------------------------------------------------
# draw.tcl   shared drawing steps of the switch cells
#-------------------------------------------------------------------------------
# Coordinates are in um. Every device is drawn by the kit's generator into its
# own subcell, centred on the origin, and placed in the cell being drawn.

# Plain shapes
proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc port_label {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
}

# One device from the kit's generator
# The finger width is the schematic's total width over ng. Gate vias are left
# out so that the drain and source straps can cross the gate bar on Metal2.
# The generator centres the bounding box, gate contacts included, so the
# diffusion centre is measured here and placement refers to it. Returns the
# y range of the gate contacts (top, bottom or both) from the diffusion centre.
proc device {cell kind w l ng {gate top} {extra {}}} {
    load $cell -silent
    box values 0 0 0 0
    set params [dict create w [expr {$w / $ng}] l $l nf $ng doports 0 guard 0 \
                    conn_gates 1 viagate 0 topc [expr {$gate ne "bottom"}] \
                    botc [expr {$gate ne "top"}]]
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $params $extra]

    box values -100 -100 100 100
    select clear
    select area [expr {[string match *pmos $kind] ? "hvpdc" : "hvndc"}]
    set diff [select bbox]
    select clear
    select area pc
    set poly [select bbox]
    select clear
    set centre [expr {([lindex $diff 1] + [lindex $diff 3]) / 2.0}]
    set ::device_y($cell) $centre
    return [list [expr {[lindex $poly 1] - $centre}] [expr {[lindex $poly 3] - $centre}]]
}

# Diffusion centre at x y
proc place {cell x y} {
    box values $x $y $x $y
    getcell $cell child 0 $::device_y($cell) parent $x $y
}

# Contact strip x positions, drain first at the left
proc strips {l ng} {
    set pitch [expr {$l + 0.38}]
    set list {}
    for {set k 0} {$k <= $ng} {incr k} {
        lappend list [expr {($k - $ng / 2.0) * $pitch}]
    }
    return $list
}

# Metal1 pad on every strip, to meet the Metal1 area rule on narrow fingers
proc strip_pads {xs finger y} {
    set half_h [expr {max($finger - 0.14, 0.16) / 2}]
    set half_w [expr {max(0.32, 0.1 / (2 * $half_h)) / 2}]
    foreach x $xs {
        rect m1 [expr {$x - $half_w}] [expr {$y - $half_h}] [expr {$x + $half_w}] [expr {$y + $half_h}]
    }
}

# Metal2 strap of one strip
proc strap {x y0 y1} {
    rect m2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
}

# Via stacks on a box
proc via1_at {x0 y0 x1 y1} {
    rect via1 $x0 $y0 $x1 $y1
    rect m1 [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
    rect m2 [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
}

proc via2_at {x0 y0 x1 y1} {
    rect via2 $x0 $y0 $x1 $y1
    rect m2 [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
    rect m3 [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
}

# Metal1 to Metal3 at one point, Metal2 long enough for its area rule
proc via_stack {x y} {
    set x0 [expr {$x - 0.1}]
    set y0 [expr {$y - 0.1}]
    set x1 [expr {$x + 0.1}]
    set y1 [expr {$y + 0.1}]
    via1_at $x0 $y0 $x1 $y1
    via2_at $x0 $y0 $x1 $y1
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

# Substrate and well ties
# A tie row is a strip of tap diffusion with one long contact and Metal1 over it.
proc tie_row {type x0 x1 yc} {
    if {$type eq "ptap"} {
        set diff hvpsd
        set cont hvpsc
    } else {
        set diff hvnsd
        set cont hvnsc
    }
    rect $diff $x0 [expr {$yc - 0.18}] $x1 [expr {$yc + 0.18}]
    rect $cont [expr {$x0 + 0.07}] [expr {$yc - 0.08}] [expr {$x1 - 0.07}] [expr {$yc + 0.08}]
    rect m1 [expr {$x0 + 0.02}] [expr {$yc - 0.13}] [expr {$x1 - 0.02}] [expr {$yc + 0.13}]
}

# Output
# The cell is written flat. Hierarchical output makes Magic grow the thick
# oxide of parent and child apart where two devices sit close.
proc write_cell {cell} {
    file mkdir build/layout
    cellname rename $cell ${cell}_drawn
    flatten $cell
    load $cell -silent
    gds write build/layout/$cell.gds
}
