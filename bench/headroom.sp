impergap headroom: output branch with the top of R3 raised as in a part that reads high, highest code, 1.0 V range
.include netlist/impergap.spice
.include bench/fixture.spice

* The supply steps up by 50 mV at 200 us, so that each run reads the DC rejection too.
vsupply supply 0 pwl(0 0 10u {vdd} 200u {vdd} 201u {vdd + 0.05})
rsupply supply vdd 10
vrange range_source 0 pwl(0 0 10u {vdd})
rrange range_source range 1k

xdut vdd 0 range vref clk reset_n write data2 data1 data0 lock code2 code1 code0 locked impergap
xreadback code2 code1 code0 locked vdd 0 trim_readback

* power-on reset, then code 7, which puts the top of R3 on VREF, written at 100 us in one CLK pulse
vreset reset_source 0 pwl(0 0 12u 0 12.001u {vdd})
rreset reset_source reset_n 1k
xpulse clock_source 0 write_pulse at=100u
rclock clock_source clk 1k
vwrite write_source 0 pwl(0 0 99u 0 99.001u {vdd} 100.5u {vdd} 100.501u 0)
rwrite write_source write 1k
vdata data_source 0 pwl(0 0 10u {vdd})
rdata2 data_source data2 1k
rdata1 data_source data1 1k
rdata0 data_source data0 1k
rlock lock 0 1k
xload vref 0 sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6 MF=1
vcomparator comparator_supply 0 {vdd}
xcomparator vref comparator_supply 0 comparator_input

* A negative conductance of share/R3 across R3 scales its load by 1/(1 - share), as a part whose output mirror runs high.
.param share = 0
.param r3_measured = 330k
gpart 0 xdut.xcore.top xdut.xcore.top 0 {share/r3_measured}

* a copy of bgr_res fed 1 uA at its top reads R3 at the corner
xmeter 0 0 0 meter_top meter_high0 meter_high1 meter_high2 meter_high3 meter_high4 meter_high5 meter_high6
+ meter_low0 meter_low1 meter_low2 meter_low3 meter_low4 meter_low5 meter_low6 meter_low7 0 bgr_res
imeter 0 meter_top 1u

.csparam supply_level = {vdd}

.control
set num_threads=1
* KLU takes two thirds of Sparse's time on this circuit
option klu
* Gear integration at steps of up to 0.5 us gives the levels of 0.1 us trapezoidal steps to 1e-10.
option method=gear
save v(vref) v(meter_top)
let shares = vector(3)
let shares[1] = 1 - 1/1.02
let shares[2] = 1 - 1/1.031
let top_level = vector(3)
let current = vector(3)
let rejection = vector(3)
let r3 = 0
let run = 0
while run < 3
  if run > 0
    let share_now = shares[run]
    alterparam share = $&share_now
    alterparam r3_measured = $&r3
    reset
  end
  tran 0.5u 400u
  let r3_volts = 0
  meas tran r3_volts avg v(meter_top) from=190u to=200u
  let r3 = r3_volts/1u
  let top_before = 0
  let top_after = 0
  meas tran top_before avg v(vref) from=190u to=200u
  meas tran top_after avg v(vref) from=390u to=400u
  let top_level[run] = top_before
  let current[run] = top_before*(1 - shares[run])/r3
  let rejection[run] = 20*log10(0.05/abs(top_after - top_before))
  let run = run + 1
end

* run 0 is the nominal level, run 1 a part 2 % high, run 2 a top of R3 3.1 % high
let top_nominal = top_level[0]
let top_part = top_level[1]
let top_margin = top_level[2]
let headroom_part_v = supply_level - top_part
let branch_error_part_pct = (current[1]/current[0] - 1)*100
let branch_error_margin_pct = (current[2]/current[0] - 1)*100
let rejection_nominal_db = rejection[0]
let rejection_part_db = rejection[1]
let rejection_margin_db = rejection[2]
print top_nominal top_part top_margin headroom_part_v
print branch_error_part_pct branch_error_margin_pct
print rejection_nominal_db rejection_part_db rejection_margin_db
.endc
.end
