impergap psrr: supply rejection from VDD to VREF
.include netlist/impergap.spice
.include bench/fixture.spice

vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 10
vrange range_source 0 dc {range_sel*vdd}
rrange range_source range 1k
xdut vdd 0 range vref clk reset_n write data2 data1 data0 lock code2 code1 code0 locked impergap
* The operating point holds the register in reset, which selects the mid code as after release.
xtrim clk reset_n write data2 data1 data0 lock 0 trim_idle release=12u
xreadback code2 code1 code0 locked vdd 0 trim_readback
xload vref 0 sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6 MF=1
vcomparator comparator_supply 0 {vdd}
xcomparator vref comparator_supply 0 comparator_input
* starting state of the transient that finds the operating point, with the bias diode near its level
.nodeset v(xdut.xcore.na)=0.75 v(xdut.xcore.nb)=0.75 v(xdut.xcore.eb)=0.70 v(xdut.xcore.nraw)=0.65 v(xdut.xcore.nbias)=0.65
.csparam range_sel = {range_sel}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* core current after a power-on from all nodes at zero, run before optran is set, which uic would run for nothing
save v(xdut.xcore.nb) v(xdut.xcore.eb) i(vunit_meter) i(vhead_meter)
tran 0.5u 160u uic
let unit = -1/i(vunit_meter)
let head = -1/i(vhead_meter)
let core = v(xdut.xcore.nb)/(r1_units*unit) + (v(xdut.xcore.nb) - v(xdut.xcore.eb))/(r0_units*unit + head)
meas tran core_tran avg core from=150u to=160u
delete all
save v(vref) v(xdut.xcore.nb) v(xdut.xcore.eb) i(vunit_meter) i(vhead_meter)

* The ac run finds its operating point by 10 ms of transient on a ramped supply, since Newton from a guess can land
* on a dead core. Gear integration with steps of up to 100 us settles the start-up's leakage nodes, where the
* trapezoidal rule leaves its last steps ringing off the DC level. keepopinfo keeps the operating point as a plot.
option method=gear
option keepopinfo
optran 0 0 0 100u 10m 20u

* rejection
ac dec 20 0.5 20k
let gain = mag(v(vref))

* core current at the operating point of the ac run
setplot op1
let unit = -1/i(vunit_meter)
let head = -1/i(vhead_meter)
let core_op = v(xdut.xcore.nb)/(r1_units*unit) + (v(xdut.xcore.nb) - v(xdut.xcore.eb))/(r0_units*unit + head)
let core_tran = tran1.core_tran
let core_tran_ua = core_tran*1e6
let core_op_ua = core_op*1e6
print core_tran_ua core_op_ua

* ngspice can converge to the zero-current state, so the ac run must stand on the transient's
if abs(core_op - core_tran) > 0.2*core_tran
  echo "operating point is not the transient's: no rejection figure"
else
  setplot ac1
  wrdata psrr.dat gain
end
.endc
.end
