impergap toggle: RANGE toggles after start-up, range_sel is the range toggled to
.include netlist/impergap.spice
.include bench/fixture.spice

.param toggle_time = 100u
.param toggle_edge = 5n

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10

* start in the other range, then toggle with a gate's edge
vrange range_source 0 pwl(0 0 10u 0 10.001u {(1 - range_sel)*vdd} {toggle_time} {(1 - range_sel)*vdd}
+ {toggle_time + toggle_edge} {range_sel*vdd})
rrange range_source range 1k
xdut vdd 0 range vref clk reset_n write data2 data1 data0 lock code2 code1 code0 locked impergap
xtrim clk reset_n write data2 data1 data0 lock 0 trim_idle release=12u
xreadback code2 code1 code0 locked vdd 0 trim_readback
xload vref 0 sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6 MF=1
vcomparator comparator_supply 0 {vdd}
xcomparator vref comparator_supply 0 comparator_input

.csparam range_sel = {range_sel}
.csparam toggle_time = {toggle_time}

.control
set num_threads=1
* KLU takes two thirds of Sparse's time on this circuit, to the same figures
option klu
save v(vref)
let stop = toggle_time + 300u
* Run the toggle at the print step, then let the step grow to a fiftieth of the run, since the
* settling is held to 25 us and the end window needs only the settled level.
* meas avg reads only the points inside its window, so that step must stay under the 10 us window.
let coarse = toggle_time + 40u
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

let nominal = 0.6 + 0.4*range_sel
let settle_us = (band_last - toggle_time)*1e6
if settle_us < 0
  let settle_us = 0
end
print vref_final
if abs(vref_final - nominal) > 0.03*nominal
  echo "vref ends outside 3 % of nominal: no toggle figure"
else
  if band_last < toggle_time
    echo "vref never leaves its 1 % band after the toggle: no toggle figure"
  else
    print settle_us
  end
end
.endc
.end
