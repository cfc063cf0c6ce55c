set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set output build/netlist/trim_reg.spice
set ports {clk reset_n select[0] select[1] select[2] select[3] select[4] select[5] select[6] select[7]
    trim_code[0] trim_code[1] trim_code[2] trim_data[0] trim_data[1] trim_data[2]
    trim_lock trim_locked trim_write vdd vss}

proc reject {message} {
    puts stderr "netlist: $message"
    file delete $::output
    exit 1
}

file mkdir build/netlist
file delete $output
read_db build/flow/results/sky130hd/trim_reg/base/5_route.odb
set block [ord::get_db_block]

# The power grid's supplies become the ports vdd and vss. write_cdl lists ports in the order
# they were made, so the grid's two ports are taken in that order and given vdd and vss.
set nets {}
foreach {grid supply} {VDD vdd VSS vss} {
    set net [$block findNet $grid]
    if {$net eq "NULL" || [$block findBTerm $grid] eq "NULL"} {
        reject "the routed register has no supply port $grid"
    }
    $net rename $supply
    lappend nets $net
}
set grid_ports [lmap port [$block getBTerms] {
    if {[$port getName] ni {VDD VSS}} continue
    set port
}]
foreach port $grid_ports net $nets {
    $port rename [$net getName]
    $port connect $net
    $port setSigType [$net getSigType]
}

# cell supplies and wells
add_global_connection -net vdd -pin_pattern {^VPWR$} -power
add_global_connection -net vdd -pin_pattern {^VPB$}
add_global_connection -net vss -pin_pattern {^VGND$} -ground
add_global_connection -net vss -pin_pattern {^VNB$}
global_connect

write_cdl -masters $kit/cdl/sky130_fd_sc_hd.cdl $output

# every deck instantiates the register with these ports in this order
set file [open $output]
set text [string map {"\n+" " "} [read $file]]
close $file
if {![regexp -line {^\.SUBCKT trim_reg (.*)$} $text -> written]} {
    reject "no subcircuit trim_reg in $output"
}
if {[lrange $written 0 end] ne [lrange $ports 0 end]} {
    reject "trim_reg has the ports $written, not [join $ports]"
}
