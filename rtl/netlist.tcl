set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

read_lef $kit/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $kit/lef/sky130_fd_sc_hd.lef
read_liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog build/netlist/trim_reg.v
link_design trim_reg

# cell supplies and wells
add_global_connection -net vdd -pin_pattern {^VPWR$} -power
add_global_connection -net vdd -pin_pattern {^VPB$}
add_global_connection -net vss -pin_pattern {^VGND$} -ground
add_global_connection -net vss -pin_pattern {^VNB$}
global_connect

write_cdl -masters $kit/cdl/sky130_fd_sc_hd.cdl build/netlist/trim_reg.spice

proc reject {message} {
    puts stderr "netlist: $message"
    file delete build/netlist/trim_reg.spice
    exit 1
}

# the supplies must be ports, or the cells float in ngspice
set file [open build/netlist/trim_reg.spice]
set text [string map {"\n+" " "} [read $file]]
close $file
if {![regexp -line {^\.SUBCKT trim_reg (.*)$} $text -> ports]} {
    reject "no subcircuit trim_reg in build/netlist/trim_reg.spice"
}
foreach supply {vdd vss} {
    if {[lsearch -exact $ports $supply] < 0} {
        reject "trim_reg has no port $supply"
    }
}
