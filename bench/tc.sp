impergap tc: VREF from -40 to 125 C in 5 C steps, each from its own transient, read 60 us after a 1 us supply ramp
.include netlist/impergap.spice
.include bench/fixture.spice

* Only the settled level is read, so the supply ramps in 1 us, which costs half the CPU time of
* a 10 us ramp for the same level.
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 10
vrange range_source 0 pwl(0 0 1u 0 1.001u {range_sel*vdd})
rrange range_source range 1k
xdut vdd 0 range vref clk reset_n write data2 data1 data0 lock code2 code1 code0 locked impergap
xtrim clk reset_n write data2 data1 data0 lock 0 trim_idle release=3u
xreadback code2 code1 code0 locked vdd 0 trim_readback
xload vref 0 sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6 MF=1
vcomparator comparator_supply 0 {vdd}
xcomparator vref comparator_supply 0 comparator_input

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vref)
* Gear integration at steps of up to 0.5 us holds each level within 2 uV of 0.2 us steps.
option method=gear
* KLU takes two thirds of Sparse's time on this circuit, to the same figures
option klu

setplot const
let temperature = vector(34)*5 - 40
let vref = vector(34)*0
let index = 0
while const.index < 34
  let point = const.temperature[const.index]
  option temp = $&point
  tran 0.5u 71u
  meas tran level avg v(vref) from=61u to=71u
  let const.vref[const.index] = level
  destroy
  let const.index = const.index + 1
end

setplot const
setscale vref temperature
wrdata tc.dat vref
.endc
.end
