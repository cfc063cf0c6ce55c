impergap pnp pair: emitter-base difference of the 1 to 8 pair at equal emitter currents
xdut ea eb 0 bgr_pnp
iea 0 ea 1.37u
ieb 0 eb 1.37u
vsupply supply 0 {vdd}
* thermal voltage at the simulation temperature
bthermal thermal 0 v = 8.617333e-5*(temper + 273.15)

.control
set num_threads=1
op
let dveb_mv = (v(ea) - v(eb))*1000
let ideal_mv = v(thermal)*ln(8)*1000
let dveb_excess_mv = dveb_mv - ideal_mv
let dveb_excess_pct = dveb_excess_mv/ideal_mv*100
print dveb_mv ideal_mv dveb_excess_mv dveb_excess_pct
.endc
.end
