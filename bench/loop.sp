impergap loop: OTA loop broken between pg_amp and pg by Tian's probe
.include netlist/impergap.spice
.include bench/fixture.spice

vsupply supply 0 dc {vdd}
vrange range_source 0 dc {vdd}
vcomparator comparator_supply 0 {vdd}

* main loop: the mirror gates follow vprobe and the bias gate vbias, both injected at once
rsupply supply vdd 10
rrange range_source range 1k
* mid code, as the wrapper holds it
xdut vdd 0 range vref pg_amp pg pg_bias clk reset_n write data2 data1 data0 lock code2 code1 code0 locked impergap_open
* The operating point holds the register in reset, which selects the mid code as after release.
xtrim clk reset_n write data2 data1 data0 lock 0 trim_idle release=12u
xreadback code2 code1 code0 locked vdd 0 trim_readback
vprobe pg pg_amp dc 0 ac 1
vbias pg_bias pg_amp dc 0 ac 1
iprobe 0 pg_amp dc 0 ac 0
xload vref 0 sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6 MF=1
xcomparator vref comparator_supply 0 comparator_input

.control
set num_threads=1

* core current after a power-on from all nodes at zero, run before optran is set, which uic would run for nothing
save v(xdut.nb) v(xdut.eb) i(vunit_meter) i(vhead_meter)
tran 0.5u 160u uic
let unit = -1/i(vunit_meter)
let head = -1/i(vhead_meter)
let core = v(xdut.nb)/(r1_units*unit) + (v(xdut.nb) - v(xdut.eb))/(r0_units*unit + head)
meas tran core_tran avg core from=150u to=160u
delete all
save v(pg_amp) v(pg) v(pg_bias) i(vprobe) i(vbias) v(xdut.nb) v(xdut.eb) i(vunit_meter) i(vhead_meter)

* Each ac run finds its operating point by 10 ms of transient on a ramped supply, since Newton from a guess can land
* on a dead core. Gear integration with steps of up to 100 us settles the start-up's leakage nodes, where the
* trapezoidal rule leaves its last steps ringing off the DC level. keepopinfo keeps each operating point as a plot.
option method=gear
option keepopinfo
optran 0 0 0 100u 10m 20u

* current injection, then voltage injection into the bias gate alone and into the mirror gates alone
alter vprobe acmag=0
alter vbias acmag=0
alter iprobe acmag=1
ac dec 40 1 100meg
alter iprobe acmag=0
alter vbias acmag=1
ac dec 40 1 100meg
alter vbias acmag=0
alter vprobe acmag=1
ac dec 40 1 100meg

* core current at the operating point of each ac run, and its worst share off the transient's
setplot const
let core_tran = tran1.core_tran
let core_op = 0
let worst_share = 0
foreach point op1 op2 op3
  setplot $point
  let unit = -1/i(vunit_meter)
  let head = -1/i(vhead_meter)
  let const.core_op = v(xdut.nb)/(r1_units*unit) + (v(xdut.nb) - v(xdut.eb))/(r0_units*unit + head)
  setplot const
  let share = abs(core_op - core_tran)/core_tran
  if share > worst_share
    let worst_share = share
  end
end
let core_tran_ua = core_tran*1e6
let core_op_ua = core_op*1e6
print core_tran_ua core_op_ua

* the ac runs must stand on the transient's state, not on a dead core
if worst_share > 0.2
  echo "operating point is not the transient's: no loop figure"
else
  setplot ac3
  * Tian's loop gain, the voltage injection into both gate paths being the sum of the two runs
  let tv = -(ac2.v(pg_amp) + ac3.v(pg_amp))/(ac2.v(pg) + ac3.v(pg))
  let ti = -(1 + ac1.i(vprobe) + ac1.i(vbias))/(ac1.i(vprobe) + ac1.i(vbias))
  let loop = (tv*ti - 1)/(tv + ti + 2)

  * nbias local loop alone: each run plus the share of the mirror-gate run that brings pg to zero
  let held_voltage = -ac2.v(pg)/ac3.v(pg)
  let held_current = -ac1.v(pg)/ac3.v(pg)
  let local_amp_v = ac2.v(pg_amp) + held_voltage*ac3.v(pg_amp)
  let local_bias_v = ac2.v(pg_bias) + held_voltage*ac3.v(pg_bias)
  let local_probe_i = ac1.i(vbias) + held_current*ac3.i(vbias)
  let tv_local = -local_amp_v/local_bias_v
  let ti_local = -(1 + local_probe_i)/local_probe_i
  let loop_local = (tv_local*ti_local - 1)/(tv_local + ti_local + 2)

  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac crossover when loop_db=0 fall=1
  meas ac phase_at_crossover find loop_phase when loop_db=0 fall=1
  let pm_deg = 180 + phase_at_crossover
  let crossover_khz = crossover/1e3
  let dc_gain_db = loop_db[0]

  * local loop: a positive real part is negative feedback
  let bias_loop_dc = real(loop_local[0])
  let local_magnitude = mag(loop_local)
  meas ac bias_loop_crossover find local_magnitude at=crossover
  print pm_deg crossover_khz dc_gain_db bias_loop_dc bias_loop_crossover

  * loop gain and phase for doc/plots.py
  set wr_singlescale
  set wr_vecnames
  wrdata loop.dat loop_db loop_phase
end
.endc
.end
