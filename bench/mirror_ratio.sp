impergap mirror ratio: M2 and M3 against M1 at equal drain voltages
xdut vdd pg pc da db dout bgr_mirror
vsupply vdd 0 {vdd}

* M1 takes 3 uA through its cascode as a diode, M2 and M3 see the same drain voltage
ireference da 0 3u
vshort da pg 0
* cascode gate 0.8 V below VDD, where the bias leaf holds it at typical, so M1 to M3 see about 0.2 V
vcascode vdd pc 0.8
edb db 0 da 0 1
edout dout 0 da 0 1

.control
set num_threads=1
op
let i2 = i(edb)
let i3 = i(edout)
let error2_pct = (i2/3u - 1)*100
let error3_pct = (i3/3u - 1)*100
print error2_pct error3_pct
.endc
.end
