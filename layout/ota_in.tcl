set cell ota_in
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc via {type x y} {
    set pads [dict get {via1 {metal1 metal2} via2 {metal2 metal3} stack {metal1 metal2 metal3}} $type]
    foreach layer $pads {
        paint_box $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    set cuts [expr {$type eq "stack" ? {via1 via2} : $type}]
    foreach cut $cuts {
        paint_box $cut [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# The generator's cells are centred on their origin, so the bounding box centre is the device centre.
proc place {device name x y rotation args} {
    box 0um 0um 0um 0um
    if {[catch {magic::gencell sky130::$device $name {*}$args} message]} {
        fail "generator failed for $name: $message"
    }
    select cell $name
    if {$rotation != 0} {
        rotate $rotation
    }
    set bounds [box values]
    set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) * 0.005}]
    set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) * 0.005}]
    move to [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]]
    select clear
}

set wire 0.6
set half [expr {$wire / 2.0}]
proc horizontal {layer x1 x2 y} {
    global half
    paint_box $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}
proc vertical {layer x y1 y2} {
    global half
    paint_box $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# floorplan
# The 240 um resistors set the width, so they lie along the bottom under the transistors.
set resistor_x 124.0
set resistor_y 3.5
set quad_x 100.0
set quad_y 32.5
set load_x 216.0
set load_y [expr {$quad_y + 12.0}]
set top [expr {$quad_y + 30.5}]

set input_pitch 16.5
set row_offset 11.0
set load_pitch 10.0

drc off
cellname create $cell
load $cell
select top cell

# input quad
set upper [expr {$quad_y + $row_offset}]
set lower [expr {$quad_y - $row_offset}]
set left [expr {$quad_x - $input_pitch}]
set right [expr {$quad_x + $input_pitch}]
set input {w 20 l 10 nf 3 guard 0}
place sky130_fd_pr__nfet_01v8_lvt XA1 $left $upper 0 {*}$input
place sky130_fd_pr__nfet_01v8_lvt XB1 $right $upper 0 {*}$input
place sky130_fd_pr__nfet_01v8_lvt XB2 $left $lower 0 {*}$input
place sky130_fd_pr__nfet_01v8_lvt XA2 $right $lower 0 {*}$input

# load row, dummies at both ends and the halves in ABBA order
set load {w 16 l 8 nf 1 guard 0}
set load_names {XLD1 XL1A XL2A XL2B XL1B XLD2}
set load_slots {}
foreach name $load_names index {-2.5 -1.5 -0.5 0.5 1.5 2.5} {
    set centre [expr {$load_x + $index * $load_pitch}]
    lappend load_slots $centre
    place sky130_fd_pr__pfet_01v8_lvt $name $centre $load_y 0 {*}$load
}
lassign $load_slots dummy_left l1a l2a l2b l1b dummy_right

# degeneration resistors
place sky130_fd_pr__res_high_po_0p35 XRL $resistor_x $resistor_y 90 l 240 nx 2

# input rows
# Strip and gate pad offsets are where the generator draws them for these sizes.
set input_strips {-15.435 -5.145 5.145 15.435}
set bar_span 32.3
foreach row [list $upper $lower] {
    foreach offset {2.5 0 -2.5} {
        horizontal metal2 [expr {$quad_x - $bar_span}] [expr {$quad_x + $bar_span}] [expr {$row + $offset}]
    }
}
foreach {centre row drain} [list $left $upper 0 $right $upper -2.5 $left $lower -2.5 $right $lower 0] {
    foreach strip $input_strips kind {source drain source drain} {
        set offset [expr {$kind eq "source" ? 2.5 : $drain}]
        via via1 [expr {$centre + $strip}] [expr {$row + $offset}]
    }
}

# input gates, upper row up and lower row down
foreach centre [list $left $right] {
    paint_box metal1 [expr {$centre - 15.27}] [expr {$upper + 10.16}] [expr {$centre + 15.27}] [expr {$upper + 10.9}]
    paint_box metal1 [expr {$centre - 15.27}] [expr {$lower - 10.9}] [expr {$centre + 15.27}] [expr {$lower - 10.16}]
}
set near 11.7
set far 12.9
vertical metal1 $left [expr {$upper + 10.16}] [expr {$upper + $near + $half}]
vertical metal1 $right [expr {$upper + 10.16}] [expr {$upper + $far + $half}]
vertical metal1 $left [expr {$lower - $far - $half}] [expr {$lower - 10.16}]
vertical metal1 $right [expr {$lower - $near - $half}] [expr {$lower - 10.16}]
via via1 $left [expr {$upper + $near}]
via via1 $right [expr {$upper + $far}]
via via1 $left [expr {$lower - $far}]
via via1 $right [expr {$lower - $near}]

set inp_x [expr {$quad_x - 3.0}]
set x_x [expr {$quad_x - 1.5}]
set tail_x $quad_x
set d_x [expr {$quad_x + 1.5}]
set inn_x [expr {$quad_x + 3.0}]
horizontal metal2 [expr {$left - $half}] [expr {$inp_x + $half}] [expr {$upper + $near}]
horizontal metal2 [expr {$inn_x - $half}] [expr {$right + $half}] [expr {$upper + $far}]
horizontal metal2 [expr {$inp_x - $half}] [expr {$right + $half}] [expr {$lower - $near}]
horizontal metal2 [expr {$left - $half}] [expr {$inn_x + $half}] [expr {$lower - $far}]

# load bars
# Each load strip drops a via on its own bar, with d on top, then s1, s2 and x.
set load_strip 4.145
set d_y [expr {$load_y + 4.5}]
set s1_y [expr {$load_y + 1.5}]
set s2_y [expr {$load_y - 1.5}]
set x_y [expr {$load_y - 4.5}]
foreach {centre source drain} [list $l1a $s1_y $d_y $l2a $s2_y $x_y $l2b $s2_y $x_y $l1b $s1_y $d_y] {
    via via1 [expr {$centre - $load_strip}] $source
    via via1 [expr {$centre + $load_strip}] $drain
}

# load gates tied to d
set gate_bottom [expr {$load_y + 8.205}]
set gate_top [expr {$load_y + 8.9}]
paint_box metal1 [expr {$l1a - 3.98}] $gate_bottom [expr {$l1b + 3.98}] $gate_top
set gate_via [expr {$load_y + 8.6}]
via via1 $load_x $gate_via
vertical metal2 $load_x [expr {$d_y - $half}] [expr {$gate_via + $half}]

# dummies tied to their strips and to the well ring
foreach centre [list $dummy_left $dummy_right] {
    paint_box metal1 [expr {$centre - 4.26}] [expr {$load_y + 7.94}] [expr {$centre + 4.26}] [expr {$load_y + 8.435}]
}

# d and x to the quad
set x_route [expr {$load_y + 6.5}]
set x_turn 160.0
horizontal metal2 [expr {$d_x - $half}] [expr {$l1b + $load_strip + $half}] $d_y
horizontal metal2 [expr {$x_x - $half}] [expr {$x_turn + $half}] $x_route
via via2 $x_turn $x_route
vertical metal3 $x_turn [expr {$x_y - $half}] [expr {$x_route + $half}]
via via2 $x_turn $x_y
horizontal metal2 [expr {$x_turn - $half}] [expr {$l2b + $load_strip + $half}] $x_y

# trunks
vertical metal3 $inp_x [expr {$lower - $far - $half}] $top
vertical metal3 $x_x [expr {$lower - $half}] $top
vertical metal3 $tail_x [expr {$lower + 2.5 - $half}] $top
vertical metal3 $d_x [expr {$lower - 2.5 - $half}] [expr {$d_y + $half}]
vertical metal3 $inn_x [expr {$lower - $far - $half}] $top
foreach row [list $upper $lower] {
    via via2 $x_x $row
    via via2 $tail_x [expr {$row + 2.5}]
    via via2 $d_x [expr {$row - 2.5}]
}
via via2 $inp_x [expr {$upper + $near}]
via via2 $inp_x [expr {$lower - $near}]
via via2 $inn_x [expr {$upper + $far}]
via via2 $inn_x [expr {$lower - $far}]
via via2 $x_x $x_route
via via2 $d_x $d_y

# resistor ends
# Each end pad is widened away from its neighbour so that it holds a via.
set resistor_end [expr {$resistor_x + 119.945}]
set resistor_far [expr {$resistor_x + 122.05}]
paint_box metal1 $resistor_end [expr {$resistor_y + 0.29}] $resistor_far [expr {$resistor_y + 0.95}]
paint_box metal1 $resistor_end [expr {$resistor_y - 0.95}] $resistor_far [expr {$resistor_y - 0.29}]
set s1_x [expr {$resistor_x + 120.4}]
set s2_x [expr {$resistor_x + 121.6}]
via stack $s1_x [expr {$resistor_y + 0.6}]
via stack $s2_x [expr {$resistor_y - 0.6}]
vertical metal3 $s1_x [expr {$resistor_y + 0.3}] [expr {$s1_y + $half}]
vertical metal3 $s2_x [expr {$resistor_y - 0.9}] [expr {$s2_y + $half}]
via via2 $s1_x $s1_y
via via2 $s2_x $s2_y
horizontal metal2 [expr {$l1a - $load_strip - $half}] [expr {$s1_x + $half}] $s1_y
horizontal metal2 [expr {$l2a - $load_strip - $half}] [expr {$s2_x + $half}] $s2_y

# n-well ring
set well_left [expr {$load_x - 32.0}]
set well_right [expr {$load_x + 32.0}]
set well_bottom [expr {$load_y - 10.5}]
set well_top [expr {$load_y + 11.0}]
paint_box nwell [expr {$well_left - 0.2}] [expr {$well_bottom - 0.2}] [expr {$well_right + 0.2}] [expr {$well_top + 0.2}]
ring {nsubdiff li metal1} $well_left $well_bottom $well_right $well_top 1.0
ring {nsc mcon} [expr {$well_left + 0.3}] [expr {$well_bottom + 0.3}] [expr {$well_right - 0.3}] [expr {$well_top - 0.3}] 0.4
paint_box metal1 [expr {$well_left + 0.5}] [expr {$load_y + 7.94}] [expr {$dummy_left + 4.26}] [expr {$load_y + 8.435}]
paint_box metal1 [expr {$dummy_right - 4.26}] [expr {$load_y + 7.94}] [expr {$well_right - 0.5}] [expr {$load_y + 8.435}]

# vdd rail
set rail_left [expr {$resistor_x - 122.855}]
set rail_right $well_right
paint_box metal1 $rail_left 0 $rail_right 1.5
paint_box metal1 [expr {$resistor_x - 121.6}] 0 [expr {$resistor_x - 120.4}] [expr {$resistor_y + 0.54}]
paint_box metal1 [expr {$well_right - 1.0}] 0 $rail_right [expr {$well_bottom + 0.5}]

# substrate ring
set quad_left [expr {$quad_x - 33.7}]
set quad_right [expr {$quad_x + 33.7}]
set quad_bottom [expr {$quad_y - 26.0}]
set quad_top [expr {$quad_y + 26.0}]
ring {psubdiff li metal1} $quad_left $quad_bottom $quad_right $quad_top 1.0
ring {psc mcon} [expr {$quad_left + 0.3}] [expr {$quad_bottom + 0.3}] [expr {$quad_right - 0.3}] [expr {$quad_top - 0.3}] 0.4

# The 20 um fingers put the inner strips more than 15 um from the ring, so a tap runs up the middle against latch-up.
paint_box psubdiff [expr {$quad_x - 0.5}] $quad_bottom [expr {$quad_x + 0.5}] $quad_top
paint_box li [expr {$quad_x - 0.5}] $quad_bottom [expr {$quad_x + 0.5}] $quad_top
paint_box psc [expr {$quad_x - 0.2}] [expr {$quad_bottom + 0.3}] [expr {$quad_x + 0.2}] [expr {$quad_top - 0.3}]

# resistor guard ring joined on li
paint_box li [expr {$quad_x - 0.5}] [expr {$resistor_y + 1.1}] [expr {$quad_x + 0.5}] [expr {$quad_bottom + 0.5}]

# ports
set port_bottom [expr {$top - 1.2}]
label_box inp metal3 1 [expr {$inp_x - $half}] $port_bottom [expr {$inp_x + $half}] $top
label_box inn metal3 2 [expr {$inn_x - $half}] $port_bottom [expr {$inn_x + $half}] $top
label_box x metal3 3 [expr {$x_x - $half}] $port_bottom [expr {$x_x + $half}] $top
label_box tail metal3 4 [expr {$tail_x - $half}] $port_bottom [expr {$tail_x + $half}] $top
label_box vdd metal1 5 $rail_left 0 [expr {$rail_left + 4.0}] 1.5
label_box vss metal1 6 $quad_left $quad_bottom $quad_right [expr {$quad_bottom + 1.0}]

# output
# Write the GDS before the DRC run, which leaves the resistor implant out of later GDS output.
foreach name [concat $cell [cellname list children $cell]] {
    cellname filepath $name $out_dir
}
writeall force
gds write $out_dir/$cell.gds

check_drc
quit -noprompt
