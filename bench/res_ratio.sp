impergap resistor ratios: R1a, R1b and R0 of bgr_res from 1 uA test currents
xdut na nb eb top high0 high1 high2 high3 high4 high5 high6 low0 low1 low2 low3 low4 low5 low6 low7 0 bgr_res
vsupply supply 0 {vdd}

* R1a from na, R0 and then R1b from eb, R3 from top
ina 0 na 1u
ieb 0 eb 1u
itop 0 top 1u

* a unit and R0's head segment alone, which set the drawn ratio
xunit unit 0 0 sky130_fd_pr__res_high_po_2p85 L=85.5 mult=1
iunit 0 unit 1u
xhead head 0 0 sky130_fd_pr__res_high_po_2p85 L=0.6 mult=1
ihead 0 head 1u

.control
set num_threads=1
op
let r1a = v(na)/1u
let r1b = v(nb)/1u
let r0 = (v(eb) - v(nb))/1u
* R1 is 40 1/5 units and R0 four units and the head
let drawn = (40 + 1/5)*v(unit)/(4*v(unit) + v(head))
let error_a_pct = (r1a/r0/drawn - 1)*100
let error_b_pct = (r1b/r0/drawn - 1)*100
let ratio_error_pct = error_a_pct
if abs(error_b_pct) > abs(error_a_pct)
  let ratio_error_pct = error_b_pct
end
let r3_kohm = v(top)/1u/1e3
print r1a r1b r0 error_a_pct error_b_pct ratio_error_pct r3_kohm
.endc
.end
