v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nbias source} -20 -320 0 0 0.4 0.4 {}
T {bias pfet on pg feeds the nbias diode} 60 -280 0 0 0.3 0.3 {}
T {same W=4 L=8 as the tail and sink devices} -20 60 0 0 0.3 0.3 {}
T {filter} 460 -380 0 0 0.4 0.4 {}
T {four segments of 1.3 MOhm, with the 3 pF they put
the nbias pole near 10 kHz while 0.75 uA still charges
the capacitor in a few microseconds} 560 -380 0 0 0.3 0.3 {}
T {shorts the filter resistor until the start-up
releases bypass, so the OTA is biased early} 700 -20 0 0 0.3 0.3 {}
T {cascode bias} 1230 -320 0 0 0.4 0.4 {}
T {long lvt diode puts 0.2 to 0.3 V across the mirror devices, out of
their triode edge at ss and -40 C, where the cascodes' mismatch would pass} 1230 -280 0 0 0.3 0.3 {}
T {copy of the nbias diode on the unfiltered node,
so the cascodes conduct as soon as pg does} 1230 60 0 0 0.3 0.3 {}
N 480 -310 480 -280 {lab=nraw}
N 480 -220 480 -180 {lab=f1}
N 480 -120 480 -80 {lab=f2}
N 480 -20 480 20 {lab=f3}
N 480 80 480 120 {lab=nbias}
N 480 180 480 210 {lab=vss}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=pg}
C {devices/opin.sym} -300 -370 0 0 {name=p2 lab=pc}
C {devices/iopin.sym} -300 -340 0 0 {name=p3 lab=nraw}
C {devices/opin.sym} -300 -325 0 0 {name=p7 lab=nbias}
C {devices/ipin.sym} -300 -310 0 0 {name=p4 lab=bypass}
C {devices/iopin.sym} -300 -280 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -250 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=BP
L=4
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
C {devices/lab_pin.sym} 20 -170 0 1 {name=l1 lab=nraw}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=pg}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=BN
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=nraw}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=nraw}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 -250 2 0 {name=RF1
W=0.35
L=1425
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 -310 0 0 {name=l9 lab=nraw}
C {devices/lab_pin.sym} 480 -220 0 0 {name=l10 lab=f1}
C {devices/lab_pin.sym} 500 -250 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 -150 2 0 {name=RF2
W=0.35
L=1425
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 -120 0 0 {name=l12 lab=f2}
C {devices/lab_pin.sym} 500 -150 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 -50 2 0 {name=RF3
W=0.35
L=1425
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 -20 0 0 {name=l14 lab=f3}
C {devices/lab_pin.sym} 500 -50 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 50 2 0 {name=RF4
W=0.35
L=1425
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 80 0 0 {name=l16 lab=nbias}
C {devices/lab_pin.sym} 500 50 0 1 {name=l17 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 150 0 0 {name=CF
model=cap_mim_m3_1
W=39
L=39
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 480 210 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 -100 0 0 {name=SW
L=0.5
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
C {devices/lab_pin.sym} 780 -130 0 1 {name=l20 lab=nraw}
C {devices/lab_pin.sym} 740 -100 0 0 {name=l21 lab=bypass}
C {devices/lab_pin.sym} 780 -70 0 1 {name=l22 lab=nbias}
C {devices/lab_pin.sym} 780 -100 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 -200 0 0 {name=PD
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1270 -170 0 1 {name=l24 lab=pc}
C {devices/lab_pin.sym} 1230 -200 0 0 {name=l25 lab=pc}
C {devices/lab_pin.sym} 1270 -230 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1270 -200 0 1 {name=l27 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1250 0 0 0 {name=PN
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
C {devices/lab_pin.sym} 1270 -30 0 1 {name=l28 lab=pc}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l29 lab=nraw}
C {devices/lab_pin.sym} 1270 30 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1270 0 0 1 {name=l31 lab=vss}
