impergap trim: production trim of one sample at 27 C through the tester's path, then VREF in both ranges at 27 C or at both temperature ends
.include netlist/impergap.spice
.include bench/fixture.spice

.param ramp_end = 10u
.param stop_time = 70u
.param write_time = 72u
.param range_time = 120u
.param step_pct = 0.55

vsupply supply 0 pwl(0 0 {ramp_end} {vdd})
rsupply supply vdd 10
vrange range_source 0 pwl(0 0 {ramp_end} 0 {ramp_end + 1n} {vdd} {range_time} {vdd} {range_time + 1n} 0)
rrange range_source range 1k
xdut vdd 0 range vref clk reset_n write data2 data1 data0 lock code2 code1 code0 locked impergap
xload vref 0 sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6 MF=1
vcomparator comparator_supply 0 {vdd}
xcomparator vref comparator_supply 0 comparator_input
xreadback code2 code1 code0 locked vdd 0 trim_readback

* The production test reads VREF through a path that may draw 1 nA, leakage included.
itester vref 0 dc 1n

* Power-on reset, then the boot code's write with the lock, one CLK pulse of 10 ns. The run
* stops at stop_time, where the code, the write and the lock are set by alter, and resumes.
vreset reset_source 0 pwl(0 0 {ramp_end + 2u} 0 {ramp_end + 2u + 1n} {vdd})
rreset reset_source reset_n 1k
xpulse clock_source 0 write_pulse at={write_time}
rclock clock_source clk 1k
vwrite write_source 0 dc 0
rwrite write_source write 1k
vdata2 data2_source 0 dc 0
rdata2 data2_source data2 1k
vdata1 data1_source 0 dc 0
rdata1 data1_source data1 1k
vdata0 data0_source 0 dc 0
rdata0 data0_source data0 1k
vlock lock_source 0 dc 0
rlock lock_source lock 1k

.param ends = 0
.csparam ends = {ends}
.csparam step_pct = {step_pct}
.csparam supply_level = {vdd}
.csparam stop_time = {stop_time}

.control
set num_threads=1
* KLU takes two thirds of Sparse's time on this circuit
option klu
save v(vref) v(code2) v(code1) v(code0) v(locked)

* Untrimmed, at the reset code, in the 1.0 V range at 27 C, through the tester's path. At
* 27 C the same run goes on to the write, and at the ends each temperature has a run of its own.
option temp = 27
let untrimmed_start = stop_time - 10u
if ends > 0.5
  tran 1u $&stop_time
else
  stop when time > $&stop_time
  tran 1u 160u
end
meas tran untrimmed avg v(vref) from=$&untrimmed_start to=$&stop_time
let error_pct = (untrimmed - 1.0)*100
let code = 4 - floor(error_pct/step_pct + 0.5)
if code < 0
  let code = 0
end
if code > 7
  let code = 7
end
let level2 = floor(code/4)*supply_level
let level1 = floor((code - 4*floor(code/4))/2)*supply_level
let level0 = (code - 2*floor(code/2))*supply_level
set untrimmed_value = "$&untrimmed"
set code_value = "$&code"
set level2_value = "$&level2"
set level1_value = "$&level1"
set level0_value = "$&level0"

* At the ends, the middle of the range is run too, where the temperature coefficient puts the peak.
if ends > 0.5
  set temperatures = ( -40 42.5 125 )
else
  set temperatures = ( 27 )
end
set readback_errors_value = 0
set worst_low_value = 0
set worst_high_value = 0

* The boot code writes the stored code with the lock after a power-on, and the tester's path is gone.
* Each run is a plot of its own, so the figures cross from one run to the next as variables.
foreach temperature $temperatures
  if ends > 0.5
    alterparam write_time = 20u
    alterparam range_time = 70u
    reset
    option temp = $temperature
    stop when time > 15u
    tran 1u 110u
  end
  alter itester dc = 0
  alter vdata2 dc = $level2_value
  alter vdata1 dc = $level1_value
  alter vdata0 dc = $level0_value
  alter vlock dc = $&supply_level
  alter vwrite dc = $&supply_level
  delete all
  resume

  let code = $code_value
  let half = supply_level/2
  if ends > 0.5
    let read_high = 60u
    let read_low = 100u
  else
    let read_high = 110u
    let read_low = 150u
  end
  let end_high = read_high + 10u
  let end_low = read_low + 10u
  let read_time = read_low + 9u
  meas tran high avg v(vref) from=$&read_high to=$&end_high
  meas tran low avg v(vref) from=$&read_low to=$&end_low
  meas tran code2_level find v(code2) at=$&read_time
  meas tran code1_level find v(code1) at=$&read_time
  meas tran code0_level find v(code0) at=$&read_time
  meas tran locked_level find v(locked) at=$&read_time
  let read = 0
  if code2_level > half
    let read = read + 4
  end
  if code1_level > half
    let read = read + 2
  end
  if code0_level > half
    let read = read + 1
  end
  let errors = $readback_errors_value
  if abs(read - code) > 0.5
    let errors = errors + 1
  end
  if locked_level < half
    let errors = errors + 1
  end
  set readback_errors_value = "$&errors"

  * worst error of the part over the temperatures run
  let worst_low = $worst_low_value
  let worst_high = $worst_high_value
  let error_low_now = (low - 0.6)/0.6*100
  let error_high_now = (high - 1.0)*100
  if abs(error_low_now) > abs(worst_low)
    let worst_low = error_low_now
  end
  if abs(error_high_now) > abs(worst_high)
    let worst_high = error_high_now
  end
  set worst_low_value = "$&worst_low"
  set worst_high_value = "$&worst_high"
  if $temperature < 0
    set cold_high = "$&high"
    set cold_low = "$&low"
  end
  if $temperature > 100
    set hot_high = "$&high"
    set hot_low = "$&low"
  end
  if $temperature = 27
    set room_high = "$&high"
    set room_low = "$&low"
  end
end

let untrimmed = $untrimmed_value
let trim_code = $code_value
let readback_errors = $readback_errors_value
print untrimmed trim_code readback_errors
if readback_errors > 0
  echo "the register does not read back the written code and lock: no trim figure"
else
  if ends > 0.5
    let vref_cold_low = $cold_low
    let vref_cold_high = $cold_high
    let vref_hot_low = $hot_low
    let vref_hot_high = $hot_high
    let worst_error_low_pct = $worst_low_value
    let worst_error_high_pct = $worst_high_value
    print vref_cold_low vref_cold_high vref_hot_low vref_hot_high
    print worst_error_low_pct worst_error_high_pct
  else
    let vref_low = $room_low
    let vref_high = $room_high
    let error_low_pct = (vref_low - 0.6)/0.6*100
    let error_high_pct = (vref_high - 1.0)*100
    print vref_low vref_high error_low_pct error_high_pct
  end
end
.endc
.end
