v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {detector} -20 -520 0 0 0.4 0.4 {}
T {an lvt pfet pair compares the R0 drop (nb - eb, the core's own
PTAT voltage) with the offset of unequal widths, 18 to 10 while
kicking (about 33 mV) and 12 to 10 once released (about 13 mV).
A pfet pair conducts with both inputs at zero, so a dead core
always kicks and the zero-current state is not an operating point.
The nfet load is W=4 L=8, since at W=2 L=4 its mismatch ate the
13 mV of the released pair and a part stayed dead at -40 C} -20 -490 0 0 0.3 0.3 {}
T {three long pfets with their gates on VSS set a tail of
0.2 to 0.8 uA that no start-up node moves. Long pfets are
1.5 um wide because the kit's 1 um bin at ss has a negative
output conductance parameter and breaks the operating point} -20 330 0 0 0.3 0.3 {}
T {hysteresis switch} 560 130 0 0 0.3 0.3 {}
T {output} 1000 -520 0 0 0.4 0.4 {}
T {lvt nfet against two long pfets: kick_b falls at once
when the core is low, and rises over a few us on its
1.2 pF once the core is up, so the injection fades
and the loop follows without a dip} 1000 -490 0 0 0.3 0.3 {}
T {injection} 1800 -520 0 0 0.4 0.4 {}
T {400 um of 0.35 um res_high_po sets 2 to 4 uA into
node A, enough to lift it past the OTA's input threshold
with low R1 at -40 C, so the OTA turns the core on} 1800 -490 0 0 0.3 0.3 {}
T {F follows a replica of the bias diode (R1, the same
W=4 L=8) fed by 1.8 mm of 0.35 um res_high_po, so it charges
nraw and nbias at once to 15 to 60 mV under their operating
level and stops sourcing as soon as the branch's own current
lifts nraw past the replica. It can never lift them above it} 2200 -490 0 0 0.3 0.3 {}
T {a pfet pulls the mirror gates down only to
its threshold, so it starts the mirrors at
once and has let go before the loop settles} 2600 -490 0 0 0.3 0.3 {}
T {the bench reads each injection across its resistor} 1800 330 0 0 0.3 0.3 {}
T {tail boost} 3400 -520 0 0 0.4 0.4 {}
T {while kicking, twice the OTA tail current from the
bias diode, so the OTA slews the mirror gates three
times faster. It drops out with the OTA in balance,
where the tail current moves no output} 3400 -490 0 0 0.3 0.3 {}
T {bypass hold} 3000 -520 0 0 0.4 0.4 {}
T {5.4 pF, held at VDD while kicking, then drained by a
fraction of the bias current, so the filter bypass
outlasts the kick until nbias has settled} 3000 -490 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -600 0 0 {name=p1 lab=na}
C {devices/ipin.sym} -300 -570 0 0 {name=p2 lab=nb}
C {devices/ipin.sym} -300 -540 0 0 {name=p3 lab=eb}
C {devices/iopin.sym} -300 -510 0 0 {name=p4 lab=pg}
C {devices/iopin.sym} -300 -480 0 0 {name=p5 lab=nraw}
C {devices/iopin.sym} -300 -450 0 0 {name=p6 lab=tail}
C {devices/opin.sym} -300 -420 0 0 {name=p7 lab=bypass}
C {devices/iopin.sym} -300 -390 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 -360 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 250 0 0 {name=CT3
L=20
W=1.5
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
C {devices/lab_pin.sym} 120 280 0 1 {name=l1 lab=tail2}
C {devices/lab_pin.sym} 80 250 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 120 220 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 120 250 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 250 0 0 {name=CT2
L=20
W=1.5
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
C {devices/lab_pin.sym} 270 280 0 1 {name=l5 lab=tail1}
C {devices/lab_pin.sym} 230 250 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 270 220 0 1 {name=l7 lab=tail2}
C {devices/lab_pin.sym} 270 250 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 250 0 0 {name=CT1
L=20
W=1.5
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
C {devices/lab_pin.sym} 420 280 0 1 {name=l9 lab=ctail}
C {devices/lab_pin.sym} 380 250 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 420 220 0 1 {name=l11 lab=tail1}
C {devices/lab_pin.sym} 420 250 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=CA1
L=4
W=12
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
C {devices/lab_pin.sym} 20 -70 0 1 {name=l13 lab=kick}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l14 lab=nb}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l15 lab=ctail}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -100 0 0 {name=CA2
L=4
W=6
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
C {devices/lab_pin.sym} 270 -70 0 1 {name=l17 lab=kick}
C {devices/lab_pin.sym} 230 -100 0 0 {name=l18 lab=nb}
C {devices/lab_pin.sym} 270 -130 0 1 {name=l19 lab=hyst}
C {devices/lab_pin.sym} 270 -100 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 80 0 0 {name=CH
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 270 110 0 1 {name=l21 lab=hyst}
C {devices/lab_pin.sym} 230 80 0 0 {name=l22 lab=kick_b}
C {devices/lab_pin.sym} 270 50 0 1 {name=l23 lab=ctail}
C {devices/lab_pin.sym} 270 80 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 -100 0 0 {name=CB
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 570 -70 0 1 {name=l25 lab=dref}
C {devices/lab_pin.sym} 530 -100 0 0 {name=l26 lab=eb}
C {devices/lab_pin.sym} 570 -130 0 1 {name=l27 lab=ctail}
C {devices/lab_pin.sym} 570 -100 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 550 -300 0 0 {name=CL1
L=8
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
C {devices/lab_pin.sym} 570 -330 0 1 {name=l29 lab=dref}
C {devices/lab_pin.sym} 530 -300 0 0 {name=l30 lab=dref}
C {devices/lab_pin.sym} 570 -270 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 570 -300 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 -300 0 0 {name=CL2
L=8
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
C {devices/lab_pin.sym} 270 -330 0 1 {name=l33 lab=kick}
C {devices/lab_pin.sym} 230 -300 0 0 {name=l34 lab=dref}
C {devices/lab_pin.sym} 270 -270 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 270 -300 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -100 0 0 {name=KN
L=1
W=2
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
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l37 lab=kick_b}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l38 lab=kick}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=KP1
L=20
W=1.5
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
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l41 lab=kick_b}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l43 lab=soft}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=KP2
L=20
W=1.5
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
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l45 lab=soft}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 100 0 0 {name=KB
model=cap_mim_m3_1
W=24
L=24
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l49 lab=kick_b}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=IA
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
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l51 lab=inject_a}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l52 lab=kick_b}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l54 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 -100 0 0 {name=RA
L=400
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1820 -130 0 0 {name=l55 lab=inject_a}
C {devices/lab_pin.sym} 1820 -70 0 0 {name=l56 lab=na}
C {devices/lab_pin.sym} 1800 -100 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -300 0 0 {name=IB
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
C {devices/lab_pin.sym} 2220 -270 0 1 {name=l58 lab=inject_bias}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l59 lab=kick_b}
C {devices/lab_pin.sym} 2220 -330 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 2220 -300 0 1 {name=l61 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 2220 -100 0 0 {name=RB
L=1800
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2220 -130 0 0 {name=l62 lab=inject_bias}
C {devices/lab_pin.sym} 2220 -70 0 0 {name=l63 lab=replica_gate}
C {devices/lab_pin.sym} 2200 -100 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 100 0 0 {name=R2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 70 0 1 {name=l65 lab=replica_gate}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l66 lab=replica_gate}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l67 lab=replica}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 250 0 0 {name=R1
L=8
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
C {devices/lab_pin.sym} 2220 220 0 1 {name=l69 lab=replica}
C {devices/lab_pin.sym} 2180 250 0 0 {name=l70 lab=replica}
C {devices/lab_pin.sym} 2220 280 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2220 250 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=IF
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l73 lab=follow_switch}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l74 lab=kick_b}
C {devices/lab_pin.sym} 2420 -330 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/res_high_po_0p69.sym} 2420 -100 0 0 {name=RF
L=30
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2420 -130 0 0 {name=l77 lab=follow_switch}
C {devices/lab_pin.sym} 2420 -70 0 0 {name=l78 lab=follow}
C {devices/lab_pin.sym} 2400 -100 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 100 0 0 {name=F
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 70 0 1 {name=l80 lab=follow}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l81 lab=replica_gate}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l82 lab=nraw}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l83 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2620 -250 0 0 {name=RP
L=30
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2620 -280 0 0 {name=l84 lab=pg}
C {devices/lab_pin.sym} 2620 -220 0 0 {name=l85 lab=inject_pg}
C {devices/lab_pin.sym} 2600 -250 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -50 0 0 {name=SP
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
C {devices/lab_pin.sym} 2620 -20 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2580 -50 0 0 {name=l88 lab=kick_b}
C {devices/lab_pin.sym} 2620 -80 0 1 {name=l89 lab=inject_pg}
C {devices/lab_pin.sym} 2620 -50 0 1 {name=l90 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -300 0 0 {name=STP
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
C {devices/lab_pin.sym} 3420 -270 0 1 {name=l91 lab=start}
C {devices/lab_pin.sym} 3380 -300 0 0 {name=l92 lab=kick_b}
C {devices/lab_pin.sym} 3420 -330 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 3420 -300 0 1 {name=l94 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -100 0 0 {name=STN
L=0.5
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
C {devices/lab_pin.sym} 3420 -130 0 1 {name=l95 lab=start}
C {devices/lab_pin.sym} 3380 -100 0 0 {name=l96 lab=kick_b}
C {devices/lab_pin.sym} 3420 -70 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 3420 -100 0 1 {name=l98 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -300 0 0 {name=TS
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 -330 0 1 {name=l99 lab=tail}
C {devices/lab_pin.sym} 3680 -300 0 0 {name=l100 lab=start}
C {devices/lab_pin.sym} 3720 -270 0 1 {name=l101 lab=boost}
C {devices/lab_pin.sym} 3720 -300 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -100 0 0 {name=TB
L=8
W=8
nf=2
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
C {devices/lab_pin.sym} 3720 -130 0 1 {name=l103 lab=boost}
C {devices/lab_pin.sym} 3680 -100 0 0 {name=l104 lab=nraw}
C {devices/lab_pin.sym} 3720 -70 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 3720 -100 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -300 0 0 {name=BU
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
C {devices/lab_pin.sym} 3020 -270 0 1 {name=l107 lab=bypass}
C {devices/lab_pin.sym} 2980 -300 0 0 {name=l108 lab=kick_b}
C {devices/lab_pin.sym} 3020 -330 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 3020 -300 0 1 {name=l110 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -100 0 0 {name=BC
model=cap_mim_m3_1
W=52
L=52
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 3000 -130 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 3000 -70 0 0 {name=l112 lab=bypass}
C {sky130_fd_pr/nfet_01v8.sym} 3000 50 0 0 {name=BS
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
C {devices/lab_pin.sym} 3020 20 0 1 {name=l113 lab=bypass}
C {devices/lab_pin.sym} 2980 50 0 0 {name=l114 lab=nraw}
C {devices/lab_pin.sym} 3020 80 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 3020 50 0 1 {name=l116 lab=vss}
