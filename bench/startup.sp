impergap startup: supply ramp of ramp_us, then 300 us
.include netlist/impergap.spice
.include bench/fixture.spice

vsupply supply 0 pwl(0 0 {ramp_us*1u} {vdd})
rsupply supply vdd 10
vrange range_source 0 pwl(0 0 {ramp_us*1u} 0 {ramp_us*1u + 1n} {range_sel*vdd})
rrange range_source range 1k
xdut vdd 0 range vref clk reset_n write data2 data1 data0 lock code2 code1 code0 locked impergap
xtrim clk reset_n write data2 data1 data0 lock 0 trim_idle release={ramp_us*1u + 2u}
xreadback code2 code1 code0 locked vdd 0 trim_readback
xload vref 0 sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6 MF=1
vcomparator comparator_supply 0 {vdd}
xcomparator vref comparator_supply 0 comparator_input

* resistors of the same geometry as those that carry the start-up injection
xinjector_meter_a injector_meter_a 0 0 sky130_fd_pr__res_high_po_0p35 L=400 mult=1
vinjector_meter_a injector_meter_a 0 1
xinjector_meter_bias injector_meter_bias 0 0 sky130_fd_pr__res_high_po_0p35 L=1800 mult=1
vinjector_meter_bias injector_meter_bias 0 1
xinjector_meter_pg injector_meter_pg 0 0 sky130_fd_pr__res_high_po_0p69 L=30 mult=1
vinjector_meter_pg injector_meter_pg 0 1

.param core_typical = 3.1u
.csparam range_sel = {range_sel}
.csparam ramp_us = {ramp_us}
.csparam core_typical = {core_typical}
.csparam supply_level = {vdd}

.control
set num_threads=1
* KLU takes two thirds of Sparse's time on this circuit, and its rounding moves a time by 20 ns at most
option klu
save v(vdd) v(vref) v(xdut.xcore.na) v(xdut.xcore.xstartup.kick_b) v(xdut.xcore.nbias) v(xdut.xcore.nb) v(xdut.xcore.eb) v(xdut.xcore.xstartup.inject_a) v(xdut.xcore.xstartup.inject_bias) v(xdut.xcore.xstartup.replica_gate) v(xdut.xcore.xstartup.follow_switch) v(xdut.xcore.xstartup.follow) v(xdut.xcore.xstartup.inject_pg) v(xdut.pg) i(vunit_meter) i(vhead_meter) i(vinjector_meter_a) i(vinjector_meter_bias) i(vinjector_meter_pg)
let ramp_end = ramp_us*1u
let stop = ramp_end + 300u
* Run the start-up at the print step, then let the step grow to a fiftieth of the run, since every
* row's event is over by 60 us after the ramp and the end window needs only the settled level.
* meas avg reads only the points inside its window, so that step must stay under the 10 us window.
let coarse = ramp_end + 60u
stop when time = $&coarse
tran 0.1u $&stop
set nostepsizelimit
resume
unset nostepsizelimit

let unit = -1/i(vunit_meter)
let head = -1/i(vhead_meter)
let core = v(xdut.xcore.nb)/(r1_units*unit) + (v(xdut.xcore.nb) - v(xdut.xcore.eb))/(r0_units*unit + head)
let injector = -(v(xdut.xcore.xstartup.inject_a) - v(xdut.xcore.na))*i(vinjector_meter_a) - (v(xdut.xcore.xstartup.inject_bias) - v(xdut.xcore.xstartup.replica_gate))*i(vinjector_meter_bias) - (v(xdut.xcore.xstartup.follow_switch) - v(xdut.xcore.xstartup.follow) + v(xdut.pg) - v(xdut.xcore.xstartup.inject_pg))*i(vinjector_meter_pg)
let window = stop - 10u
meas tran vref_final avg v(vref) from=$&window to=$&stop
meas tran core_final avg core from=$&window to=$&stop
meas tran injector_final avg injector from=$&window to=$&stop

* last time outside the 1 % band and below half the final current
let band = abs(v(vref) - vref_final) - 0.01*vref_final
meas tran band_last when band=0 cross=last
let core_margin = core - 0.5*core_final
meas tran core_last when core_margin=0 cross=last

* last time the OTA bias is more than 25 mV from its final level, where the tail carries half its current
meas tran nbias_final avg v(xdut.xcore.nbias) from=$&window to=$&stop
let bias_band = abs(v(xdut.xcore.nbias) - nbias_final) - 25m
meas tran bias_last when bias_band=0 cross=last

* core current when the start-up lets go for the last time
let half = supply_level/2
meas tran release_time when v(xdut.xcore.xstartup.kick_b)=$&half rise=last
meas tran core_release find core at=$&release_time
let release_pct = core_release/core_final*100

let nominal = 0.6 + 0.4*range_sel
let settle_us = (band_last - ramp_end)*1e6
let core_low_us = (core_last - ramp_end)*1e6
if settle_us < 0
  let settle_us = 0
end
if core_low_us < 0
  let core_low_us = 0
end
let bias_settle_us = (bias_last - ramp_end)*1e6
if bias_settle_us < 0
  let bias_settle_us = 0
end
let core_final_ua = core_final*1e6
let injector_final_ua = injector_final*1e6
print vref_final core_final_ua injector_final_ua

* a dead start, a weak core or an injector that never lets go gives no figure
if abs(vref_final - nominal) > 0.03*nominal
  echo "vref ends outside 3 % of nominal: no start-up figure"
else
  if core_final < 0.5*core_typical
    echo "core current ends below half of typical: no start-up figure"
  else
    if injector_final > 0.5u
      echo "injector still carries more than 0.5 uA: no start-up figure"
    else
      print settle_us core_low_us bias_settle_us release_pct
    end
  end
end

* waveforms for doc/plots.py
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vdd) v(vref) core
.endc
.end
