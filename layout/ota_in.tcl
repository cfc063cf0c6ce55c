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
# The 160 um resistors set the width, so they lie along the bottom under the transistors.
set resistor_x 84.0
set resistor_y 3.5
set quad_x 100.0
set quad_y 22.5
set load_x 153.5
set load_y [expr {$quad_y + 10.45}]
set top [expr {$quad_y + 20.5}]

set input_pitch 16.5
set row_offset 6.0
set load_pitch 7.0

drc off
cellname create $cell
load $cell
select top cell

# input quad
set upper [expr {$quad_y + $row_offset}]
set lower [expr {$quad_y - $row_offset}]
set left [expr {$quad_x - $input_pitch}]
set right [expr {$quad_x + $input_pitch}]
set input {w 10 l 10 nf 3 guard 0}
place sky130_fd_pr__nfet_01v8_lvt XA1 $left $upper 0 {*}$input
place sky130_fd_pr__nfet_01v8_lvt XB1 $right $upper 0 {*}$input
place sky130_fd_pr__nfet_01v8_lvt XB2 $left $lower 0 {*}$input
place sky130_fd_pr__nfet_01v8_lvt XA2 $right $lower 0 {*}$input

# load pair
set load_left [expr {$load_x - $load_pitch}]
set load_right [expr {$load_x + $load_pitch}]
set load {w 12 l 6 nf 2 guard 0}
place sky130_fd_pr__pfet_01v8_lvt XL1 $load_left $load_y 0 {*}$load
place sky130_fd_pr__pfet_01v8_lvt XL2 $load_right $load_y 0 {*}$load

# degeneration resistors
place sky130_fd_pr__res_high_po_0p35 XRL $resistor_x $resistor_y 90 l 160 nx 2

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
    paint_box metal1 [expr {$centre - 15.27}] [expr {$upper + 5.16}] [expr {$centre + 15.27}] [expr {$upper + 5.9}]
    paint_box metal1 [expr {$centre - 15.27}] [expr {$lower - 5.9}] [expr {$centre + 15.27}] [expr {$lower - 5.16}]
}
set near 6.7
set far 7.9
vertical metal1 $left [expr {$upper + 5.16}] [expr {$upper + $near + $half}]
vertical metal1 $right [expr {$upper + 5.16}] [expr {$upper + $far + $half}]
vertical metal1 $left [expr {$lower - $far - $half}] [expr {$lower - 5.16}]
vertical metal1 $right [expr {$lower - $near - $half}] [expr {$lower - 5.16}]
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

# load sources and drains
horizontal metal2 [expr {$load_x - 13.6}] [expr {$load_x + 13.6}] [expr {$load_y + 3.0}]
horizontal metal2 [expr {$load_x - 13.6}] [expr {$load_x + 13.6}] [expr {$load_y - 3.0}]
foreach strip {-6.29 6.29} {
    via via1 [expr {$load_left + $strip}] [expr {$load_y + 3.0}]
    via via1 [expr {$load_right + $strip}] [expr {$load_y - 3.0}]
}

# load gates tied to the d drain
paint_box metal1 [expr {$load_x - 13.125}] [expr {$load_y + 6.205}] [expr {$load_x + 13.125}] [expr {$load_y + 6.9}]
paint_box metal1 [expr {$load_left - 0.115}] [expr {$load_y + 5.9}] [expr {$load_left + 0.115}] [expr {$load_y + 6.3}]

# d and x to the load
set d_y [expr {$load_y + 6.55}]
set x_y [expr {$load_y + 9.0}]
set d_via [expr {$load_x - 12.7}]
via via1 $d_via $d_y
horizontal metal2 [expr {$d_x - $half}] [expr {$d_via + $half}] $d_y
via stack $load_right $load_y
vertical metal3 $load_right [expr {$load_y - $half}] [expr {$x_y + $half}]
via via2 $load_right $x_y
horizontal metal2 [expr {$x_x - $half}] [expr {$load_right + $half}] $x_y

# trunks
vertical metal3 $inp_x [expr {$lower - $near - $half}] $top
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
via via2 $x_x $x_y
via via2 $d_x $d_y

# resistor ends
# Each end pad is widened away from its neighbour so that it holds a via.
set resistor_end [expr {$resistor_x + 79.945}]
set resistor_far [expr {$resistor_x + 82.05}]
paint_box metal1 $resistor_end [expr {$resistor_y + 0.29}] $resistor_far [expr {$resistor_y + 0.95}]
paint_box metal1 $resistor_end [expr {$resistor_y - 0.95}] $resistor_far [expr {$resistor_y - 0.29}]
set s1_x [expr {$resistor_x + 80.4}]
set s2_x [expr {$resistor_x + 81.6}]
via stack $s1_x [expr {$resistor_y + 0.6}]
via stack $s2_x [expr {$resistor_y - 0.6}]
vertical metal3 $s1_x [expr {$resistor_y + 0.3}] [expr {$load_y + 3.0 + $half}]
vertical metal3 $s2_x [expr {$resistor_y - 0.9}] [expr {$load_y - 3.0 + $half}]
via via2 $s1_x [expr {$load_y + 3.0}]
via via2 $s2_x [expr {$load_y - 3.0}]

# vdd rail
set rail_left [expr {$resistor_x - 82.855}]
set rail_right [expr {$load_x + 15.2}]
paint_box metal1 $rail_left 0 $rail_right 1.5
paint_box metal1 [expr {$resistor_x - 81.6}] 0 [expr {$resistor_x - 80.4}] [expr {$resistor_y + 0.54}]
paint_box metal1 [expr {$load_x + 14.2}] 0 $rail_right [expr {$load_y - 7.0}]

# substrate ring
set quad_left [expr {$quad_x - 33.7}]
set quad_right [expr {$quad_x + 33.7}]
set quad_bottom [expr {$quad_y - 16.0}]
set quad_top [expr {$quad_y + 16.0}]
ring {psubdiff li metal1} $quad_left $quad_bottom $quad_right $quad_top 1.0
ring {psc mcon} [expr {$quad_left + 0.3}] [expr {$quad_bottom + 0.3}] [expr {$quad_right - 0.3}] [expr {$quad_top - 0.3}] 0.4

# resistor guard ring joined on li
paint_box li [expr {$quad_x - 0.5}] [expr {$resistor_y + 1.1}] [expr {$quad_x + 0.5}] [expr {$quad_bottom + 0.5}]

# n-well ring
set well_left [expr {$load_x - 15.2}]
set well_right [expr {$load_x + 15.2}]
set well_bottom [expr {$load_y - 8.0}]
set well_top [expr {$load_y + 8.4}]
paint_box nwell [expr {$well_left - 0.2}] [expr {$well_bottom - 0.2}] [expr {$well_right + 0.2}] [expr {$well_top + 0.2}]
ring {nsubdiff li metal1} $well_left $well_bottom $well_right $well_top 1.0
ring {nsc mcon} [expr {$well_left + 0.3}] [expr {$well_bottom + 0.3}] [expr {$well_right - 0.3}] [expr {$well_top - 0.3}] 0.4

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
