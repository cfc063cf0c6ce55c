set cell bgr_pnp
set out_dir build/layout
if {[info exists env(LAYOUT_DIR)] && $env(LAYOUT_DIR) ne ""} {
    set out_dir $env(LAYOUT_DIR)
}
set out_dir [file normalize $out_dir]
file mkdir $out_dir
cd $out_dir

proc fail {message} {
    puts stderr "bgr_pnp: $message"
    exit 1
}

proc um {value} {
    return [format %.3fum $value]
}

proc paint_box {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc ring {layers x1 y1 x2 y2 width} {
    foreach layer $layers {
        paint_box $layer $x1 $y1 $x2 [expr {$y1 + $width}]
        paint_box $layer $x1 [expr {$y2 - $width}] $x2 $y2
        paint_box $layer $x1 $y1 [expr {$x1 + $width}] $y2
        paint_box $layer [expr {$x2 - $width}] $y1 $x2 $y2
    }
}

proc label_box {name layer number x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $number
}

# The generator's cells overlap by 0.26 um so that neighbouring collector rings merge.
set pitch 6.44
set emitter_offset 3.35

drc off
cellname create $cell
load $cell
select top cell

# common-centroid array
set outer 0
for {set row 0} {$row < 3} {incr row} {
    for {set column 0} {$column < 3} {incr column} {
        if {$row == 1 && $column == 1} {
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
    }
}
set array_size [expr {2 * $pitch + 6.7}]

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
for {set row 0} {$row < 3} {incr row} {
    for {set column 0} {$column < 3} {incr column} {
        set x [expr {$column * $pitch + $emitter_offset}]
        set y [expr {$row * $pitch + $emitter_offset}]
        paint_box metal2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        paint_box via1 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}]
    }
}

# eb loop through the outer emitters
set low $emitter_offset
set high [expr {2 * $pitch + $emitter_offset}]
paint_box metal2 [expr {$low - $half}] [expr {$low - $half}] [expr {$high + $half}] [expr {$low + $half}]
paint_box metal2 [expr {$low - $half}] [expr {$high - $half}] [expr {$high + $half}] [expr {$high + $half}]
paint_box metal2 [expr {$low - $half}] [expr {$low - $half}] [expr {$low + $half}] [expr {$high + $half}]
paint_box metal2 [expr {$high - $half}] [expr {$low - $half}] [expr {$high + $half}] [expr {$high + $half}]

# eb out at the bottom
set middle [expr {$pitch + $emitter_offset}]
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

# checks
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set errors [drc list count total]
puts "bgr_pnp: drc count $errors"
select top cell
set bounds [box values]
set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) * 0.005}]
set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) * 0.005}]
puts [format "bgr_pnp: size %.3f x %.3f um" $width $height]
if {$errors != 0} {
    fail "$errors drc errors"
}
quit -noprompt
