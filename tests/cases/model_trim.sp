impergap model: VREF at codes 0, 4 and 7 in the 1.0 V range at tt, as an integrator's deck loads the model
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.control
pre_osdi build/model/impergap.osdi
.endc
.include model/cards/tt.spice
nref vdd vss range vref trim_code2 trim_code1 trim_code0 impergap_tt
cload vref vss 10p

vground vss 0 0
vsupply vdd vss pwl(0 0 10u 1.8)
vrange range vss pwl(0 0 10u 0 10.001u 1.8)

* code 4 from power-on, code 0 from 60 us and code 7 from 100 us
vcode2 trim_code2 vss pwl(0 0 10u 1.8 60u 1.8 60.001u 0 100u 0 100.001u 1.8)
vcode1 trim_code1 vss pwl(0 0 100u 0 100.001u 1.8)
vcode0 trim_code0 vss pwl(0 0 100u 0 100.001u 1.8)

.control
set num_threads=1
save v(vref)
tran 0.1u 140u
meas tran vref_code4 avg v(vref) from=50u to=60u
meas tran vref_code0 avg v(vref) from=90u to=100u
meas tran vref_code7 avg v(vref) from=130u to=140u
.endc
.end
