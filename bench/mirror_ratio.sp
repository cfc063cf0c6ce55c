impergap mirror ratio: M2 and M3 against M1 at equal drain voltages
xdut vdd pg pc da db dout bgr_mirror
vsupply vdd 0 {vdd}

* M1 takes 3 uA through its cascode as a diode, M2 and M3 see the same drain voltage
ireference da 0 3u
vshort da pg 0
* Start da near its operating level, since from zero the ideal source finds a false point near -2.7 kV.
.nodeset v(da)=0.55
* cascode gate 0.8 V below VDD, where the bias leaf holds it at typical, so M1 to M3 see about 0.2 V
vcascode vdd pc 0.8
edb db 0 da 0 1
edout dout 0 da 0 1

.control
set num_threads=1
op
* print no figure from a false operating point, so that the row fails
let da_volts = v(da)
let supply_volts = v(vdd)
if (da_volts > 0) & (da_volts < supply_volts)
  let i2 = i(edb)
  let i3 = i(edout)
  let error2_pct = (i2/3u - 1)*100
  let error3_pct = (i3/3u - 1)*100
  print error2_pct error3_pct
else
  echo false operating point with da at $&da_volts V
end
.endc
.end
