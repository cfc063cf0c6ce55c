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
    set cascode_strip 0.645
    set lower_finger [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
        w 10 l 20 nf 1 guard 0 topc 1 botc 0]
    set upper_finger [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
        w 10 l 20 nf 1 guard 0 topc 0 botc 1]
    set cascode [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
        w 10 l 1 nf 1 guard 0 topc 0 botc 1]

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

    # cascodes
    set cascode_x {176.5 180.5 184.5}
    foreach x $cascode_x index {1 2 3} net {sa sb so} {
        place $cascode XMC$index $x [lindex $row_y 1]
        via1 [expr {$x + $cascode_strip}] [dict get [lindex $track_y 1] $net]
        via1 [expr {$x - $cascode_strip}] 16.3
    }
    rect m1 176.02 6.0 184.98 6.575
    via1 184.5 6.29
    rect m2 184.2 5.99 186.9 6.59

    # tracks and straps
    foreach tracks $track_y {
        foreach net {sa sb so} {
            set y [dict get $tracks $net]
            rect m2 20.0 [expr {$y - 0.4}] 168.0 [expr {$y + 0.4}]
        }
    }
    rect m2 -1.4 -4.8 186.9 -3.6
    rect m2 -1.4 7.2 186.9 8.4
    foreach net {sa sb so} x {170.0 171.5 173.0} cascode_end {177.5 181.5 185.5} {
        set low [dict get [lindex $track_y 0] $net]
        set high [dict get [lindex $track_y 1] $net]
        rect m2 168.0 [expr {$low - 0.4}] [expr {$x + 0.5}] [expr {$low + 0.4}]
        rect m2 168.0 [expr {$high - 0.4}] $cascode_end [expr {$high + 0.4}]
        rect m3 [expr {$x - 0.3}] [expr {$low - 0.45}] [expr {$x + 0.3}] [expr {$high + 0.45}]
        via2 $x $low
        via2 $x $high
    }

    # drain outputs
    foreach x $cascode_x {
        set drain_x [expr {$x - $cascode_strip}]
        rect m2 [expr {$drain_x - 0.3}] 16.0 [expr {$drain_x + 0.3}] 18.4
    }

    # well and tap ring
    box values [um 92.75] [um 5.75] [um 92.75] [um 5.75]
    sky130::guard_ring 187.5 24.5 [dict merge $sky130::ruleset {
        plus_diff_type nsd plus_contact_type nsc sub_type nwell
        viagl 95 viagr 95 viagb 95 viagt 95}]
    rect m1 -1.115 -6.615 186.615 -6.385
    rect m1 -1.115 17.885 186.615 18.115
    rect m1 -1.115 -6.615 -0.885 18.115
    rect m1 186.385 -6.615 186.615 18.115
    rect nwell -1.4 -6.9 186.9 18.4
    foreach y {-4.2 7.8} {
        via1 -1.0 $y
        via1 186.5 $y
    }

    # ports
    pin vdd m1 -1.115 -2.0 -0.885 2.0
    pin pg m2 -1.4 5.5 -0.6 6.1
    pin pc m2 186.1 5.99 186.9 6.59
    foreach name {da db dout} x $cascode_x {
        set drain_x [expr {$x - $cascode_strip}]
        pin $name m2 [expr {$drain_x - 0.3}] 17.6 [expr {$drain_x + 0.3}] 18.4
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
