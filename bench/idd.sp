impergap idd: supply current once settled
.include netlist/impergap.spice
.include bench/fixture.spice

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10
vrange range_source 0 pwl(0 0 10u 0 10.001u {range_sel*vdd})
rrange range_source range 1k
xdut vdd 0 range vref clk reset_n write data2 data1 data0 lock code2 code1 code0 locked impergap
xtrim clk reset_n write data2 data1 data0 lock 0 trim_idle release=12u
xreadback code2 code1 code0 locked vdd 0 trim_readback
xload vref 0 sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6 MF=1
vcomparator comparator_supply 0 {vdd}
xcomparator vref comparator_supply 0 comparator_input

.control
set num_threads=1
* KLU takes two thirds of Sparse's time on this circuit, to the same figures
option klu
save i(vsupply)
* The current is read once settled, so the step follows the truncation error, up to a fiftieth of the run.
set nostepsizelimit
tran 0.1u 160u
unset nostepsizelimit
meas tran isupply avg i(vsupply) from=140u to=160u
let idd_ua = -isupply*1e6
print idd_ua
.endc
.end
