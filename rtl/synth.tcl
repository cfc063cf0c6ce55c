yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build/netlist

# The low-power cells carry supplies of their own, and the probe cells metal on every layer.
set dont_use {}
foreach pattern {sky130_fd_sc_hd__lpflow_* sky130_fd_sc_hd__probe*} {
    lappend dont_use -dont_use $pattern
}

read_liberty -lib $liberty
read_verilog -sv rtl/clock_gate.sv rtl/trim_reg.sv
synth -top trim_reg -flatten

dfflibmap {*}$dont_use -liberty $liberty
abc {*}$dont_use -liberty $liberty
opt_clean -purge
check -assert

write_verilog -noattr build/netlist/trim_reg.v
stat -liberty $liberty
