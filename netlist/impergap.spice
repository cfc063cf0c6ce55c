* impergap top level, hand-written over the xschem leaves

.subckt impergap_open vdd vss range vref pg_amp pg pg_bias clk reset_n trim_write trim_data[2] trim_data[1] trim_data[0]
+ trim_lock trim_code[2] trim_code[1] trim_code[0] trim_locked
xpnp na eb vss bgr_pnp
xres na nb eb top high0 high1 high2 high3 high4 high5 high6 low0 low1 low2 low3 low4 low5 low6 low7 vss bgr_res
xmirror vdd pg pc na nb top bgr_mirror
xinput nb na x tail vdd vss ota_in
xoutput x tail nbias pg_amp vdd vss ota_out
xbias pg_bias pc nraw nbias bypass vdd vss bias
xstartup na nb eb pg nraw tail bypass vdd vss startup
xselector range select0 select1 select2 select3 select4 select5 select6 select7 top high0 high1 high2 high3 high4 high5 high6 low0 low1 low2 low3 low4 low5 low6 low7 vref vdd vss trim_sel
xregister clk reset_n select0 select1 select2 select3 select4 select5 select6 select7 trim_code[0] trim_code[1] trim_code[2]
+ trim_data[0] trim_data[1] trim_data[2] trim_lock trim_locked trim_write vdd vss trim_reg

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
* trim_sel
xw_selector_vref vref vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xw_selector_top top vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xw_selector_high0 high0 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xw_selector_high1 high1 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xw_selector_high2 high2 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xw_selector_high3 high3 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xw_selector_high4 high4 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xw_selector_high5 high5 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xw_selector_high6 high6 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xw_selector_low0 low0 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xw_selector_low1 low1 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xw_selector_low2 low2 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xw_selector_low3 low3 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xw_selector_low4 low4 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xw_selector_low5 low5 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xw_selector_low6 low6 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xw_selector_low7 low7 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xw_selector_select0 select0 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xw_selector_select1 select1 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xw_selector_select2 select2 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xw_selector_select3 select3 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xw_selector_select4 select4 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xw_selector_select5 select5 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xw_selector_select6 select6 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xw_selector_select7 select7 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
.ends

.subckt impergap vdd vss range vref clk reset_n trim_write trim_data[2] trim_data[1] trim_data[0]
+ trim_lock trim_code[2] trim_code[1] trim_code[0] trim_locked
xcore vdd vss range vref pg pg pg clk reset_n trim_write trim_data[2] trim_data[1] trim_data[0]
+ trim_lock trim_code[2] trim_code[1] trim_code[0] trim_locked impergap_open
.ends
