impergap trim steps: codes 0 to 7 written in turn through the register, then 0 again, in one range
.include netlist/impergap.spice
.include bench/fixture.spice

.param ramp_end = 10u
.param first_write = 60u
.param period = 40u

vsupply supply 0 pwl(0 0 {ramp_end} {vdd})
rsupply supply vdd 10
vrange range_source 0 pwl(0 0 {ramp_end} 0 {ramp_end + 1n} {range_sel*vdd})
rrange range_source range 1k
xdut vdd 0 range vref clk reset_n write data2 data1 data0 lock code2 code1 code0 locked impergap
xload vref 0 sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6 MF=1
vcomparator comparator_supply 0 {vdd}
xcomparator vref comparator_supply 0 comparator_input
xreadback code2 code1 code0 locked vdd 0 trim_readback

* power-on reset, then a write every period, each one CLK pulse of 10 ns as at 50 MHz
vreset reset_source 0 pwl(0 0 {ramp_end + 2u} 0 {ramp_end + 2u + 1n} {vdd})
rreset reset_source reset_n 1k
xpulse0 pulse0 0 write_pulse at={first_write}
xpulse1 pulse1 pulse0 write_pulse at={first_write + period}
xpulse2 pulse2 pulse1 write_pulse at={first_write + 2*period}
xpulse3 pulse3 pulse2 write_pulse at={first_write + 3*period}
xpulse4 pulse4 pulse3 write_pulse at={first_write + 4*period}
xpulse5 pulse5 pulse4 write_pulse at={first_write + 5*period}
xpulse6 pulse6 pulse5 write_pulse at={first_write + 6*period}
xpulse7 pulse7 pulse6 write_pulse at={first_write + 7*period}
xpulse8 clock_source pulse7 write_pulse at={first_write + 8*period}
rclock clock_source clk 1k
vwrite write_source 0 pulse(0 {vdd} {first_write - 1u} 1n 1n 1.5u {period})
rwrite write_source write 1k

* the code counts up from 0 at each write, and 0 follows 7
vdata0 data0_source 0 pulse(0 {vdd} {first_write + 0.5*period} 1n 1n {period} {2*period})
rdata0 data0_source data0 1k
vdata1 data1_source 0 pulse(0 {vdd} {first_write + 1.5*period} 1n 1n {2*period} {4*period})
rdata1 data1_source data1 1k
vdata2 data2_source 0 pulse(0 {vdd} {first_write + 3.5*period} 1n 1n {4*period} {8*period})
rdata2 data2_source data2 1k
rlock lock 0 1k

.csparam first_write = {first_write}
.csparam period = {period}
.csparam range_sel = {range_sel}

.control
set num_threads=1
* KLU takes two thirds of Sparse's time on this circuit
option klu
save v(vref)
let stop = first_write + 9*period
tran 0.5u $&stop

* level at the end of each period, and the last time outside 0.1 % of it
let step_min = 1e9
let step_max = -1e9
let write_settle_us = 0
let previous = 0
foreach k 0 1 2 3 4 5 6 7 8
  let written = first_write + $k*period
  let start = written + period - 6u
  let end = written + period - 1u
  meas tran level_$k avg v(vref) from=$&start to=$&end
  let band = abs(v(vref) - level_$k) - 0.001*level_$k
  meas tran last_$k when band=0 cross=last from=$&written to=$&end
  let settle = (last_$k - written)*1e6
  if settle > write_settle_us
    let write_settle_us = settle
  end
  if $k > 0
    if $k < 8
      let step = (level_$k/previous - 1)*100
      if step < step_min
        let step_min = step
      end
      if step > step_max
        let step_max = step
      end
    end
  end
  let previous = level_$k
end

let nominal = 0.6 + 0.4*range_sel
let step_min_pct = step_min
let step_max_pct = step_max
let monotonic = 0
if step_min > 0
  let monotonic = 1
end
print level_0 level_4 level_7
if abs(level_4 - nominal) > 0.03*nominal
  echo "vref at code 4 lies outside 3 % of nominal: no trim figure"
else
  print step_min_pct step_max_pct monotonic write_settle_us
end
.endc
.end
