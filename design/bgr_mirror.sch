v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror} 100 -500 0 0 0.4 0.4 {}
T {800 um2 each, since 0.2 % current matching
at gm/id near 9 needs at least 700 um2} 880 -430 0 0 0.3 0.3 {}
T {cascodes} 100 -320 0 0 0.4 0.4 {}
T {lvt so the output branch fits 1.62 V cold} 880 -265 0 0 0.3 0.3 {}
T {two fingers each, common centroid between dummies} 880 -235 0 0 0.3 0.3 {}
T {W/L of 10 at 160 um2 each, since their threshold
mismatch moves the mirror drains and its ratio} 880 -205 0 0 0.3 0.3 {}
T {one cascode finger each} 880 -60 0 0 0.3 0.3 {}
T {cascode dummies, one at each end of the row} 100 -120 0 0 0.4 0.4 {}
N 220 -370 220 -280 {lab=sa}
N 470 -370 470 -280 {lab=sb}
N 720 -370 720 -280 {lab=so}
C {devices/iopin.sym} 40 -720 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} 40 -690 0 0 {name=p2 lab=pg}
C {devices/ipin.sym} 40 -660 0 0 {name=p3 lab=pc}
C {devices/opin.sym} 40 -630 0 0 {name=p4 lab=da}
C {devices/opin.sym} 40 -600 0 0 {name=p5 lab=db}
C {devices/opin.sym} 40 -570 0 0 {name=p6 lab=dout}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M1
W=40
L=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l2 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l4 sig_type=std_logic lab=sa}
C {sky130_fd_pr/pfet_01v8.sym} 450 -400 0 0 {name=M2
W=40
L=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 470 -430 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 430 -400 0 0 {name=l6 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 470 -400 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 470 -370 0 1 {name=l8 sig_type=std_logic lab=sb}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=M3
W=40
L=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l10 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l12 sig_type=std_logic lab=so}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -250 0 0 {name=MC1
W=40
L=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l13 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l15 sig_type=std_logic lab=da}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -250 0 0 {name=MC2
W=40
L=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 430 -250 0 0 {name=l16 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 470 -250 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 470 -220 0 1 {name=l18 sig_type=std_logic lab=db}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -250 0 0 {name=MC3
W=40
L=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l19 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l21 sig_type=std_logic lab=dout}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -60 0 0 {name=MCD1
W=20
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -60 0 0 {name=MCD2
W=20
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 430 -60 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 470 -90 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 470 -60 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 470 -30 0 1 {name=l29 sig_type=std_logic lab=vdd}
