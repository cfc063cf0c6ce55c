* comparator input stage that loads VREF in every bench, with its own bias
.subckt comparator_input in vdd vss
xm1 out1 in tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 out2 reference tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl1 out1 out1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2 out2 out1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
itail tail vss 2u
vreference reference vss 0.5
.ends

* one resistor unit of bgr_res and R0's head segment, each with 1 V across it, so that the core current
* can be read from node voltages
xunit_meter meter 0 0 sky130_fd_pr__res_high_po_2p85 L=85.5 mult=1
vunit_meter meter 0 1
xhead_meter head_meter 0 0 sky130_fd_pr__res_high_po_2p85 L=0.6 mult=1
vhead_meter head_meter 0 1
* R1 and R0 in units, as drawn in bgr_res, R0 with its head segment besides
.param r1_units = {40 + 1/5}
.param r0_units = 4
.csparam r1_units = {r1_units}
.csparam r0_units = {r0_units}

* read-back of the trim register, each output into a gate of the chip's logic
.subckt trim_readback code2 code1 code0 locked vdd vss
xcode2 code2 vss vss vdd vdd read_code2 sky130_fd_sc_hd__inv_1
xcode1 code1 vss vss vdd vdd read_code1 sky130_fd_sc_hd__inv_1
xcode0 code0 vss vss vdd vdd read_code0 sky130_fd_sc_hd__inv_1
xlocked locked vss vss vdd vdd read_locked sky130_fd_sc_hd__inv_1
.ends

* trim inputs of a bench that writes no code, each through 1 kOhm
* The power-on reset lets go at release, and the clock stays low after it, as a gated clock would.
.subckt trim_idle clk reset_n write data2 data1 data0 lock vss release=12u
vreset reset_source vss pwl(0 0 {release} 0 {release + 1n} {vdd})
rreset reset_source reset_n 1k
rclk clk vss 1k
rwrite write vss 1k
rdata2 data2 vss 1k
rdata1 data1 vss 1k
rdata0 data0 vss 1k
rlock lock vss 1k
.ends

* one write pulse of CLK, 10 ns high as at 50 MHz, from at
* Corners every 0.2 ns through each edge and 2 ns beyond it hold ngspice's steps short there,
* because a longer step lets a flop take the edge wrongly. A repeated source is not used, since
* ngspice steps over the later periods of a repeated PWL or PULSE source.
.subckt write_pulse plus minus at=20u
vpulse plus minus pwl(0 0 {at} 0 {at + 0.2n} {0.2*vdd} {at + 0.4n} {0.4*vdd} {at + 0.6n} {0.6*vdd}
+ {at + 0.8n} {0.8*vdd} {at + 1n} {vdd} {at + 1.2n} {vdd} {at + 1.4n} {vdd} {at + 1.6n} {vdd}
+ {at + 1.8n} {vdd} {at + 2n} {vdd} {at + 2.2n} {vdd} {at + 2.4n} {vdd} {at + 2.6n} {vdd}
+ {at + 2.8n} {vdd} {at + 3n} {vdd} {at + 11n} {vdd} {at + 11.2n} {0.8*vdd} {at + 11.4n} {0.6*vdd}
+ {at + 11.6n} {0.4*vdd} {at + 11.8n} {0.2*vdd} {at + 12n} 0 {at + 12.2n} 0 {at + 12.4n} 0
+ {at + 12.6n} 0 {at + 12.8n} 0 {at + 13n} 0 {at + 13.2n} 0 {at + 13.4n} 0 {at + 13.6n} 0
+ {at + 13.8n} 0 {at + 14n} 0)
.ends
