set cell bgr_mirror
source [file join [file dirname [file normalize [info script]]] common.tcl]
drc off
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

if {[catch {
    # device cells
    set pitch 21.0
    set half_strip 10.145
    set lower_finger [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
        w 10 l 20 nf 1 guard 0 topc 1 botc 0]
    set upper_finger [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
        w 10 l 20 nf 1 guard 0 topc 0 botc 1]
    # Keep each cascode finger at W/L of 5, so that its source-gate voltage holds, and at
    # 80 um2, since its threshold mismatch moves the mirror drains and so the mirror ratio.
    set cascode_width 20
    set cascode_length 4
    set cascode [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
        w $cascode_width l $cascode_length nf 1 guard 0 topc 0 botc 1]

    cellname create bgr_mirror
    load bgr_mirror

    # rows and tracks
    # Row 1 has its gate contacts on top and row 2 at the bottom, so one band of
    # metal 1 between the rows joins every mirror gate.
    set row_y {0.0 11.6}
    set patterns {{D A B C C B A D} {D B C A A C B D}}
    set track_y {{vdd -4.2 sa -2.2 sb -0.2 so 1.8} {vdd 7.8 sa 13.8 sb 11.8 so 9.8}}
    set device_net {A sa B sb C so}
    set device_name {A 1 B 2 C 3}

    # mirror fingers
    foreach y $row_y pattern $patterns tracks $track_y row {1 2} {
        set cell [expr {$row == 1 ? $lower_finger : $upper_finger}]
        set count {A 0 B 0 C 0 D 0}
        for {set i 0} {$i < 8} {incr i} {
            set device [lindex $pattern $i]
            set x [expr {$pitch * $i + $pitch / 2}]
            dict incr count $device
            if {$device eq "D"} {
                set name XD${row}_[dict get $count D]
            } else {
                set name XM[dict get $device_name $device]_$row[dict get $count $device]
            }
            place $cell $name $x $y
            set drain_x [expr {$x - $half_strip}]
            set source_x [expr {$x + $half_strip}]
            via1 $source_x [dict get $tracks vdd]
            if {$device eq "D"} {
                via1 $drain_x [dict get $tracks vdd]
            } else {
                via1 $drain_x [dict get $tracks [dict get $device_net $device]]
            }
        }
    }

    # dummy gates to vdd
    # Tie each dummy gate to its outer strip, which keeps the dummies off the gate band.
    foreach {x1 x2} {0.24 0.62 167.38 167.76} {
        rect m1 $x1 4.6 $x2 5.255
        rect m1 $x1 6.345 $x2 7.0
    }

    # gate band
    rect m1 21.52 5.025 146.48 6.575
    via1 22.0 5.8
    rect m2 -1.4 5.5 22.3 6.1

    # cascode fingers
    # The cascodes sit on row 1's source tracks, two fingers each in a common-centroid
    # row with a dummy at each end. Hold the diffusion's bottom at -4.92 for any width,
    # so that the cascode gate route passes below the vdd strap.
    set cascode_pitch [expr {$cascode_length + 1.5}]
    set cascode_strip [expr {$cascode_length / 2.0 + 0.145}]
    set cascode_top [expr {$cascode_width / 2.0 + 0.18}]
    set cascode_y [expr {$cascode_width / 2.0 - 5.1}]
    set cascode_x [expr {175.0 + $cascode_length / 2.0}]
    set gate_y [expr {$cascode_y - $cascode_width / 2.0 - 0.14}]
    set gate_half [expr {$cascode_length / 2.0 - 0.02}]
    set cascode_pattern {D A B C C B A D}
    set drain_bar_y {A 3.2 B 4.4 C 5.6}
    set right [expr {$cascode_x + 7 * $cascode_pitch + $cascode_length / 2.0 + 1.5}]
    set count {A 0 B 0 C 0 D 0}
    set cascode_end {}
    set drain_start {}
    for {set i 0} {$i < 8} {incr i} {
        set device [lindex $cascode_pattern $i]
        set x [expr {$cascode_x + $cascode_pitch * $i}]
        dict incr count $device
        if {$device eq "D"} {
            place $cascode XDC_[dict get $count D] $x $cascode_y
            # dummy gate and strips to the vdd strap
            rect m1 [expr {$x - $cascode_strip - 0.115}] [expr {$gate_y - 0.115}] \
                [expr {$x + $cascode_strip + 0.115}] -4.0
            via1 $x -4.2
            continue
        }
        place $cascode XMC[dict get $device_name $device]_[dict get $count $device] $x $cascode_y
        set net [dict get $device_net $device]
        set source_x [expr {$x + $cascode_strip}]
        set drain_x [expr {$x - $cascode_strip}]
        via1 $source_x [dict get [lindex $track_y 0] $net]
        dict set cascode_end $net [expr {$source_x + 0.3}]
        set bar_y [dict get $drain_bar_y $device]
        if {$bar_y + 0.2 > $cascode_y + $cascode_top} {
            rect m1 [expr {$drain_x - 0.115}] [expr {$cascode_y + $cascode_top - 0.1}] \
                [expr {$drain_x + 0.115}] [expr {$bar_y + 0.2}]
        }
        via1 $drain_x $bar_y
        if {![dict exists $drain_start $device]} {
            dict set drain_start $device [expr {$drain_x - 0.3}]
        }
    }

    # cascode gate band
    set gate_via_x [expr {$cascode_x + $cascode_pitch * 6.5}]
    rect m1 [expr {$cascode_x + $cascode_pitch - $gate_half}] [expr {$gate_y - 0.115}] \
        [expr {$gate_via_x + 0.16}] [expr {$gate_y + 0.115}]
    via1 $gate_via_x $gate_y
    rect m2 [expr {$gate_via_x - 0.2}] [expr {$gate_y - 0.25}] [expr {$right + 0.4}] [expr {$gate_y + 0.25}]

    # drain bars
    foreach device {A B C} {
        set y [dict get $drain_bar_y $device]
        rect m2 [dict get $drain_start $device] [expr {$y - 0.3}] [expr {$right + 0.4}] [expr {$y + 0.3}]
    }

    # tracks and straps
    foreach tracks $track_y {
        foreach net {sa sb so} {
            set y [dict get $tracks $net]
            rect m2 20.0 [expr {$y - 0.4}] 168.0 [expr {$y + 0.4}]
        }
    }
    rect m2 -1.4 -4.8 [expr {$right + 0.4}] -3.6
    rect m2 -1.4 7.2 [expr {$right + 0.4}] 8.4
    foreach net {sa sb so} x {170.0 171.5 173.0} {
        set low [dict get [lindex $track_y 0] $net]
        set high [dict get [lindex $track_y 1] $net]
        rect m2 168.0 [expr {$low - 0.4}] [dict get $cascode_end $net] [expr {$low + 0.4}]
        rect m2 168.0 [expr {$high - 0.4}] [expr {$x + 0.5}] [expr {$high + 0.4}]
        rect m3 [expr {$x - 0.3}] [expr {$low - 0.45}] [expr {$x + 0.3}] [expr {$high + 0.45}]
        via2 $x $low
        via2 $x $high
    }

    # well and tap ring
    set ring_centre [expr {($right - 1.0) / 2}]
    box values [um $ring_centre] [um 5.75] [um $ring_centre] [um 5.75]
    sky130::guard_ring [expr {$right + 1.0}] 24.5 [dict merge $sky130::ruleset {
        plus_diff_type nsd plus_contact_type nsc sub_type nwell
        viagl 95 viagr 95 viagb 95 viagt 95}]
    rect m1 -1.115 -6.615 [expr {$right + 0.115}] -6.385
    rect m1 -1.115 17.885 [expr {$right + 0.115}] 18.115
    rect m1 -1.115 -6.615 -0.885 18.115
    rect m1 [expr {$right - 0.115}] -6.615 [expr {$right + 0.115}] 18.115
    rect nwell -1.4 -6.9 [expr {$right + 0.4}] 18.4
    foreach y {-4.2 7.8} {
        via1 -1.0 $y
        via1 $right $y
    }

    # ports
    pin vdd m1 -1.115 -2.0 -0.885 2.0
    pin pg m2 -1.4 5.5 -0.6 6.1
    pin pc m2 [expr {$right - 0.4}] [expr {$gate_y - 0.25}] [expr {$right + 0.4}] [expr {$gate_y + 0.25}]
    foreach name {da db dout} device {A B C} {
        set y [dict get $drain_bar_y $device]
        pin $name m2 [expr {$right - 0.4}] [expr {$y - 0.3}] [expr {$right + 0.4}] [expr {$y + 0.3}]
    }
} message]} {
    puts stderr "bgr_mirror: $message"
    exit 1
}

# output and checks
writeall force bgr_mirror $lower_finger $upper_finger $cascode
gds write bgr_mirror.gds
check_drc
quit -noprompt
