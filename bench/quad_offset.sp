impergap input quad offset: differential input that balances ota_in with both drains at the load's level
xdut gate inn x tail vdd 0 ota_in
vsupply vdd 0 {vdd}
* The tail carries 0.707 uA, the drain current of ota_out's tail device in the whole circuit at tt, since the degeneration acts in proportion to the current.
itail tail 0 0.707u
vcommon common 0 0.7
vplus inp common dc 0
eminus inn common common inp 1

* planted input offset in series with inp, 0 V for the quad's own offset
vplanted inp gate dc 0

* x is held at the diode side's level, and the current it needs is the imbalance
ehold x 0 xdut.d 0 1

.control
set num_threads=1
option reltol=1e-6 vntol=1n abstol=1e-15

* the quad's own offset
dc vplus -5m 5m 0.01m
let difference = v(inp) - v(inn)
meas dc offset_v find difference when i(ehold)=0
let offset_mv = offset_v*1000
print offset_mv

* The planted 1 mV must read back as 1 mV, which checks the bench's own scale.
alter vplanted dc=1m
dc vplus -5m 5m 0.01m
let difference = v(inp) - v(inn)
meas dc planted_v find difference when i(ehold)=0
let planted_mv = (planted_v - dc1.offset_v)*1000
print planted_mv
.endc
.end
