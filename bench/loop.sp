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
* find every operating point by 10 ms of transient on a ramped supply, long enough for the start-up and the filter bypass to let go, since Newton from a guess can land on a dead core
optran 0 0 0 1u 10m 20u

* voltage injection into both gate paths, then current injection
ac dec 40 1 100meg
alter vprobe acmag=0
alter vbias acmag=0
alter iprobe acmag=1
ac dec 40 1 100meg

* voltage injection into the bias gate alone, then into the mirror gates alone
alter iprobe acmag=0
alter vbias acmag=1
ac dec 40 1 100meg
alter vbias acmag=0
alter vprobe acmag=1
ac dec 40 1 100meg

* core current at the operating point of the ac runs
op
let unit = -1/i(vunit_meter)
let core_op = v(xdut.nb)/(r1_units*unit) + (v(xdut.nb) - v(xdut.eb))/(r0_units*unit)
set core_op_value = $&core_op

* core current after a power-on from all nodes at zero
save v(xdut.nb) v(xdut.eb) i(vunit_meter)
tran 0.1u 160u uic
let unit = -1/i(vunit_meter)
let core = v(xdut.nb)/(r1_units*unit) + (v(xdut.nb) - v(xdut.eb))/(r0_units*unit)
meas tran core_tran avg core from=150u to=160u
let core_op = $core_op_value
let core_tran_ua = core_tran*1e6
let core_op_ua = core_op*1e6
print core_tran_ua core_op_ua

* the ac runs must stand on the transient's state, not on a dead core
if abs(core_op - core_tran) > 0.2*core_tran
  echo "operating point is not the transient's: no loop figure"
else
  * Tian's loop gain from the first two runs
  setplot ac2
  let tv = -ac1.v(pg_amp)/ac1.v(pg)
  let ti = -(1 + ac2.i(vprobe) + ac2.i(vbias))/(ac2.i(vprobe) + ac2.i(vbias))
  let loop = (tv*ti - 1)/(tv + ti + 2)

  * nbias local loop alone: each run plus the share of the mirror-gate run that brings pg to zero
  let held_voltage = -ac3.v(pg)/ac4.v(pg)
  let held_current = -ac2.v(pg)/ac4.v(pg)
  let local_amp_v = ac3.v(pg_amp) + held_voltage*ac4.v(pg_amp)
  let local_bias_v = ac3.v(pg_bias) + held_voltage*ac4.v(pg_bias)
  let local_probe_i = ac2.i(vbias) + held_current*ac4.i(vbias)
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
