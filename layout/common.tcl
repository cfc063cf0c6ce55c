set top_name $cell
set out_dir build/layout
if {[info exists env(LAYOUT_DIR)] && $env(LAYOUT_DIR) ne ""} {
    set out_dir $env(LAYOUT_DIR)
}
set out_dir [file normalize $out_dir]
file mkdir $out_dir
cd $out_dir

proc fail {message} {
    global top_name
    puts stderr "$top_name: $message"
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

# full drc of the top cell, then its size
proc check_drc {} {
    global top_name
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set errors [drc list count total]
    puts "$top_name: drc count $errors"
    select top cell
    set bounds [box values]
    set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) * 0.005}]
    set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) * 0.005}]
    puts [format "%s: size %.3f x %.3f um" $top_name $width $height]
    if {$errors != 0} {
        fail "$errors drc errors"
    }
}
