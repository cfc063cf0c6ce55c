# One row of 153 res_high_po_2p85 slots at one pitch, bodies on one guard ring.
# Slot letters, left to right.
#   A, a  R1a series units and its five parallel fine units
#   B, b  R1b series units and its five parallel fine units
#   E, e  R0 units and its short head segment
#   U     R3 upper units, high0 to low7
#   L, F  R3 lower units, low0 to r3_fine, and the seven parallel fine units
#   D     dummies
#   h, l  short segments of the high and low ladders of R3
#   d     short dummies
# Each resistor has its centroid on the centre slot, and R1b is the mirror image of R1a.
# The short segments fill the 17 slots about the centre, a hole cut in the array of long units,
# with R0's head segment in the centre slot itself.
set pattern "DDabBALABUBALFABBAEaULABBALABUBALABBLbALABUBALABBAEAUFBBAbFFABUBALABdhllhlhlehlhhhlldABLBAUABLFaBAALUBEBAABLBAUABLBaFAABLBAUABLBAABLUbEBAABFLBAUABLBAabDD"

set unit_width 2.85
set unit_length 85.5
set short_length(h) 14.55
set short_length(l) 8.27
set short_length(d) 14.55
set short_length(e) 0.6
set pitch [expr {$unit_width + 0.48}]

# ring and track heights above the array's centre line, for the 85.5 um unit
set ring_low 45.31
set ring_high 45.48
set track_first 46.4
set track_pitch 1.2
set track_half 0.3
set stub_half 0.5
set via_half 0.2

proc fail {message} {
    puts stderr "bgr_res: $message"
    exit 1
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

if {[catch {

set layout_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set layout_dir [file normalize $layout_dir]
file mkdir $layout_dir
cd $layout_dir
foreach old [glob -nocomplain bgr_res.mag bgr_res.gds] {
    file delete $old
}

set count [string length $pattern]
if {$count != 153} {fail "pattern has $count slots, not 153"}
set middle [expr {($count - 1) / 2}]

# resistor array
drc off
load bgr_res
units microns
box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 xres \
    w $unit_width l $unit_length nx $count m 1 guard 1
select cell xres
lassign [box values] left bottom right top_edge
set centre_x [expr {($left + $right) / 2.0}]
set centre_y [expr {($bottom + $top_edge) / 2.0}]
select clear
# The array is flattened so that the hole and the short segments are one cell's paint.
flatten -doinplace xres

proc unit_x {slot} {
    global centre_x middle pitch
    return [expr {$centre_x + ($slot - $middle) * $pitch}]
}

proc is_short {slot} {
    global pattern
    return [expr {[string index $pattern $slot] in {h l d e}}]
}

# inner edge of a slot's pad above the centre line
proc pad_inner {slot} {
    global pattern unit_length short_length
    set letter [string index $pattern $slot]
    set length [expr {[is_short $slot] ? $short_length($letter) : $unit_length}]
    return [expr {($length - 0.16) / 2.0 + 0.055}]
}

# hole for the short segments, inside the guard ring
set short_slots {}
for {set slot 0} {$slot < $count} {incr slot} {
    if {[is_short $slot]} {lappend short_slots $slot}
}
set hole_first [lindex $short_slots 0]
set hole_last [lindex $short_slots end]
if {$hole_last - $hole_first + 1 != [llength $short_slots]} {fail "short slots are not contiguous"}
set hole_left [expr {[unit_x $hole_first] - $unit_width / 2.0 - 0.24}]
set hole_right [expr {[unit_x $hole_last] + $unit_width / 2.0 + 0.24}]
box values ${hole_left}um [expr {$centre_y - 45.0}]um ${hole_right}um [expr {$centre_y + 45.0}]um
erase ppolyres,xpolycontact,viali,metal1

# short segments, each centred in its slot and flattened
foreach slot $short_slots {
    set letter [string index $pattern $slot]
    box values 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 xshort$slot \
        w $unit_width l $short_length($letter) nx 1 m 1 guard 0
    select cell xshort$slot
    lassign [box values] x1 y1 x2 y2
    set dx [expr {[unit_x $slot] - ($x1 + $x2) / 2.0}]
    set dy [expr {$centre_y - ($y1 + $y2) / 2.0}]
    move [expr {$dx < 0 ? "w" : "e"}] [expr {abs($dx)}]um
    move [expr {$dy < 0 ? "s" : "n"}] [expr {abs($dy)}]um
    select clear
    flatten -doinplace xshort$slot
}

# slots of each letter, left to right
foreach letter {A a B b E e U L F D h l d} {set slots($letter) {}}
for {set slot 0} {$slot < $count} {incr slot} {
    lappend slots([string index $pattern $slot]) $slot
}
foreach {letter expected} {A 40 a 5 B 40 b 5 E 4 e 1 U 12 L 19 F 7 D 4 h 7 l 7 d 2} {
    if {[llength $slots($letter)] != $expected} {
        fail "pattern has [llength $slots($letter)] units $letter, not $expected"
    }
}

# nets as lists of unit ends
proc join_end {net slot side} {
    global nets
    dict lappend nets $net [list $slot $side]
}

# a ladder names every node, first to last, as a port
proc ladder {slots nodes side} {
    set other [expr {$side eq "top" ? "bottom" : "top"}]
    foreach slot $slots previous [lrange $nodes 0 end-1] next [lrange $nodes 1 end] {
        join_end $previous $slot $side
        join_end $next $slot $other
        lassign [list $side $other] other side
    }
}

proc chain {name slots first last side} {
    set other [expr {$side eq "top" ? "bottom" : "top"}]
    set previous $first
    set length [llength $slots]
    for {set index 0} {$index < $length} {incr index} {
        set next [expr {$index == $length - 1 ? $last : "${name}_$index"}]
        join_end $previous [lindex $slots $index] $side
        join_end $next [lindex $slots $index] $other
        set previous $next
        lassign [list $side $other] other side
    }
}

set nets [dict create]
chain r1a $slots(A) na r1a_fine top
chain r1b $slots(B) nb r1b_fine top
chain r0 $slots(E) nb r0_head top
join_end r0_head $slots(e) top
join_end eb $slots(e) bottom
ladder $slots(h) {top high6 high5 high4 high3 high2 high1 high0} top
chain r3_upper $slots(U) high0 low7 bottom
ladder $slots(l) {low7 low6 low5 low4 low3 low2 low1 low0} bottom
chain r3_lower $slots(L) low0 r3_fine top
foreach slot $slots(a) {
    join_end r1a_fine $slot top
    join_end vss $slot bottom
}
foreach slot $slots(b) {
    join_end r1b_fine $slot top
    join_end vss $slot bottom
}
foreach slot $slots(F) {
    join_end r3_fine $slot bottom
    join_end vss $slot top
}
foreach slot [concat $slots(D) $slots(d)] {
    join_end vss $slot top
    join_end vss $slot bottom
}

# every signal net must stay on one side of the array
set side_nets(top) {}
set side_nets(bottom) {}
dict for {net ends} $nets {
    if {$net eq "vss"} continue
    set sides [lsort -unique [lmap end $ends {lindex $end 1}]]
    if {[llength $sides] != 1} {fail "net $net has ends on both sides"}
    set xs [lmap end $ends {unit_x [lindex $end 0]}]
    lappend side_nets($sides) [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# vss also runs on a full width track above the array
set vss_xs [lmap slot $slots(D) {unit_x $slot}]
lappend side_nets(top) [list vss [tcl::mathfunc::min {*}$vss_xs] [tcl::mathfunc::max {*}$vss_xs]]

# tracks by interval colouring
foreach side {top bottom} {
    set track_ends {}
    foreach item [lsort -real -index 1 $side_nets($side)] {
        lassign $item net low high
        set track -1
        for {set index 0} {$index < [llength $track_ends]} {incr index} {
            if {[lindex $track_ends $index] < $low - 2.0} {
                set track $index
                break
            }
        }
        if {$track < 0} {
            set track [llength $track_ends]
            lappend track_ends $high
        } else {
            lset track_ends $track $high
        }
        set track_of($side,$net) $track
        set span($side,$net) [list $low $high]
    }
    set tracks($side) [llength $track_ends]
    puts "bgr_res: $tracks($side) tracks on the $side side"
}

proc track_y {side track} {
    global centre_y track_first track_pitch
    set offset [expr {$track_first + $track * $track_pitch}]
    return [expr {$side eq "top" ? $centre_y + $offset : $centre_y - $offset}]
}

proc toward {side value} {
    global centre_y
    return [expr {$side eq "top" ? $centre_y + $value : $centre_y - $value}]
}

# tracks in metal2
foreach name [array names track_of] {
    lassign [split $name ,] side net
    lassign $span($name) low high
    set y [track_y $side $track_of($name)]
    rect metal2 [expr {$low - 0.5}] [expr {$y - $track_half}] [expr {$high + 0.5}] [expr {$y + $track_half}]
}

# stubs in metal1 from each pad to its track
dict for {net ends} $nets {
    foreach end $ends {
        lassign $end slot side
        set x [unit_x $slot]
        if {$net eq "vss"} {
            # The guard ring carries only local interconnect, so a vss end lands on it through mcon where its stub crosses.
            set y1 [toward $side [pad_inner $slot]]
            set y2 [toward $side [expr {$ring_high + 0.2}]]
            rect metal1 [expr {$x - $stub_half}] [expr {min($y1, $y2)}] [expr {$x + $stub_half}] [expr {max($y1, $y2)}]
            set r1 [toward $side $ring_low]
            set r2 [toward $side $ring_high]
            rect viali [expr {$x - 0.35}] [expr {min($r1, $r2)}] [expr {$x + 0.35}] [expr {max($r1, $r2)}]
        }
        if {$net eq "vss" && !($side eq "top" && [string index $pattern $slot] eq "D")} continue
        set y [track_y $side $track_of($side,$net)]
        set y1 [toward $side [pad_inner $slot]]
        set y2 [expr {$side eq "top" ? $y + $track_half + 0.1 : $y - $track_half - 0.1}]
        rect metal1 [expr {$x - $stub_half}] [expr {min($y1, $y2)}] [expr {$x + $stub_half}] [expr {max($y1, $y2)}]
        rect via1 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}]
    }
}

# ports on their metal2 tracks
set index 0
foreach net {na nb eb top high0 high1 high2 high3 high4 high5 high6 low0 low1 low2 low3 low4 low5 low6 low7 vss} {
    incr index
    set side [expr {$net eq "vss" ? "top" : [lindex [dict get $nets $net] 0 1]}]
    lassign $span($side,$net) low high
    set x [expr {($low + $high) / 2.0}]
    set y [track_y $side $track_of($side,$net)]
    box values [expr {$x - 0.2}]um [expr {$y - 0.2}]um [expr {$x + 0.2}]um [expr {$y + 0.2}]um
    label $net center metal2
    port make $index
}

# output
# Write the GDS before the DRC check, because a check first leaves the resistor implant cut short in the GDS.
select top cell
writeall force bgr_res
gds write bgr_res.gds

# checks
drc style drc(full)
drc on
drc check
drc catchup
set errors [drc list count total]
lassign [box values] left bottom right top_edge
puts [format "bgr_res: %.3f x %.3f um, DRC errors %s" [expr {$right - $left}] [expr {$top_edge - $bottom}] $errors]
if {$errors != 0} {
    foreach {why boxes} [drc listall why] {puts "bgr_res: [llength $boxes] x $why"}
    fail "$errors DRC errors"
}

} message]} {
    fail $message
}
quit -noprompt
