impergap dip: supply dips to 1.2 V for 20 us after start-up, then returns
.include netlist/impergap.spice
.include bench/fixture.spice

.param dip_start = 100u
.param dip_edge = 1u
.param dip_width = 20u
.param dip_level = 1.2

* supply ramp, settle, dip with 1 us edges
vsupply supply 0 pwl(0 0 10u {vdd} {dip_start} {vdd} {dip_start + dip_edge} {dip_level}
+ {dip_start + dip_edge + dip_width} {dip_level} {dip_start + 2*dip_edge + dip_width} {vdd})
rsupply supply vdd 10

* RANGE comes from a gate on the same supply, so it dips with it
vrange range_source 0 pwl(0 0 10u 0 10.001u {range_sel*vdd} {dip_start} {range_sel*vdd}
+ {dip_start + dip_edge} {range_sel*dip_level} {dip_start + dip_edge + dip_width} {range_sel*dip_level}
+ {dip_start + 2*dip_edge + dip_width} {range_sel*vdd})
rrange range_source range 1k
xdut vdd 0 range vref clk reset_n write data2 data1 data0 lock code2 code1 code0 locked impergap
xtrim clk reset_n write data2 data1 data0 lock 0 trim_idle release=12u
xreadback code2 code1 code0 locked vdd 0 trim_readback
xload vref 0 sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6 MF=1
vcomparator comparator_supply 0 {vdd}
xcomparator vref comparator_supply 0 comparator_input

.csparam range_sel = {range_sel}
.csparam dip_end = {dip_start + 2*dip_edge + dip_width}

.control
set num_threads=1
* KLU takes two thirds of Sparse's time on this circuit, to the same figures
option klu
save v(vref)
let stop = dip_end + 300u
* Run the dip and the recovery at the print step, then let the step grow to a fiftieth of the run,
* since the recovery is held to 50 us and the end window needs only the settled level.
* meas avg reads only the points inside its window, so that step must stay under the 10 us window.
let coarse = dip_end + 60u
stop when time = $&coarse
tran 0.1u $&stop
set nostepsizelimit
resume
unset nostepsizelimit

let window = stop - 10u
let vref_final = 0
meas tran vref_final avg v(vref) from=$&window to=$&stop

* last time outside the 1 % band
let band = abs(v(vref) - vref_final) - 0.01*vref_final
let band_last = -1
meas tran band_last when band=0 cross=last

* highest VREF once the supply is back, where the start-up kicks the core again
let vref_peak = 0
meas tran vref_peak max v(vref) from=$&dip_end to=$&stop
let overshoot_pct = (vref_peak/vref_final - 1)*100

let nominal = 0.6 + 0.4*range_sel
let recover_us = (band_last - dip_end)*1e6
if recover_us < 0
  let recover_us = 0
end
print vref_final
if abs(vref_final - nominal) > 0.03*nominal
  echo "vref ends outside 3 % of nominal: no dip figure"
else
  if band_last < 0
    echo "vref never crosses its 1 % band: no dip figure"
  else
    print recover_us overshoot_pct
  end
end
.endc
.end
