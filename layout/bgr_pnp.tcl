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

        # base tied to collector
        foreach {x1 y1 x2 y2} {
            0.625 0.625 0.945 6.075
            5.755 0.625 6.075 6.075
            0.945 0.625 5.755 0.945
            0.945 5.755 5.755 6.075
        } {
            paint_box li [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
        }

        # dummy emitter tied to base
        if {!$inner} {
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

# ports
label_box ea metal3 1 [expr {$middle - $half}] [expr {$far - $wire}] [expr {$middle + $half}] $far
label_box eb metal2 2 [expr {$middle - $half}] $ring_outer [expr {$middle + $half}] [expr {$ring_outer + $wire}]
label_box vss metal1 3 $ring_outer $ring_outer $far [expr {$ring_outer + 1.0}]

# output
# Write the GDS before the DRC run, which changes Magic's GDS output.
cellname filepath $cell $out_dir
save $cell
gds write $out_dir/$cell.gds

check_drc
quit -noprompt
