impergap trim: production trim of one sample at 27 C, then VREF in both ranges at 27 C and at both temperature ends
.include netlist/impergap.spice
.include bench/fixture.spice

* At ff_hot the default truncation-error control lets the register's flops take a write wrongly,
* so every deck that writes a code runs with a tighter trtol and reltol.
.options trtol=0.3 reltol=1e-4
.param ramp_end = 10u
.param write_time = 100u
.param range_time = 200u
.param step_pct = 0.55
.param write_level = 0
.param data2 = 1
.param data1 = 0
.param data0 = 0

vsupply supply 0 pwl(0 0 {ramp_end} {vdd})
rsupply supply vdd 10
vrange range_source 0 pwl(0 0 {ramp_end} 0 {ramp_end + 1n} {vdd} {range_time} {vdd} {range_time + 1n} 0)
rrange range_source range 1k
xdut vdd 0 range vref clk reset_n write data2 data1 data0 lock code2 code1 code0 locked impergap
xload vref 0 sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6 MF=1
vcomparator comparator_supply 0 {vdd}
xcomparator vref comparator_supply 0 comparator_input
xreadback code2 code1 code0 locked vdd 0 trim_readback

* power-on reset, then one write with the lock and two more clock edges for break before make
vreset reset_source 0 pwl(0 0 {ramp_end + 2u} 0 {ramp_end + 2u + 1n} {vdd})
rreset reset_source reset_n 1k
vclock clock_source 0 pwl(0 0 {write_time} 0 {write_time + 1n} {vdd} {write_time + 0.5u} {vdd} {write_time + 0.5u + 1n} 0
+ {write_time + 1u} 0 {write_time + 1u + 1n} {vdd} {write_time + 1.5u} {vdd} {write_time + 1.5u + 1n} 0
+ {write_time + 2u} 0 {write_time + 2u + 1n} {vdd} {write_time + 2.5u} {vdd} {write_time + 2.5u + 1n} 0)
rclock clock_source clk 1k
vwrite write_source 0 pwl(0 0 {write_time - 1u} 0 {write_time - 1u + 1n} {write_level*vdd}
+ {write_time + 0.5u} {write_level*vdd} {write_time + 0.5u + 1n} 0)
rwrite write_source write 1k
vdata2 data2_source 0 pwl(0 0 {ramp_end} {data2*vdd})
rdata2 data2_source data2 1k
vdata1 data1_source 0 pwl(0 0 {ramp_end} {data1*vdd})
rdata1 data1_source data1 1k
vdata0 data0_source 0 pwl(0 0 {ramp_end} {data0*vdd})
rdata0 data0_source data0 1k
vlock lock_source 0 pwl(0 0 {ramp_end} {vdd})
rlock lock_source lock 1k

.csparam step_pct = {step_pct}
.csparam supply_level = {vdd}

.control
set num_threads=1
save v(vref) v(code2) v(code1) v(code0) v(locked)

* untrimmed, at the reset code, in the 1.0 V range at 27 C
option temp = 27
tran 0.1u 290u
meas tran untrimmed avg v(vref) from=180u to=190u
let error_pct = (untrimmed - 1.0)*100
let code = 4 - floor(error_pct/step_pct + 0.5)
if code < 0
  let code = 0
end
if code > 7
  let code = 7
end
let bit2 = floor(code/4)
let bit1 = floor((code - 4*bit2)/2)
let bit0 = code - 4*bit2 - 2*bit1
set untrimmed_value = "$&untrimmed"
set code_value = "$&code"

* Each run is a plot of its own, so the figures cross from one run to the next as variables.
* the boot code writes the stored code with the lock after every power-on reset
alterparam write_level = 1
alterparam data2 = $&bit2
alterparam data1 = $&bit1
alterparam data0 = $&bit0
reset

option temp = 27
tran 0.1u 290u
let code = $code_value
let half = supply_level/2
meas tran high_room avg v(vref) from=180u to=190u
meas tran low_room avg v(vref) from=280u to=290u
meas tran code2_room find v(code2) at=289u
meas tran code1_room find v(code1) at=289u
meas tran code0_room find v(code0) at=289u
meas tran locked_room find v(locked) at=289u
let read = 0
if code2_room > half
  let read = read + 4
end
if code1_room > half
  let read = read + 2
end
if code0_room > half
  let read = read + 1
end
let errors = 0
if abs(read - code) > 0.5
  let errors = errors + 1
end
if locked_room < half
  let errors = errors + 1
end
set high_room_value = "$&high_room"
set low_room_value = "$&low_room"
set errors_room_value = "$&errors"

option temp = -40
tran 0.1u 290u
let code = $code_value
let half = supply_level/2
meas tran high_cold avg v(vref) from=180u to=190u
meas tran low_cold avg v(vref) from=280u to=290u
meas tran code2_cold find v(code2) at=289u
meas tran code1_cold find v(code1) at=289u
meas tran code0_cold find v(code0) at=289u
meas tran locked_cold find v(locked) at=289u
let read = 0
if code2_cold > half
  let read = read + 4
end
if code1_cold > half
  let read = read + 2
end
if code0_cold > half
  let read = read + 1
end
let errors = 0
if abs(read - code) > 0.5
  let errors = errors + 1
end
if locked_cold < half
  let errors = errors + 1
end
set high_cold_value = "$&high_cold"
set low_cold_value = "$&low_cold"
set errors_cold_value = "$&errors"

option temp = 125
tran 0.1u 290u
let code = $code_value
let half = supply_level/2
meas tran high_hot avg v(vref) from=180u to=190u
meas tran low_hot avg v(vref) from=280u to=290u
meas tran code2_hot find v(code2) at=289u
meas tran code1_hot find v(code1) at=289u
meas tran code0_hot find v(code0) at=289u
meas tran locked_hot find v(locked) at=289u
let read = 0
if code2_hot > half
  let read = read + 4
end
if code1_hot > half
  let read = read + 2
end
if code0_hot > half
  let read = read + 1
end
let errors = 0
if abs(read - code) > 0.5
  let errors = errors + 1
end
if locked_hot < half
  let errors = errors + 1
end
set high_hot_value = "$&high_hot"
set low_hot_value = "$&low_hot"
set errors_hot_value = "$&errors"

let untrimmed = $untrimmed_value
let trim_code = $code_value
let readback_errors = $errors_room_value + $errors_cold_value + $errors_hot_value
print untrimmed trim_code readback_errors
if readback_errors > 0
  echo "the register does not read back the written code and lock: no trim figure"
else
  let vref_low = $low_room_value
  let vref_high = $high_room_value
  let vref_cold_low = $low_cold_value
  let vref_cold_high = $high_cold_value
  let vref_hot_low = $low_hot_value
  let vref_hot_high = $high_hot_value
  print vref_low vref_high vref_cold_low vref_cold_high vref_hot_low vref_hot_high
end
.endc
.end
