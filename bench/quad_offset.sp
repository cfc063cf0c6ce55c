impergap input quad offset: differential input that balances ota_in with both drains at the load's level
xdut inp inn x tail vdd 0 ota_in
vsupply vdd 0 {vdd}
itail tail 0 0.5u
vcommon common 0 0.7
vplus inp common dc 0
eminus inn common common inp 1

* x is held at the diode side's level, and the current it needs is the imbalance
ehold x 0 xdut.d 0 1

.control
set num_threads=1
dc vplus -5m 5m 0.05m
meas dc offset_v when i(ehold)=0
let offset_mv = offset_v*1000
print offset_mv
.endc
.end
