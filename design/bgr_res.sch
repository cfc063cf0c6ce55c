v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {every resistor but the ladders is one unit, res_high_po_2p85 L=85.5 with its body on vss} 60 -560 0 0 0.3 0.3 {}
T {one unit segment so every ratio cancels heads and tc; the ladder segments are short bodies of the same width, sized with their heads} 60 -525 0 0 0.3 0.3 {}
T {2.85 um wide unit, the narrowest drawn width that keeps R0 at 975 um2 and the ratio resolves to 0.5 %} 60 -490 0 0 0.3 0.3 {}
T {dummies} 60 -400 0 0 0.4 0.4 {}
T {hold the etch at
both ends of the array} 60 -220 0 0 0.25 0.25 {}
T {R1a} 380 -400 0 0 0.4 0.4 {}
T {40 units} 380 -220 0 0 0.25 0.25 {}
T {R1a fine} 700 -400 0 0 0.4 0.4 {}
T {five units in parallel
make one fifth of a unit and,
with R0's head, put VREF's
peak near 41 C} 700 -220 0 0 0.25 0.25 {}
T {R1b} 1020 -400 0 0 0.4 0.4 {}
T {40 units} 1020 -220 0 0 0.25 0.25 {}
T {R1b fine} 1340 -400 0 0 0.4 0.4 {}
T {the same as R1a fine} 1340 -220 0 0 0.25 0.25 {}
T {R0} 1660 -400 0 0 0.4 0.4 {}
T {4 units, 120 squares,
and a 0.6 um head segment
of 0.53 % in the centre slot} 1660 -220 0 0 0.25 0.25 {}
T {R3 high ladder} 1980 -400 0 0 0.4 0.4 {}
T {seven segments of 0.55 % of
the 1.0 V tap at code 4, top is
code 7; 14.55 um with its head
sets the mid code at 1.0 V} 1980 -220 0 0 0.25 0.25 {}
T {R3 upper} 2300 -400 0 0 0.4 0.4 {}
T {12 units} 2300 -220 0 0 0.25 0.25 {}
T {R3 low ladder} 2620 -400 0 0 0.4 0.4 {}
T {seven segments of 0.55 % of
the 0.6 V tap at code 4;
8.27 um with its head sets
the mid code at 0.6 V} 2620 -220 0 0 0.25 0.25 {}
T {R3 lower} 2940 -400 0 0 0.4 0.4 {}
T {19 units} 2940 -220 0 0 0.25 0.25 {}
T {R3 fine} 3260 -400 0 0 0.4 0.4 {}
T {seven units in parallel make
one seventh of a unit and put
the low ladder's code 0 at
19 1/7 units} 3260 -220 0 0 0.25 0.25 {}
T {ladder dummies} 3580 -400 0 0 0.4 0.4 {}
T {short bodies at both ends
of the ladder block, as long
as the high ladder's} 3580 -220 0 0 0.25 0.25 {}
T {dummies} 3900 -400 0 0 0.4 0.4 {}
T {hold the etch at
both ends of the array} 3900 -220 0 0 0.25 0.25 {}
C {devices/iopin.sym} 40 -1200 0 0 {name=p1 lab=na}
C {devices/iopin.sym} 40 -1170 0 0 {name=p2 lab=nb}
C {devices/iopin.sym} 40 -1140 0 0 {name=p3 lab=eb}
C {devices/iopin.sym} 40 -1110 0 0 {name=p4 lab=top}
C {devices/iopin.sym} 40 -1080 0 0 {name=p5 lab=high0}
C {devices/iopin.sym} 40 -1050 0 0 {name=p6 lab=high1}
C {devices/iopin.sym} 40 -1020 0 0 {name=p7 lab=high2}
C {devices/iopin.sym} 40 -990 0 0 {name=p8 lab=high3}
C {devices/iopin.sym} 40 -960 0 0 {name=p9 lab=high4}
C {devices/iopin.sym} 40 -930 0 0 {name=p10 lab=high5}
C {devices/iopin.sym} 40 -900 0 0 {name=p11 lab=high6}
C {devices/iopin.sym} 40 -870 0 0 {name=p12 lab=low0}
C {devices/iopin.sym} 40 -840 0 0 {name=p13 lab=low1}
C {devices/iopin.sym} 40 -810 0 0 {name=p14 lab=low2}
C {devices/iopin.sym} 40 -780 0 0 {name=p15 lab=low3}
C {devices/iopin.sym} 40 -750 0 0 {name=p16 lab=low4}
C {devices/iopin.sym} 40 -720 0 0 {name=p17 lab=low5}
C {devices/iopin.sym} 40 -690 0 0 {name=p18 lab=low6}
C {devices/iopin.sym} 40 -660 0 0 {name=p19 lab=low7}
C {devices/iopin.sym} 40 -630 0 0 {name=p20 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 100 -300 0 0 {name=RD[1:0]
L=85.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -330 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 -270 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 420 -300 0 0 {name=R1A[39:0]
L=85.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l4 sig_type=std_logic lab=na,r1a[38:0]}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l5 sig_type=std_logic lab=r1a[38:0],r1a_fine}
C {devices/lab_pin.sym} 400 -300 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 740 -300 0 0 {name=R1AF[4:0]
L=85.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 740 -330 0 0 {name=l7 sig_type=std_logic lab=r1a_fine}
C {devices/lab_pin.sym} 740 -270 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1060 -300 0 0 {name=R1B[39:0]
L=85.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1060 -330 0 0 {name=l10 sig_type=std_logic lab=nb,r1b[38:0]}
C {devices/lab_pin.sym} 1060 -270 0 0 {name=l11 sig_type=std_logic lab=r1b[38:0],r1b_fine}
C {devices/lab_pin.sym} 1040 -300 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1380 -300 0 0 {name=R1BF[4:0]
L=85.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1380 -330 0 0 {name=l13 sig_type=std_logic lab=r1b_fine}
C {devices/lab_pin.sym} 1380 -270 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 -300 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1700 -300 0 0 {name=R0[3:0]
L=85.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 -330 0 0 {name=l16 sig_type=std_logic lab=nb,r0[2:0]}
C {devices/lab_pin.sym} 1700 -270 0 0 {name=l17 sig_type=std_logic lab=r0[2:0],r0_head}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1700 -120 0 0 {name=R0H
L=0.6
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 -150 0 0 {name=l60 sig_type=std_logic lab=r0_head}
C {devices/lab_pin.sym} 1700 -90 0 0 {name=l61 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 1680 -120 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2020 -300 0 0 {name=R3H[6:0]
L=14.55
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2020 -330 0 0 {name=l19 sig_type=std_logic lab=top,high6,high5,high4,high3,high2,high1}
C {devices/lab_pin.sym} 2020 -270 0 0 {name=l20 sig_type=std_logic lab=high6,high5,high4,high3,high2,high1,high0}
C {devices/lab_pin.sym} 2000 -300 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2340 -300 0 0 {name=R3U[11:0]
L=85.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2340 -330 0 0 {name=l22 sig_type=std_logic lab=high0,r3_upper[10:0]}
C {devices/lab_pin.sym} 2340 -270 0 0 {name=l23 sig_type=std_logic lab=r3_upper[10:0],low7}
C {devices/lab_pin.sym} 2320 -300 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2660 -300 0 0 {name=R3W[6:0]
L=8.27
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2660 -330 0 0 {name=l25 sig_type=std_logic lab=low7,low6,low5,low4,low3,low2,low1}
C {devices/lab_pin.sym} 2660 -270 0 0 {name=l26 sig_type=std_logic lab=low6,low5,low4,low3,low2,low1,low0}
C {devices/lab_pin.sym} 2640 -300 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2980 -300 0 0 {name=R3L[18:0]
L=85.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2980 -330 0 0 {name=l28 sig_type=std_logic lab=low0,r3_lower[17:0]}
C {devices/lab_pin.sym} 2980 -270 0 0 {name=l29 sig_type=std_logic lab=r3_lower[17:0],r3_fine}
C {devices/lab_pin.sym} 2960 -300 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 3300 -300 0 0 {name=R3F[6:0]
L=85.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3300 -330 0 0 {name=l31 sig_type=std_logic lab=r3_fine}
C {devices/lab_pin.sym} 3300 -270 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3280 -300 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 3620 -300 0 0 {name=RS[1:0]
L=14.55
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3620 -330 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 -270 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3600 -300 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 3940 -300 0 0 {name=RD[3:2]
L=85.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3940 -330 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3940 -270 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3920 -300 0 0 {name=l39 sig_type=std_logic lab=vss}
