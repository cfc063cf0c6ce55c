v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inverter} 100 -560 0 0 0.4 0.4 {}
T {minimum size, it drives only two gates
pfet twice as wide to centre the trip point} 80 -200 0 0 0.25 0.25 {}
T {1.0 V gate, on when range is high} 440 -560 0 0 0.4 0.4 {}
T {0.6 V gate, on when range is low} 440 -360 0 0 0.4 0.4 {}
T {lvt because a regular gate passing 1.0 V is off at ss, -40 C, 1.62 V} 440 -160 0 0 0.25 0.25 {}
N 220 -420 220 -330 {lab=range_b}
N 180 -450 180 -300 {lab=range}
C {devices/ipin.sym} 40 -760 0 0 {name=p1 lab=range}
C {devices/iopin.sym} 40 -730 0 0 {name=p2 lab=top}
C {devices/iopin.sym} 40 -700 0 0 {name=p3 lab=tap}
C {devices/opin.sym} 40 -670 0 0 {name=p4 lab=vref}
C {devices/iopin.sym} 40 -640 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 -610 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -450 0 0 {name=IP
W=1
L=0.15
nf=1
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
C {devices/lab_pin.sym} 220 -480 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -450 0 0 {name=l2 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 220 -450 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -420 0 1 {name=l4 sig_type=std_logic lab=range_b}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=IN
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -450 0 0 {name=HN
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -480 0 1 {name=l7 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 480 -450 0 0 {name=l8 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 520 -450 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -420 0 1 {name=l10 sig_type=std_logic lab=vref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -450 0 0 {name=HP
W=1
L=1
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
C {devices/lab_pin.sym} 720 -480 0 1 {name=l11 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 680 -450 0 0 {name=l12 sig_type=std_logic lab=range_b}
C {devices/lab_pin.sym} 720 -450 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -420 0 1 {name=l14 sig_type=std_logic lab=top}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -250 0 0 {name=LN
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l15 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l16 sig_type=std_logic lab=range_b}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l18 sig_type=std_logic lab=vref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -250 0 0 {name=LP
W=1
L=1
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
C {devices/lab_pin.sym} 720 -280 0 1 {name=l19 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l20 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l22 sig_type=std_logic lab=tap}
