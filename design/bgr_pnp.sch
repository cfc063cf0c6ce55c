v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Q1 in the centre of the 3x3 so the array is common centroid} 160 -680 0 0 0.3 0.3 {}
T {3.40 um emitter for 0.22 % saturation current mismatch} 160 -80 0 0 0.3 0.3 {}
T {dummy ring of the 5x5, so each Q2 unit has neighbours on every side} 160 140 0 0 0.3 0.3 {}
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
C {sky130_fd_pr/pnp_05v5.sym} 200 260 0 0 {name=QD[0]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 220 230 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 260 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 290 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 350 260 0 0 {name=QD[1]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 370 230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 330 260 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 370 290 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 500 260 0 0 {name=QD[2]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 520 230 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 260 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 290 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 650 260 0 0 {name=QD[3]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 670 230 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 630 260 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 670 290 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 800 260 0 0 {name=QD[4]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 820 230 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 260 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 290 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 950 260 0 0 {name=QD[5]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 970 230 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 930 260 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 970 290 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1100 260 0 0 {name=QD[6]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 260 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 290 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1250 260 0 0 {name=QD[7]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1270 230 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1230 260 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1270 290 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 200 430 0 0 {name=QD[8]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 220 400 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 430 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 460 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 350 430 0 0 {name=QD[9]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 370 400 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 330 430 0 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 370 460 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 500 430 0 0 {name=QD[10]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 520 400 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 430 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 460 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 650 430 0 0 {name=QD[11]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 670 400 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 630 430 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 670 460 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 800 430 0 0 {name=QD[12]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 820 400 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 430 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 460 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 950 430 0 0 {name=QD[13]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 970 400 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 930 430 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 970 460 0 1 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1100 430 0 0 {name=QD[14]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 430 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 460 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1250 430 0 0 {name=QD[15]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1270 400 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1230 430 0 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1270 460 0 1 {name=l75 sig_type=std_logic lab=vss}
