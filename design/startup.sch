v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {detector} -20 -420 0 0 0.4 0.4 {}
T {compares the R0 drop (nb - eb, the core's own PTAT voltage)
against the offset of unequal lvt devices: 2.3 to 1 while kicking,
about 30 mV, and 1.3 to 1 once released, about 9 mV, so the core
lets go above its final current and kicks again only near zero} -20 -390 0 0 0.3 0.3 {}
T {tail from nbias, off until the OTA is biased,
so the detector reads kick at power-up} -20 100 0 0 0.3 0.3 {}
T {hysteresis switch} 560 100 0 0 0.3 0.3 {}
T {kick latch} 1000 -420 0 0 0.4 0.4 {}
T {two long pfets, on only while kicking, weak against
the detector so it can release at every corner} 1000 -390 0 0 0.3 0.3 {}
T {0.5 pF lifts kick with the supply, so every ramp starts kicking} 1000 100 0 0 0.3 0.3 {}
T {injection} 1600 -420 0 0 0.4 0.4 {}
T {raises node A so the OTA itself pulls pg low,
and biases the OTA through nbias, while kicking} 1600 -390 0 0 0.3 0.3 {}
T {resistors let the bench read both currents} 1600 100 0 0 0.3 0.3 {}
T {bypass hold} 2200 -420 0 0 0.4 0.4 {}
T {5.4 pF, held at VDD while kicking, then drained by a
fraction of the bias current, so the filter bypass
outlasts the kick until nbias has settled} 2200 -390 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -500 0 0 {name=p1 lab=na}
C {devices/ipin.sym} -300 -470 0 0 {name=p2 lab=nb}
C {devices/ipin.sym} -300 -440 0 0 {name=p3 lab=eb}
C {devices/iopin.sym} -300 -410 0 0 {name=p4 lab=nbias}
C {devices/opin.sym} -300 -380 0 0 {name=p5 lab=bypass}
C {devices/iopin.sym} -300 -350 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -320 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 50 0 0 {name=CT
L=8
W=8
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
C {devices/lab_pin.sym} 220 20 0 1 {name=l1 lab=ctail}
C {devices/lab_pin.sym} 180 50 0 0 {name=l2 lab=nbias}
C {devices/lab_pin.sym} 220 80 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 50 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=CA
L=4
W=10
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
C {devices/lab_pin.sym} 20 -130 0 1 {name=l5 lab=kick}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l6 lab=nb}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l7 lab=ctail}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -100 0 0 {name=CB1
L=4
W=13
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
C {devices/lab_pin.sym} 320 -130 0 1 {name=l9 lab=dref}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l10 lab=eb}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l11 lab=ctail}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 550 -100 0 0 {name=CB2
L=4
W=10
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
C {devices/lab_pin.sym} 570 -130 0 1 {name=l13 lab=dref}
C {devices/lab_pin.sym} 530 -100 0 0 {name=l14 lab=eb}
C {devices/lab_pin.sym} 570 -70 0 1 {name=l15 lab=hyst}
C {devices/lab_pin.sym} 570 -100 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 550 50 0 0 {name=CH
L=0.5
W=2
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
C {devices/lab_pin.sym} 570 20 0 1 {name=l17 lab=hyst}
C {devices/lab_pin.sym} 530 50 0 0 {name=l18 lab=kick}
C {devices/lab_pin.sym} 570 80 0 1 {name=l19 lab=ctail}
C {devices/lab_pin.sym} 570 50 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -250 0 0 {name=CL1
L=4
W=2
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
C {devices/lab_pin.sym} 320 -220 0 1 {name=l21 lab=dref}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l22 lab=dref}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=CL2
L=4
W=2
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
C {devices/lab_pin.sym} 20 -220 0 1 {name=l25 lab=kick}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l26 lab=dref}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -250 0 0 {name=U
L=20
W=1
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
C {devices/lab_pin.sym} 1020 -220 0 1 {name=l29 lab=kick}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l30 lab=kick_b}
C {devices/lab_pin.sym} 1020 -280 0 1 {name=l31 lab=pull}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=U2
L=20
W=1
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
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l33 lab=pull}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l34 lab=kick_b}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 50 0 0 {name=KC
model=cap_mim_m3_1
W=16
L=16
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000 20 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1000 80 0 0 {name=l38 lab=kick}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -250 0 0 {name=KP
L=1
W=1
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
C {devices/lab_pin.sym} 1320 -220 0 1 {name=l39 lab=kick_b}
C {devices/lab_pin.sym} 1280 -250 0 0 {name=l40 lab=kick}
C {devices/lab_pin.sym} 1320 -280 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1320 -250 0 1 {name=l42 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=KN
L=1
W=0.5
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
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l43 lab=kick_b}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l44 lab=kick}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -250 0 0 {name=IA
L=10
W=1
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
C {devices/lab_pin.sym} 1620 -220 0 1 {name=l47 lab=inject_a}
C {devices/lab_pin.sym} 1580 -250 0 0 {name=l48 lab=kick_b}
C {devices/lab_pin.sym} 1620 -280 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1620 -250 0 1 {name=l50 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1620 -100 2 0 {name=RA
W=1
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1620 -130 0 0 {name=l51 lab=inject_a}
C {devices/lab_pin.sym} 1620 -70 0 0 {name=l52 lab=na}
C {devices/lab_pin.sym} 1640 -100 0 1 {name=l53 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -250 0 0 {name=IB
L=20
W=1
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
C {devices/lab_pin.sym} 1920 -220 0 1 {name=l54 lab=inject_bias}
C {devices/lab_pin.sym} 1880 -250 0 0 {name=l55 lab=kick_b}
C {devices/lab_pin.sym} 1920 -280 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 1920 -250 0 1 {name=l57 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1920 -100 2 0 {name=RB
W=1
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1920 -130 0 0 {name=l58 lab=inject_bias}
C {devices/lab_pin.sym} 1920 -70 0 0 {name=l59 lab=nbias}
C {devices/lab_pin.sym} 1940 -100 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -250 0 0 {name=BU
L=0.5
W=1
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
C {devices/lab_pin.sym} 2220 -220 0 1 {name=l61 lab=bypass}
C {devices/lab_pin.sym} 2180 -250 0 0 {name=l62 lab=kick_b}
C {devices/lab_pin.sym} 2220 -280 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 2220 -250 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -100 0 0 {name=BC
model=cap_mim_m3_1
W=52
L=52
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 2200 -130 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 2200 -70 0 0 {name=l66 lab=bypass}
C {sky130_fd_pr/nfet_01v8.sym} 2200 50 0 0 {name=BS
L=8
W=1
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
C {devices/lab_pin.sym} 2220 20 0 1 {name=l67 lab=bypass}
C {devices/lab_pin.sym} 2180 50 0 0 {name=l68 lab=nbias}
C {devices/lab_pin.sym} 2220 80 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 2220 50 0 1 {name=l70 lab=vss}
