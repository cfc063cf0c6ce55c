impergap vref: output level after a 10 us supply ramp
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
.csparam range_sel = {range_sel}

.control
set num_threads=1
save v(vref)
* Gear integration at steps of up to 0.5 us holds the level within 2 uV of 0.1 us steps.
option method=gear
* KLU takes two thirds of Sparse's time on this circuit, to the same figures
option klu
* The level is read once settled, so the step follows the truncation error past 60 us, up to a
* fiftieth of the run.
stop when time = 60u
tran 0.5u 160u
set nostepsizelimit
resume
unset nostepsizelimit
meas tran vref avg v(vref) from=150u to=160u
let nominal = 0.6 + 0.4*range_sel
let vref_err_pct = (vref - nominal)/nominal*100
print vref vref_err_pct
.endc
.end
