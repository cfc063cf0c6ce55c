impergap selector: trim_sel on bgr_res fed the core current, VREF against a ladder without a selector, and on-resistance of the path to VREF
.param code = 4
.param core_current = 3.06u
xres 0 0 0 top high0 high1 high2 high3 high4 high5 high6 low0 low1 low2 low3 low4 low5 low6 low7 0 bgr_res
itop 0 top {core_current}

* The off gates pass current between the taps and into the wells, and that current moves the
* tap itself through the ladder. The same ladder fed the same current with no selector holds
* the tap where it would be without them, so VREF is read against its tap.
xclean 0 0 0 clean_top clean_high0 clean_high1 clean_high2 clean_high3 clean_high4 clean_high5 clean_high6
+ clean_low0 clean_low1 clean_low2 clean_low3 clean_low4 clean_low5 clean_low6 clean_low7 0 bgr_res
iclean 0 clean_top {core_current}

vsupply vdd 0 {vdd}
vrange range 0 {range_sel*vdd}
vselect0 select0 0 {(code == 0)*vdd}
vselect1 select1 0 {(code == 1)*vdd}
vselect2 select2 0 {(code == 2)*vdd}
vselect3 select3 0 {(code == 3)*vdd}
vselect4 select4 0 {(code == 4)*vdd}
vselect5 select5 0 {(code == 5)*vdd}
vselect6 select6 0 {(code == 6)*vdd}
vselect7 select7 0 {(code == 7)*vdd}
xselector range select0 select1 select2 select3 select4 select5 select6 select7 top
+ high0 high1 high2 high3 high4 high5 high6 low0 low1 low2 low3 low4 low5 low6 low7 vref vdd 0 trim_sel
iinject 0 vref 0
.csparam range_sel = {range_sel}

.control
set num_threads=1
op
let tap = v(low4)
let clean_tap = v(clean_low4)
if range_sel > 0.5
  let tap = v(high4)
  let clean_tap = v(clean_high4)
end
let leak_pct = (v(vref) - clean_tap)/clean_tap*100
let path_pct = (v(vref) - tap)/tap*100
let offset = v(vref) - tap

* 10 nA into VREF reads the on-resistance of the two gates in series
alter iinject dc = 10n
op
let tap = v(low4)
if range_sel > 0.5
  let tap = v(high4)
end
let on_kohm = (v(vref) - tap - op1.offset)/10n/1e3
let leak_pct = op1.leak_pct
let path_pct = op1.path_pct
print leak_pct path_pct on_kohm
.endc
.end
