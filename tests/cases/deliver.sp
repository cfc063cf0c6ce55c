impergap delivered netlist: VREF in the 1.0 V range at tt after a 10 us ramp, as an integrator's deck runs it
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "build/deliver/impergap.spice"

vsupply supply 0 pwl(0 0 10u 1.8)
rsupply supply vdd 10
vrange range_source 0 pwl(0 0 10u 0 10.001u 1.8)
rrange range_source range 1k
xip vdd 0 range vref clk reset_n write data2 data1 data0 lock code2 code1 code0 locked impergap
cload vref 0 10p

* reset at power-on, every other input low
vreset reset_source 0 pwl(0 0 12u 0 12.001u 1.8)
rreset reset_source reset_n 1k
rclock clk 0 1k
rwrite write 0 1k
rdata2 data2 0 1k
rdata1 data1 0 1k
rdata0 data0 0 1k
rlock lock 0 1k

.control
set num_threads=1
save v(vref) v(code2) v(code1) v(code0)
tran 0.1u 60u
meas tran vref avg v(vref) from=50u to=60u
meas tran code2 find v(code2) at=60u
meas tran code0 find v(code0) at=60u
.endc
.end
