impergap clock: supply current and VREF with CLK running at 50 MHz and no write
.include netlist/impergap.spice
.include bench/fixture.spice

.param clock_start = 150u
.param read_start = 150.5u
.param stop = 151u

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10
vrange range_source 0 pwl(0 0 10u 0 10.001u {range_sel*vdd})
rrange range_source range 1k
xdut vdd 0 range vref clk reset_n write data2 data1 data0 lock code2 code1 code0 locked impergap
xreadback code2 code1 code0 locked vdd 0 trim_readback
xload vref 0 sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6 MF=1
vcomparator comparator_supply 0 {vdd}
xcomparator vref comparator_supply 0 comparator_input

* power-on reset, the trim inputs held low
vreset reset_source 0 pwl(0 0 12u 0 12.001u {vdd})
rreset reset_source reset_n 1k
rwrite write 0 1k
rdata2 data2 0 1k
rdata1 data1 0 1k
rdata0 data0 0 1k
rlock lock 0 1k

* The chip's 50 MHz clock, from an XSPICE oscillator gated on at clock_start, reaches CLK
* through 1 kOhm with 1 ns edges. Its bridge places a breakpoint at every edge, which a
* repeated PULSE source does not, so no edge is stepped over.
vcontrol control 0 0
aoscillator control clock_free oscillator
.model oscillator d_osc(cntl_array=[0 1] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
venable enable_source 0 pwl(0 0 {clock_start} 0 {clock_start + 1n} 1)
aenable [enable_source] [enable] enable_bridge
.model enable_bridge adc_bridge(in_low=0.4 in_high=0.6)
agate [clock_free enable] clock_gated clock_and
.model clock_and d_and(rise_delay=1e-12 fall_delay=1e-12)
aclock [clock_gated] [clock_source] clock_bridge
.model clock_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
rclock clock_source clk 1k

.csparam range_sel = {range_sel}
.csparam clock_start = {clock_start}
.csparam read_start = {read_start}
.csparam stop = {stop}

.control
set num_threads=1
option klu
save v(vref) i(vsupply)
* The level before the clock is read once settled, so the step follows the truncation error up
* to a fiftieth of the run, and the clock's edges are breakpoints of their own.
set nostepsizelimit
tran 0.1u $&stop
unset nostepsizelimit

* still, then with the clock running
let still_start = clock_start - 10u
meas tran vref_still avg v(vref) from=$&still_start to=$&clock_start
meas tran idd_still avg i(vsupply) from=$&still_start to=$&clock_start
meas tran vref_clocked avg v(vref) from=$&read_start to=$&stop
meas tran vref_high max v(vref) from=$&read_start to=$&stop
meas tran vref_low min v(vref) from=$&read_start to=$&stop
meas tran idd_clocked avg i(vsupply) from=$&read_start to=$&stop
let nominal = 0.6 + 0.4*range_sel
if abs(vref_still - nominal) > 0.03*nominal
  echo "vref lies outside 3 % of nominal before the clock starts: no clock figure"
else
  let idd_still_ua = -idd_still*1e6
  let idd_ua = -idd_clocked*1e6
  let shift_pct = (vref_clocked - vref_still)/vref_still*100
  let ripple_pct = (vref_high - vref_low)/vref_still*100
  print idd_still_ua idd_ua shift_pct ripple_pct
end
.endc
.end
