impergap loop: OTA loop broken between pg_amp and pg by Tian's probe
.include netlist/impergap.spice
.include bench/fixture.spice

vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
vrange range_source 0 dc {vdd} pwl(0 0 10u 0 10.001u {vdd})
vcomparator comparator_supply 0 {vdd}

* main loop: every pg gate follows the probe
rsupply supply vdd 10
rrange range_source range 1k
xdut vdd 0 range vref pg_amp pg pg impergap_open
vprobe pg pg_amp dc 0 ac 1
iprobe 0 pg_amp dc 0 ac 0
xload vref 0 sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6 MF=1
xcomparator vref comparator_supply 0 comparator_input

* nbias local loop: the mirror gates are held for ac, the bias gate follows the probe
rsupply_local supply vdd_local 10
rrange_local range_source range_local 1k
xlocal vdd_local 0 range_local vref_local pg_amp_local pg_local pg_bias_local impergap_open
lhold pg_amp_local pg_local 1e6
chold pg_local 0 1
vprobe_local pg_bias_local pg_amp_local dc 0 ac 1
iprobe_local 0 pg_amp_local dc 0 ac 0
xload_local vref_local 0 sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6 MF=1
xcomparator_local vref_local comparator_supply 0 comparator_input

.nodeset v(xdut.na)=0.75 v(xdut.nb)=0.75 v(xdut.eb)=0.70 v(xlocal.na)=0.75 v(xlocal.nb)=0.75 v(xlocal.eb)=0.70

.control
set num_threads=1

* core current, operating point of the ac runs
op
let unit = -1/i(vunit_meter)
let core_op = v(xdut.nb)/(r1_units*unit) + (v(xdut.nb) - v(xdut.eb))/(r0_units*unit)
let core_local_op = v(xlocal.nb)/(r1_units*unit) + (v(xlocal.nb) - v(xlocal.eb))/(r0_units*unit)

* core current, settled transient
save v(xdut.nb) v(xdut.eb) i(vunit_meter)
tran 0.1u 160u
let unit = -1/i(vunit_meter)
let core = v(xdut.nb)/(r1_units*unit) + (v(xdut.nb) - v(xdut.eb))/(r0_units*unit)
meas tran core_tran avg core from=150u to=160u
let core_op = op1.core_op
let core_local_op = op1.core_local_op
let core_tran_ua = core_tran*1e6
let core_op_ua = core_op*1e6
let core_local_op_ua = core_local_op*1e6
print core_tran_ua core_op_ua core_local_op_ua

* ngspice can converge to the zero-current state, so the ac runs must stand on the transient's
if abs(core_op - core_tran) > 0.2*core_tran
  echo "operating point is not the transient's: no loop figure"
else
  if abs(core_local_op - core_tran) > 0.2*core_tran
    echo "operating point of the local-loop copy is not the transient's: no loop figure"
  else
    * voltage injection, then current injection
    save all
    ac dec 40 1 100meg
    alter vprobe acmag=0
    alter iprobe acmag=1
    alter vprobe_local acmag=0
    alter iprobe_local acmag=1
    ac dec 40 1 100meg

    * Tian's loop gain from both runs
    let tv = -ac1.v(pg_amp)/ac1.v(pg)
    let ti = -(1 + i(vprobe))/i(vprobe)
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let tv_local = -ac1.v(pg_amp_local)/ac1.v(pg_bias_local)
    let ti_local = -(1 + i(vprobe_local))/i(vprobe_local)
    let loop_local = (tv_local*ti_local - 1)/(tv_local + ti_local + 2)

    let loop_db = db(loop)
    let loop_phase = 180/pi*cph(loop)
    meas ac crossover when loop_db=0 fall=1
    meas ac phase_at_crossover find loop_phase when loop_db=0 fall=1
    let pm_deg = 180 + phase_at_crossover
    let crossover_khz = crossover/1e3
    let dc_gain_db = loop_db[0]

    * local loop: positive real part is negative feedback
    let bias_loop_dc = real(loop_local[0])
    let local_magnitude = mag(loop_local)
    meas ac bias_loop_crossover find local_magnitude at=crossover
    print pm_deg crossover_khz dc_gain_db bias_loop_dc bias_loop_crossover
  end
end
.endc
.end
