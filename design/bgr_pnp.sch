v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Q1 in the centre of the 3x3 so the array is common centroid} 160 -680 0 0 0.3 0.3 {}
T {3.40 um emitter for 0.22 % saturation current mismatch} 160 -80 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -820 0 0 {name=p1 lab=ea}
C {devices/iopin.sym} 40 -790 0 0 {name=p2 lab=eb}
C {devices/iopin.sym} 40 -760 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 200 -500 0 0 {name=Q2[0]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -530 0 1 {name=l1 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 450 -500 0 0 {name=Q2[1]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 470 -530 0 1 {name=l4 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 430 -500 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 -470 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 700 -500 0 0 {name=Q2[2]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l7 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 200 -330 0 0 {name=Q2[3]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -360 0 1 {name=l10 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 180 -330 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 450 -330 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 470 -360 0 1 {name=l13 sig_type=std_logic lab=ea}
C {devices/lab_pin.sym} 430 -330 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 -300 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 700 -330 0 0 {name=Q2[4]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -360 0 1 {name=l16 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 680 -330 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 200 -160 0 0 {name=Q2[5]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -190 0 1 {name=l19 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 450 -160 0 0 {name=Q2[6]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 470 -190 0 1 {name=l22 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 430 -160 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 -130 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 700 -160 0 0 {name=Q2[7]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -190 0 1 {name=l25 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 680 -160 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l27 sig_type=std_logic lab=vss}
