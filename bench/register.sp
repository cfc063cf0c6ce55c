impergap register: trim register as the kit's cell transistors, one-pulse writes, break before make, lock and read-back

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10

* power-on reset, released between clock edges after the ramp
vreset reset_source 0 pwl(0 0 10.55u 0 10.551u {vdd})
rreset reset_source reset_n 1k

* 10 MHz clock running throughout, rising at 10 us plus a multiple of 100 ns, inputs changing on its falling edges
vclock clock_source 0 pulse(0 {vdd} 10u 1n 1n 49n 100n)
rclock clock_source clk 1k

* The write at 10.3 us lands while the reset is held and must be ignored. The write at
* 12.4 us repeats the code, so no tap opens. The write at 12.6 us changes the code and locks
* it, and the writes at 12.8 us and 13.0 us must be ignored.
vwrite write_source 0 pwl(0 0 10.25u 0 10.251u {vdd} 10.35u {vdd} 10.351u 0
+ 10.75u 0 10.751u {vdd} 10.85u {vdd} 10.851u 0 10.95u 0 10.951u {vdd} 11.05u {vdd} 11.051u 0
+ 11.15u 0 11.151u {vdd} 11.25u {vdd} 11.251u 0 11.35u 0 11.351u {vdd} 11.45u {vdd} 11.451u 0
+ 11.55u 0 11.551u {vdd} 11.65u {vdd} 11.651u 0 11.75u 0 11.751u {vdd} 11.85u {vdd} 11.851u 0
+ 11.95u 0 11.951u {vdd} 12.05u {vdd} 12.051u 0 12.15u 0 12.151u {vdd} 12.25u {vdd} 12.251u 0
+ 12.35u 0 12.351u {vdd} 12.45u {vdd} 12.451u 0 12.55u 0 12.551u {vdd} 12.65u {vdd} 12.651u 0
+ 12.75u 0 12.751u {vdd} 12.85u {vdd} 12.851u 0 12.95u 0 12.951u {vdd} 13.05u {vdd} 13.051u 0)
rwrite write_source write 1k
vdata0 data0_source 0 pwl(0 0 10.25u 0 10.251u {vdd} 10.75u {vdd} 10.751u 0
+ 10.95u 0 10.951u {vdd} 11.15u {vdd} 11.151u 0 11.35u 0 11.351u {vdd} 11.55u {vdd} 11.551u 0
+ 11.75u 0 11.751u {vdd} 11.95u {vdd} 11.951u 0 12.15u 0 12.151u {vdd} 12.55u {vdd} 12.551u 0
+ 12.75u 0 12.751u {vdd} 12.95u {vdd} 12.951u 0)
rdata0 data0_source data0 1k
vdata1 data1_source 0 pwl(0 0 11.15u 0 11.151u {vdd} 11.55u {vdd} 11.551u 0
+ 11.95u 0 11.951u {vdd} 12.75u {vdd} 12.751u 0 12.95u 0 12.951u {vdd})
rdata1 data1_source data1 1k
vdata2 data2_source 0 pwl(0 0 11.55u 0 11.551u {vdd} 12.55u {vdd} 12.551u 0 12.75u 0 12.751u {vdd})
rdata2 data2_source data2 1k
vlock lock_source 0 pwl(0 0 12.55u 0 12.551u {vdd} 12.65u {vdd} 12.651u 0
+ 12.95u 0 12.951u {vdd} 13.05u {vdd} 13.051u 0)
rlock lock_source lock 1k

xregister clk reset_n select0 select1 select2 select3 select4 select5 select6 select7
+ code0 code1 code2 data0 data1 data2 lock locked write vdd 0 trim_reg

* each select drives a selector inverter, and each read-back a gate of the bus
xload0 select0 0 0 vdd vdd select0_b sky130_fd_sc_hd__inv_1
xload1 select1 0 0 vdd vdd select1_b sky130_fd_sc_hd__inv_1
xload2 select2 0 0 vdd vdd select2_b sky130_fd_sc_hd__inv_1
xload3 select3 0 0 vdd vdd select3_b sky130_fd_sc_hd__inv_1
xload4 select4 0 0 vdd vdd select4_b sky130_fd_sc_hd__inv_1
xload5 select5 0 0 vdd vdd select5_b sky130_fd_sc_hd__inv_1
xload6 select6 0 0 vdd vdd select6_b sky130_fd_sc_hd__inv_1
xload7 select7 0 0 vdd vdd select7_b sky130_fd_sc_hd__inv_1
xload_code0 code0 0 0 vdd vdd code0_b sky130_fd_sc_hd__inv_1
xload_code1 code1 0 0 vdd vdd code1_b sky130_fd_sc_hd__inv_1
xload_code2 code2 0 0 vdd vdd code2_b sky130_fd_sc_hd__inv_1
xload_locked locked 0 0 vdd vdd locked_b sky130_fd_sc_hd__inv_1
.csparam supply = {vdd}

* Tighter step control resolves the flops and the select edges. With the default steps,
* ngspice let the new tap close on the edge that opened the old one at ff_hot, and read
* the select edges 35 % slow.
.options trtol=0.3 reltol=1e-4

.control
set num_threads=1
save v(select0) v(select1) v(select2) v(select3) v(select4) v(select5) v(select6) v(select7)
+ v(code0) v(code1) v(code2) v(locked)
tran 1n 13.35u 0 5n

* transitions between 10 % and 90 %, the first rise and fall of each select after the reset
let low = 0.1*supply
let high = 0.9*supply
let worst = 0
foreach n 0 1 2 3 4 5 6 7
  meas tran rise_time trig v(select$n) val=$&low td=10.5u rise=1 targ v(select$n) val=$&high td=10.5u rise=1
  meas tran fall_time trig v(select$n) val=$&high td=10.5u fall=1 targ v(select$n) val=$&low td=10.5u fall=1
  if rise_time > worst
    let worst = rise_time
  end
  if fall_time > worst
    let worst = fall_time
  end
end
let select_transition_ps = worst*1e12
set transition = $&select_transition_ps

* The samples are read on a 1 ns grid, and the scalars of the transient stay behind in its plot.
linearize v(select0) v(select1) v(select2) v(select3) v(select4) v(select5) v(select6) v(select7)
+ v(code0) v(code1) v(code2) v(locked)
let select_transition_ps = $transition
let low = 0.1*supply
let high = 0.9*supply
let half = 0.5*supply

* never two taps closed together
let taps = (v(select0) gt half) + (v(select1) gt half) + (v(select2) gt half) + (v(select3) gt half)
+ + (v(select4) gt half) + (v(select5) gt half) + (v(select6) gt half) + (v(select7) gt half)
let errors = 0
if vecmax(taps) > 1
  echo "two taps closed together"
  let errors = errors + 1
end

* states at 10 ns before each rising edge, the selects as the closed tap
* Each write's pulse has closed its new tap by then, so the tap follows the code.
compose expected_code values 4 4 4 4 4 4 4 4 4 0 0 1 1 2 2 3 3 4 4 5 5 6 6 7 7 7 7 2 2 2 2 2 2 2
compose expected_locked values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1
compose expected_tap values 4 4 4 4 4 4 4 4 4 0 0 1 1 2 2 3 3 4 4 5 5 6 6 7 7 7 7 2 2 2 2 2 2 2
let edge = 0
while edge < length(expected_tap)
  let sample = 9990 + 100*edge
  let code = expected_code[edge]
  let bits = vector(12)*0
  let bits[0] = code - 2*floor(code/2)
  let bits[1] = floor(code/2) - 2*floor(code/4)
  let bits[2] = floor(code/4)
  let bits[3] = expected_locked[edge]
  let bit = 0
  while bit < 8
    let bits[4 + bit] = expected_tap[edge] eq bit
    let bit = bit + 1
  end
  let levels = vector(12)
  let levels[0] = v(code0)[sample]
  let levels[1] = v(code1)[sample]
  let levels[2] = v(code2)[sample]
  let levels[3] = v(locked)[sample]
  let levels[4] = v(select0)[sample]
  let levels[5] = v(select1)[sample]
  let levels[6] = v(select2)[sample]
  let levels[7] = v(select3)[sample]
  let levels[8] = v(select4)[sample]
  let levels[9] = v(select5)[sample]
  let levels[10] = v(select6)[sample]
  let levels[11] = v(select7)[sample]
  let bit = 0
  while bit < 12
    if bits[bit] = 1
      if levels[bit] < high
        let errors = errors + 1
      end
    else
      if levels[bit] > low
        let errors = errors + 1
      end
    end
    let bit = bit + 1
  end
  let edge = edge + 1
end

* all taps open for the high half of the write pulse on each change of code
compose change_edges values 8 10 12 14 16 18 20 22 26
let open = taps eq 0
let open_min_ns = 1000
let open_max_ns = 0
let index = 0
while index < length(change_edges)
  let first = 9960 + 100*change_edges[index]
  let last = first + 180
  let open_ns = mean(open[first,last])*181
  if open_ns < open_min_ns
    let open_min_ns = open_ns
  end
  if open_ns > open_max_ns
    let open_max_ns = open_ns
  end
  let index = index + 1
end
if open_min_ns < 40 | open_max_ns > 60
  let errors = errors + 1
end

print errors select_transition_ps open_min_ns open_max_ns
.endc
.end
