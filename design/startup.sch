v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core current replica} -20 -320 0 0 0.4 0.4 {}
T {a quarter of a mirror device at the same length,
with no cascode, so it follows pg} 60 -280 0 0 0.3 0.3 {}
T {0.8 V at the final current, against the
detector's threshold near 0.5 V} 100 -125 0 0 0.3 0.3 {}
T {detector and pull-up} 430 -320 0 0 0.4 0.4 {}
T {long pfet of a fraction of a microampere} 480 -280 0 0 0.3 0.3 {}
T {pulls kick low at release} 430 60 0 0 0.3 0.3 {}
T {injector} 780 -90 0 0 0.4 0.4 {}
T {pulls pg low until release} 860 -20 0 0 0.3 0.3 {}
T {degeneration bounds the injector to tens of
microamperes and lets the bench read its current} 860 90 0 0 0.3 0.3 {}
T {clamp} 1080 -320 0 0 0.4 0.4 {}
T {inverter for the clamp gate} 1080 60 0 0 0.3 0.3 {}
T {holds x high while kicking
so the second stage cannot fight the injector} 1440 -280 0 0 0.3 0.3 {}
N 20 -170 20 -130 {lab=sense}
N 470 -170 470 -30 {lab=kick}
N 1120 -170 1120 -30 {lab=kick_b}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=pg}
C {devices/iopin.sym} -300 -370 0 0 {name=p2 lab=x}
C {devices/opin.sym} -300 -340 0 0 {name=p3 lab=bypass}
C {devices/iopin.sym} -300 -310 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -280 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=R
L=20
W=10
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
C {devices/lab_pin.sym} 20 -170 0 1 {name=l1 lab=sense}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=pg}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 20 -100 2 0 {name=RS
W=0.35
L=950
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 40 -100 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=D
L=1
W=4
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
C {devices/lab_pin.sym} 470 -30 0 1 {name=l7 lab=kick}
C {devices/lab_pin.sym} 430 0 0 0 {name=l8 lab=sense}
C {devices/lab_pin.sym} 470 30 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 470 0 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 450 -200 0 0 {name=U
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
C {devices/lab_pin.sym} 470 -170 0 1 {name=l11 lab=kick}
C {devices/lab_pin.sym} 430 -200 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 470 -230 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 470 -200 0 1 {name=l14 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=I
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l15 lab=pg}
C {devices/lab_pin.sym} 780 0 0 0 {name=l16 lab=kick}
C {devices/lab_pin.sym} 820 30 0 1 {name=l17 lab=inj}
C {devices/lab_pin.sym} 820 0 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=KP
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
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l19 lab=kick_b}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l20 lab=kick}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l22 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=KN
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
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l23 lab=kick_b}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l24 lab=kick}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=CX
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
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l27 lab=x}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l28 lab=kick_b}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l30 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 820 100 2 0 {name=RI
W=1
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 820 70 0 0 {name=l31 lab=inj}
C {devices/lab_pin.sym} 820 130 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 840 100 0 1 {name=l33 lab=vss}
T {bypass hold} 1650 -420 0 0 0.4 0.4 {}
T {rises with the supply through the capacitor, held while kicking,
then drained by the sense current so the filter bypass outlasts the kick} 1760 -390 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=BU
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
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l34 lab=bypass}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l35 lab=kick_b}
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l37 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -150 0 0 {name=BC
model=cap_mim_m3_1
W=55
L=55
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 1700 -180 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1700 -120 0 0 {name=l39 lab=bypass}
T {6 pF holds the bypass until pg and nraw have settled, cold and slow too} 1760 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=BS
L=8
W=0.42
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
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l40 lab=bypass}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l41 lab=sense}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l43 lab=vss}
T {weak drain, off until the replica conducts} 1760 40 0 0 0.3 0.3 {}
