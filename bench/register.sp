impergap register: trim register as the kit's cell transistors, one-pulse writes, break before make, lock and read-back
.include bench/fixture.spice

vsupply supply 0 pwl(0 0 2u {vdd})
rsupply supply vdd 10

* power-on reset, released between clock edges after the ramp
vreset reset_power_on 0 pwl(0 0 2.55u 0 2.551u {vdd})
rreset reset_source reset_n 1k

* resets while a code is held, after the last write, each low for 20 ns
* Both codes change at such a reset, so its falling edge gets corners every 0.2 ns through the
* edge and 5 ns beyond, which holds ngspice's steps short enough to resolve an overlap of taps.
.subckt reset_pulse plus minus at=20u
vpulse plus minus pwl(0 0 {at} 0 {at + 0.2n} {-0.2*vdd} {at + 0.4n} {-0.4*vdd} {at + 0.6n} {-0.6*vdd}
+ {at + 0.8n} {-0.8*vdd} {at + 1n} {-vdd} {at + 1.2n} {-vdd} {at + 1.4n} {-vdd} {at + 1.6n} {-vdd}
+ {at + 1.8n} {-vdd} {at + 2n} {-vdd} {at + 2.2n} {-vdd} {at + 2.4n} {-vdd} {at + 2.6n} {-vdd}
+ {at + 2.8n} {-vdd} {at + 3n} {-vdd} {at + 3.2n} {-vdd} {at + 3.4n} {-vdd} {at + 3.6n} {-vdd}
+ {at + 3.8n} {-vdd} {at + 4n} {-vdd} {at + 4.2n} {-vdd} {at + 4.4n} {-vdd} {at + 4.6n} {-vdd}
+ {at + 4.8n} {-vdd} {at + 5n} {-vdd} {at + 5.2n} {-vdd} {at + 5.4n} {-vdd} {at + 5.6n} {-vdd}
+ {at + 5.8n} {-vdd} {at + 6n} {-vdd} {at + 20n} {-vdd} {at + 21n} 0)
.ends
.param reset_locked = 5.33u
.param reset_code0 = 5.55u
xreset_locked reset_after_lock reset_power_on reset_pulse at={reset_locked}
xreset_code0 reset_source reset_after_lock reset_pulse at={reset_code0}
.csparam reset_locked = {reset_locked}
.csparam reset_code0 = {reset_code0}

* a CLK pulse of 10 ns every 100 ns from 2 us, inputs changing between pulses, each pulse
* from the fixture's write pulse so that its edges are resolved
xedge0 edge0 0 write_pulse at={2u + 0*100n}
xedge1 edge1 edge0 write_pulse at={2u + 1*100n}
xedge2 edge2 edge1 write_pulse at={2u + 2*100n}
xedge3 edge3 edge2 write_pulse at={2u + 3*100n}
xedge4 edge4 edge3 write_pulse at={2u + 4*100n}
xedge5 edge5 edge4 write_pulse at={2u + 5*100n}
xedge6 edge6 edge5 write_pulse at={2u + 6*100n}
xedge7 edge7 edge6 write_pulse at={2u + 7*100n}
xedge8 edge8 edge7 write_pulse at={2u + 8*100n}
xedge9 edge9 edge8 write_pulse at={2u + 9*100n}
xedge10 edge10 edge9 write_pulse at={2u + 10*100n}
xedge11 edge11 edge10 write_pulse at={2u + 11*100n}
xedge12 edge12 edge11 write_pulse at={2u + 12*100n}
xedge13 edge13 edge12 write_pulse at={2u + 13*100n}
xedge14 edge14 edge13 write_pulse at={2u + 14*100n}
xedge15 edge15 edge14 write_pulse at={2u + 15*100n}
xedge16 edge16 edge15 write_pulse at={2u + 16*100n}
xedge17 edge17 edge16 write_pulse at={2u + 17*100n}
xedge18 edge18 edge17 write_pulse at={2u + 18*100n}
xedge19 edge19 edge18 write_pulse at={2u + 19*100n}
xedge20 edge20 edge19 write_pulse at={2u + 20*100n}
xedge21 edge21 edge20 write_pulse at={2u + 21*100n}
xedge22 edge22 edge21 write_pulse at={2u + 22*100n}
xedge23 edge23 edge22 write_pulse at={2u + 23*100n}
xedge24 edge24 edge23 write_pulse at={2u + 24*100n}
xedge25 edge25 edge24 write_pulse at={2u + 25*100n}
xedge26 edge26 edge25 write_pulse at={2u + 26*100n}
xedge27 edge27 edge26 write_pulse at={2u + 27*100n}
xedge28 edge28 edge27 write_pulse at={2u + 28*100n}
xedge29 edge29 edge28 write_pulse at={2u + 29*100n}
xedge30 edge30 edge29 write_pulse at={2u + 30*100n}
xedge31 edge31 edge30 write_pulse at={2u + 31*100n}
xedge32 edge32 edge31 write_pulse at={2u + 32*100n}
xedge33 edge33 edge32 write_pulse at={2u + 33*100n}
xedge34 clock_source edge33 write_pulse at={2u + 34*100n}
rclock clock_source clk 1k

* The write at 2.3 us lands while the reset is held and must be ignored. The write at
* 4.4 us repeats the code, so no tap opens. The write at 4.6 us changes the code and locks
* it, and the writes at 4.8 us and 5.0 us must be ignored. The reset at 5.33 us clears the
* lock, the write at 5.4 us loads code 0, and the reset at 5.55 us leaves code 0 for code 4.
vwrite write_source 0 pwl(0 0 2.25u 0 2.251u {vdd} 2.35u {vdd} 2.351u 0
+ 2.75u 0 2.751u {vdd} 2.85u {vdd} 2.851u 0 2.95u 0 2.951u {vdd} 3.05u {vdd} 3.051u 0
+ 3.15u 0 3.151u {vdd} 3.25u {vdd} 3.251u 0 3.35u 0 3.351u {vdd} 3.45u {vdd} 3.451u 0
+ 3.55u 0 3.551u {vdd} 3.65u {vdd} 3.651u 0 3.75u 0 3.751u {vdd} 3.85u {vdd} 3.851u 0
+ 3.95u 0 3.951u {vdd} 4.05u {vdd} 4.051u 0 4.15u 0 4.151u {vdd} 4.25u {vdd} 4.251u 0
+ 4.35u 0 4.351u {vdd} 4.45u {vdd} 4.451u 0 4.55u 0 4.551u {vdd} 4.65u {vdd} 4.651u 0
+ 4.75u 0 4.751u {vdd} 4.85u {vdd} 4.851u 0 4.95u 0 4.951u {vdd} 5.05u {vdd} 5.051u 0
+ 5.35u 0 5.351u {vdd} 5.45u {vdd} 5.451u 0)
rwrite write_source write 1k
vdata0 data0_source 0 pwl(0 0 2.25u 0 2.251u {vdd} 2.75u {vdd} 2.751u 0
+ 2.95u 0 2.951u {vdd} 3.15u {vdd} 3.151u 0 3.35u 0 3.351u {vdd} 3.55u {vdd} 3.551u 0
+ 3.75u 0 3.751u {vdd} 3.95u {vdd} 3.951u 0 4.15u 0 4.151u {vdd} 4.55u {vdd} 4.551u 0
+ 4.75u 0 4.751u {vdd} 4.95u {vdd} 4.951u 0)
rdata0 data0_source data0 1k
vdata1 data1_source 0 pwl(0 0 3.15u 0 3.151u {vdd} 3.55u {vdd} 3.551u 0
+ 3.95u 0 3.951u {vdd} 4.75u {vdd} 4.751u 0 4.95u 0 4.951u {vdd} 5.35u {vdd} 5.351u 0)
rdata1 data1_source data1 1k
vdata2 data2_source 0 pwl(0 0 3.55u 0 3.551u {vdd} 4.55u {vdd} 4.551u 0 4.75u 0 4.751u {vdd}
+ 5.35u {vdd} 5.351u 0)
rdata2 data2_source data2 1k
vlock lock_source 0 pwl(0 0 4.55u 0 4.551u {vdd} 4.65u {vdd} 4.651u 0
+ 4.95u 0 4.951u {vdd} 5.05u {vdd} 5.051u 0)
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


.control
set num_threads=1
* KLU takes two thirds of Sparse's time on this circuit
option klu
save v(select0) v(select1) v(select2) v(select3) v(select4) v(select5) v(select6) v(select7)
+ v(code0) v(code1) v(code2) v(locked)
* Steps of 0.2 ns at most, since a flop took a wrong state with 0.5 ns steps at ff, 1.98 V and -40 C
* where RESET_N, TRIM_WRITE and TRIM_DATA changed in the same nanosecond, and was right at 0.2 ns.
tran 1n 5.6u 0 0.2n

* transitions between 10 % and 90 %, the first rise and fall of each select after the reset
let low = 0.1*supply
let high = 0.9*supply
let worst = 0
foreach n 0 1 2 3 4 5 6 7
  meas tran rise_time trig v(select$n) val=$&low td=2.5u rise=1 targ v(select$n) val=$&high td=2.5u rise=1
  meas tran fall_time trig v(select$n) val=$&high td=2.5u fall=1 targ v(select$n) val=$&low td=2.5u fall=1
  if rise_time > worst
    let worst = rise_time
  end
  if fall_time > worst
    let worst = fall_time
  end
end
let select_transition_ps = worst*1e12
set transition = $&select_transition_ps

* time with two taps closed and with none, on the transient's own steps
* The 1 ns grid below would step over an overlap of a few tens of ps, so these read every step.
let half = 0.5*supply
let taps = (v(select0) gt half) + (v(select1) gt half) + (v(select2) gt half) + (v(select3) gt half)
+ + (v(select4) gt half) + (v(select5) gt half) + (v(select6) gt half) + (v(select7) gt half)
let closed_together = vecmax(taps) gt 1
let points = length(time)
let step = time[1,points-1] - time[0,points-2]
let start = time[0,points-2]
let two = ((taps[0,points-2] gt 1) + (taps[1,points-1] gt 1))/2
let none = ((taps[0,points-2] eq 0) + (taps[1,points-1] eq 0))/2
let at_locked = (start ge reset_locked) & (start lt reset_locked + 20n)
let at_code0 = (start ge reset_code0) & (start lt reset_code0 + 20n)
let elsewhere = 1 - at_locked - at_code0
let overlap_ps = mean(step*two*elsewhere)*length(step)*1e12
let locked_overlap_ps = mean(step*two*at_locked)*length(step)*1e12
let locked_open_ps = mean(step*none*at_locked)*length(step)*1e12
let reset_overlap_ps = mean(step*two*at_code0)*length(step)*1e12
let reset_open_ps = mean(step*none*at_code0)*length(step)*1e12
let reset_step_ps = vecmax(step*((start ge reset_code0) & (start lt reset_code0 + 6n)))*1e12
set closed_together = $&closed_together
set overlap = $&overlap_ps
set locked_overlap = $&locked_overlap_ps
set locked_open = $&locked_open_ps
set reset_overlap = $&reset_overlap_ps
set reset_open = $&reset_open_ps
set reset_step = $&reset_step_ps

* The samples are read on a 1 ns grid, and the scalars of the transient stay behind in its plot.
linearize v(select0) v(select1) v(select2) v(select3) v(select4) v(select5) v(select6) v(select7)
+ v(code0) v(code1) v(code2) v(locked)
let select_transition_ps = $transition
let overlap_ps = $overlap
let locked_overlap_ps = $locked_overlap
let locked_open_ps = $locked_open
let reset_overlap_ps = $reset_overlap
let reset_open_ps = $reset_open
let reset_step_ps = $reset_step
let low = 0.1*supply
let high = 0.9*supply
let half = 0.5*supply
let taps = (v(select0) gt half) + (v(select1) gt half) + (v(select2) gt half) + (v(select3) gt half)
+ + (v(select4) gt half) + (v(select5) gt half) + (v(select6) gt half) + (v(select7) gt half)

* never two taps closed together, on writes and on both resets
let errors = 0
if $closed_together > 0
  echo "two taps closed together"
  let errors = errors + 1
end

* states at 10 ns before each rising edge, and 6 ns after each reset from a held code
* Each write's pulse has closed its new tap by then, so the closed tap is the code's. The
* reset must have closed the mid tap while the steps are still short, or its overlap is not
* resolved.
compose samples values 1990 2090 2190 2290 2390 2490 2590 2690 2790 2890 2990 3090 3190 3290
+ 3390 3490 3590 3690 3790 3890 3990 4090 4190 4290 4390 4490 4590 4690 4790 4890 4990 5090
+ 5190 5290 5336 5390 5490 5556 5590
compose expected_code values 4 4 4 4 4 4 4 4 4 0 0 1 1 2 2 3 3 4 4 5 5 6 6 7 7 7 7 2 2 2 2 2 2 2
+ 4 4 0 4 4
compose expected_locked values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1
+ 0 0 0 0 0
if length(samples) <> length(expected_code) | length(samples) <> length(expected_locked)
  echo "sample and state lists differ in length"
  let errors = errors + 1
end
let index = 0
while index < length(samples)
  let sample = samples[index]
  let code = expected_code[index]
  let bits = vector(12)*0
  let bits[0] = code - 2*floor(code/2)
  let bits[1] = floor(code/2) - 2*floor(code/4)
  let bits[2] = floor(code/4)
  let bits[3] = expected_locked[index]
  let bit = 0
  while bit < 8
    let bits[4 + bit] = code eq bit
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
  let index = index + 1
end

* all taps open for the 10 ns of the write pulse on each change of code
compose change_edges values 8 10 12 14 16 18 20 22 26 34
let open = taps eq 0
let open_min_ns = 1000
let open_max_ns = 0
let index = 0
while index < length(change_edges)
  let first = 1960 + 100*change_edges[index]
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
if open_min_ns < 8 | open_max_ns > 14
  let errors = errors + 1
end

print errors select_transition_ps open_min_ns open_max_ns overlap_ps reset_overlap_ps reset_open_ps
+ locked_overlap_ps locked_open_ps reset_step_ps
.endc
.end
