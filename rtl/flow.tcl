set root [pwd]
set work [file join $root build/flow]
set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Start from nothing, since the flow's make sees no change of these settings.
file delete -force $work
file mkdir $work

set cores [string trim [exec nproc]]

# No view reaches 125 C or 1.98 V. The slow view is at 1.60 V, just below the supply, where the cold
# view is the slower for the flops and most gates (temperature inversion) and for 22 of the register's
# 27 endpoints. The fast view is at 1.95 V, the highest present, where the cold view is the faster
# for the flops and leaves the lesser hold slack.
# The ports are left unbuffered, since they reach the selector and the chip's logic beside the
# register, and every cell more is simulated as transistors in each whole-circuit deck. For the
# same reason, and for leakage, only cells of the smallest drive are used, the loads being a few fF.
# The core is sized at 20 % use, since the kit's met5 straps need a core of 28.8 um, wider than 30 % gave.
set settings [dict create \
    DESIGN_NAME trim_reg \
    DESIGN_NICKNAME trim_reg \
    PLATFORM sky130hd \
    VERILOG_FILES "$root/rtl/clock_gate.sv $root/rtl/trim_reg.sv" \
    VERILOG_DEFINES "-D POWER_GRID" \
    SDC_FILE $root/rtl/trim_reg.sdc \
    REGISTER_SDC $root/rtl/trim_reg.sdc \
    ABC_CLOCK_PERIOD_IN_PS 20000 \
    SYNTH_ARGS -noabc \
    CORNERS "slow fast" \
    SLOW_LIB_FILES $library/sky130_fd_sc_hd__ss_n40C_1v60.lib \
    FAST_LIB_FILES $library/sky130_fd_sc_hd__ff_n40C_1v95.lib \
    HOLD_SLACK_MARGIN 0.1 \
    CORE_UTILIZATION 20 \
    SKIP_CTS_REPAIR_TIMING 1 \
    POST_CTS_TCL $root/rtl/post_cts.tcl \
    NUM_CORES $cores \
    DONT_BUFFER_PORTS 1 \
    DONT_USE_CELLS "sky130_fd_sc_hd__*_2 sky130_fd_sc_hd__*_3 sky130_fd_sc_hd__*_4 sky130_fd_sc_hd__*_6 sky130_fd_sc_hd__*_8 sky130_fd_sc_hd__*_12 sky130_fd_sc_hd__*_16" \
    CTS_BUF_LIST sky130_fd_sc_hd__clkbuf_1 \
]

set file [open $work/config.mk w]
dict for {name value} $settings {
    puts $file "export $name = $value"
}
close $file

# abc hangs with a long TMPDIR
set ::env(TMPDIR) /tmp

# The flow's rules break under a parallel make, so a caller's job settings are cleared.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain ::env($name)
}

# Threads that spin while they wait took global placement from 0.2 s to 25 s on shared cores.
set ::env(OMP_WAIT_POLICY) passive
exec make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$work/config.mk WORK_HOME=$work route >@ stdout 2>@ stderr
