impergap trim_steps: VREF at each trim code in turn, after start-up at code 0
.include netlist/impergap.spice
.include bench/fixture.spice

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10
vrange range_source 0 pwl(0 0 10u 0 10.001u {range_sel*vdd})
rrange range_source range 1k

* Code k holds from 160 us + (k - 1) 40 us. Each select falls 100 ns before the next rises, as the register breaks before it makes.
.param first = 160u
.param hold = 40u
.param edge = 1n
.param gap = 100n
vselect0 select_source0 0 pwl(0 0 10u {vdd} {first} {vdd} {first + edge} 0)
vselect1 select_source1 0 pwl(0 0 {first + 0*hold + gap} 0 {first + 0*hold + gap + edge} {vdd} {first + 1*hold} {vdd} {first + 1*hold + edge} 0)
vselect2 select_source2 0 pwl(0 0 {first + 1*hold + gap} 0 {first + 1*hold + gap + edge} {vdd} {first + 2*hold} {vdd} {first + 2*hold + edge} 0)
vselect3 select_source3 0 pwl(0 0 {first + 2*hold + gap} 0 {first + 2*hold + gap + edge} {vdd} {first + 3*hold} {vdd} {first + 3*hold + edge} 0)
vselect4 select_source4 0 pwl(0 0 {first + 3*hold + gap} 0 {first + 3*hold + gap + edge} {vdd} {first + 4*hold} {vdd} {first + 4*hold + edge} 0)
vselect5 select_source5 0 pwl(0 0 {first + 4*hold + gap} 0 {first + 4*hold + gap + edge} {vdd} {first + 5*hold} {vdd} {first + 5*hold + edge} 0)
vselect6 select_source6 0 pwl(0 0 {first + 5*hold + gap} 0 {first + 5*hold + gap + edge} {vdd} {first + 6*hold} {vdd} {first + 6*hold + edge} 0)
vselect7 select_source7 0 pwl(0 0 {first + 6*hold + gap} 0 {first + 6*hold + gap + edge} {vdd})
rselect0 select_source0 select0 1k
rselect1 select_source1 select1 1k
rselect2 select_source2 select2 1k
rselect3 select_source3 select3 1k
rselect4 select_source4 select4 1k
rselect5 select_source5 select5 1k
rselect6 select_source6 select6 1k
rselect7 select_source7 select7 1k
xdut vdd 0 range vref pg pg pg select0 select1 select2 select3 select4 select5 select6 select7 impergap_open
xload vref 0 sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6 MF=1
vcomparator comparator_supply 0 {vdd}
xcomparator vref comparator_supply 0 comparator_input
.csparam range_sel = {range_sel}
.csparam first = {first}
.csparam hold = {hold}

.control
set num_threads=1
save v(vref)
let stop = first + 7*hold
tran 0.1u $&stop

* VREF over the last 5 us of each code
let level = vector(8)
let code = 0
while code < 8
  let window_end = first + code*hold
  let window_start = window_end - 5u
  let code_level = 0
  meas tran code_level avg v(vref) from=$&window_start to=$&window_end
  let level[code] = code_level
  let code = code + 1
end
let step_pct = vector(7)
let code = 0
while code < 7
  let step_pct[code] = (level[code + 1] - level[code])/level[code]*100
  let code = code + 1
end
let step_min_pct = vecmin(step_pct)
let step_max_pct = vecmax(step_pct)
let monotonic = 0
if step_min_pct > 0
  let monotonic = 1
end
print step_min_pct step_max_pct monotonic
.endc
.end
