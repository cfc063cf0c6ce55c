set cell bgr_pnp
source [file join [file dirname [file normalize [info script]]] common.tcl]

# The generator's cells overlap by 0.26 um so that neighbouring collector rings merge.
set pitch 6.44
set emitter_offset 3.35

drc off
cellname create $cell
load $cell
select top cell

# common-centroid array
# The outer ring of the 5x5 holds dummies, so every Q2 unit sees a unit on each side as Q1 does.
set outer 0
set dummy 0
for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 5} {incr column} {
        set inner [expr {$row >= 1 && $row <= 3 && $column >= 1 && $column <= 3}]
        if {!$inner} {
            set name QD_$dummy
            incr dummy
        } elseif {$row == 2 && $column == 2} {
            set name Q1
        } else {
            set name Q2_$outer
            incr outer
        }
        set x [expr {$column * $pitch}]
        set y [expr {$row * $pitch}]
        box [um $x] [um $y] [um $x] [um $y]
        if {[catch {magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 $name} message]} {
            fail "generator failed for $name: $message"
        }
        select clear

        # dummy base tied to collector, emitter tied to base
        if {!$inner} {
            foreach {x1 y1 x2 y2} {
                0.625 0.625 0.945 6.075
                5.755 0.625 6.075 6.075
                0.945 0.625 5.755 0.945
                0.945 5.755 5.755 6.075
            } {
                paint_box li [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
            }
            foreach {x1 y1 x2 y2} {
                1.2 3.0 1.7 3.7
                5.0 3.0 5.5 3.7
            } {
                paint_box li [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
            }
        }
    }
}
set array_size [expr {4 * $pitch + 6.7}]

# guard ring
# The li band reaches over the outer collector rings, which carry no metal of their own.
set ring_outer -1.6
set far [expr {$array_size - $ring_outer}]
ring {psubdiff metal1} $ring_outer $ring_outer $far $far 1.0
ring li $ring_outer $ring_outer $far $far 2.0
ring {psc mcon} [expr {$ring_outer + 0.3}] [expr {$ring_outer + 0.3}] [expr {$far - 0.3}] [expr {$far - 0.3}] 0.4

# emitter contacts
set wire 1.2
set half [expr {$wire / 2.0}]
set via_half 0.4
for {set row 1} {$row <= 3} {incr row} {
    for {set column 1} {$column <= 3} {incr column} {
        set x [expr {$column * $pitch + $emitter_offset}]
        set y [expr {$row * $pitch + $emitter_offset}]
        paint_box metal2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        paint_box via1 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}]
    }
}

# eb loop through the outer emitters
set low [expr {$pitch + $emitter_offset}]
set high [expr {3 * $pitch + $emitter_offset}]
paint_box metal2 [expr {$low - $half}] [expr {$low - $half}] [expr {$high + $half}] [expr {$low + $half}]
paint_box metal2 [expr {$low - $half}] [expr {$high - $half}] [expr {$high + $half}] [expr {$high + $half}]
paint_box metal2 [expr {$low - $half}] [expr {$low - $half}] [expr {$low + $half}] [expr {$high + $half}]
paint_box metal2 [expr {$high - $half}] [expr {$low - $half}] [expr {$high + $half}] [expr {$high + $half}]

# eb out at the bottom
set middle [expr {2 * $pitch + $emitter_offset}]
paint_box metal2 [expr {$middle - $half}] $ring_outer [expr {$middle + $half}] [expr {$low + $half}]

# ea out at the top
paint_box metal3 [expr {$middle - $half}] [expr {$middle - $half}] [expr {$middle + $half}] $far
paint_box via2 [expr {$middle - $via_half}] [expr {$middle - $via_half}] [expr {$middle + $via_half}] [expr {$middle + $via_half}]

# base contacts
# The mcon cuts sit in the gaps between the base ring's licon cuts.
proc base_contacts {x y side} {
    foreach offset {1.82 2.27 2.72 3.17 3.62 4.07 4.52 4.97} {
        switch $side {
            bottom {set cx [expr {$x + $offset - 0.08}]; set cy [expr {$y + 1.125}]}
            left {set cx [expr {$x + 1.125}]; set cy [expr {$y + $offset}]}
            right {set cx [expr {$x + 5.575}]; set cy [expr {$y + $offset}]}
        }
        paint_box mcon [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
    }
}

# bb loop in metal1 over the Q2 base rings, clear of Q1
set ring_in 0.945
set ring_out 1.305
set first [expr {$pitch + $ring_in}]
set last [expr {3 * $pitch + 5.755}]
foreach row {1 3} {
    set y [expr {$row * $pitch}]
    paint_box metal1 $first [expr {$y + $ring_in}] $last [expr {$y + $ring_out}]
    foreach column {1 2 3} {
        base_contacts [expr {$column * $pitch}] $y bottom
    }
}
set bb_left [expr {$pitch + $ring_in}]
set bb_right [expr {3 * $pitch + 5.395}]
paint_box metal1 $bb_left $first [expr {$bb_left + 0.36}] [expr {3 * $pitch + $ring_out}]
paint_box metal1 $bb_right $first [expr {$bb_right + 0.36}] [expr {3 * $pitch + $ring_out}]
base_contacts $pitch [expr {2 * $pitch}] left
base_contacts [expr {3 * $pitch}] [expr {2 * $pitch}] right

# ba on the right side of Q1's base ring
set q1 [expr {2 * $pitch}]
set ba_x [expr {$q1 + 5.575}]
paint_box metal1 [expr {$q1 + 5.395}] [expr {$q1 + 1.6}] [expr {$q1 + 5.755}] [expr {$q1 + 5.2}]
base_contacts $q1 $q1 right

proc via {type x y} {
    set pads [dict get {via1 {metal1 metal2} stack {metal1 metal2 metal3}} $type]
    foreach layer $pads {
        paint_box $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    set cuts [expr {$type eq "stack" ? {via1 via2} : $type}]
    foreach cut $cuts {
        paint_box $cut [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# base resistors, right of the array, their lower ends on the vss ring
# The generator centres the pair on its origin, each body 0.415 um off the centre line.
set rb_x [expr {$far + 2.5}]
set rb_y [expr {$ring_outer + 12.05}]
box [um $rb_x] [um $rb_y] [um $rb_x] [um $rb_y]
if {[catch {magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 XRB l 20 nx 2 guard 1} message]} {
    fail "generator failed for XRB: $message"
}
select cell XRB
set bounds [box values]
set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) * 0.005}]
set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) * 0.005}]
move to [um [expr {$rb_x - $width / 2.0}]] [um [expr {$rb_y - $height / 2.0}]]
select clear
paint_box metal1 [expr {$far - 1.0}] $ring_outer [expr {$rb_x + 0.54}] [expr {$ring_outer + 0.6}]
paint_box li [expr {$far - 0.5}] [expr {$rb_y - 1.0}] [expr {$rb_x - 1.07}] [expr {$rb_y + 1.0}]

# ba to the left resistor in metal3
set ra_x [expr {$rb_x - 0.415}]
set rb_right [expr {$rb_x + 0.415}]
set ba_y [expr {$q1 + 2.27}]
via stack $ba_x $ba_y
paint_box metal3 [expr {$ba_x - 0.3}] [expr {$ba_y - 0.3}] [expr {$ra_x + 0.3}] [expr {$ba_y + 0.3}]
set ra_top [expr {$rb_y + 12.55}]
paint_box metal3 [expr {$ra_x - 0.3}] [expr {$ba_y - 0.3}] [expr {$ra_x + 0.3}] [expr {$ra_top + 0.3}]
paint_box metal1 [expr {$ra_x - 0.125}] [expr {$rb_y + 11.9}] [expr {$ra_x + 0.125}] $ra_top
via stack $ra_x $ra_top

# bb to the right resistor in metal2
set bb_x [expr {$bb_right + 0.18}]
set bb_y [expr {3 * $pitch + 0.5}]
set rb_top [expr {$ra_top + 1.2}]
via via1 $bb_x $bb_y
paint_box metal2 [expr {$bb_x - 0.3}] [expr {$bb_y - 0.3}] [expr {$bb_x + 0.3}] [expr {$rb_top + 0.3}]
paint_box metal2 [expr {$bb_x - 0.3}] [expr {$rb_top - 0.3}] [expr {$rb_right + 0.3}] [expr {$rb_top + 0.3}]
paint_box metal1 [expr {$rb_right - 0.125}] [expr {$rb_y + 11.9}] [expr {$rb_right + 0.125}] $rb_top
via via1 $rb_right $rb_top

# ports
label_box ea metal3 1 [expr {$middle - $half}] [expr {$far - $wire}] [expr {$middle + $half}] $far
label_box eb metal2 2 [expr {$middle - $half}] $ring_outer [expr {$middle + $half}] [expr {$ring_outer + $wire}]
label_box vss metal1 3 $ring_outer $ring_outer $far [expr {$ring_outer + 1.0}]

# output
# Write the GDS before the DRC run, which changes Magic's GDS output.
foreach name [concat $cell [cellname list children $cell]] {
    if {[string match sky130_fd_pr__res_high_po_* $name]} {cellname filepath $name $out_dir}
}
cellname filepath $cell $out_dir
writeall force $cell
gds write $out_dir/$cell.gds

check_drc
quit -noprompt
