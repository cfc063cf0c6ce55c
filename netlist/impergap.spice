* impergap top level, hand-written over the xschem leaves

.subckt impergap_open vdd vss range vref pg_amp pg pg_bias
xpnp na eb vss bgr_pnp
xres na nb eb top tap vss bgr_res
xmirror vdd pg pc na nb top bgr_mirror
xinput nb na x tail vdd vss ota_in
xoutput x tail nbias pg_amp vdd vss ota_out
xbias pg_bias pc nraw nbias bypass vdd vss bias
xstartup na nb eb pg nraw tail bypass vdd vss startup
xswitch range top tap vref vdd vss range_sw

* wire loads, estimated for the leaves not drawn yet; the drawn core brings its own extracted capacitance
* ota_out
xw_output_pg_amp pg_amp vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
xw_output_nbias nbias vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
* bias
xw_bias_pg pg_bias vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xw_bias_pc pc vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xw_bias_bypass bypass vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
* startup
xw_startup_na na vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xw_startup_nb nb vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xw_startup_eb eb vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xw_startup_nraw nraw vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xw_startup_pg pg vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xw_startup_tail tail vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
* range_sw
xw_switch_vref vref vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xw_switch_top top vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xw_switch_tap tap vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
.ends

.subckt impergap vdd vss range vref
xcore vdd vss range vref pg pg pg impergap_open
.ends
