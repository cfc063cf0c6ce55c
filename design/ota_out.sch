v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail} -20 -90 0 0 0.4 0.4 {}
T {same W=4 L=8 as the nbias diode} -20 60 0 0 0.3 0.3 {}
T {second stage} 260 -360 0 0 0.4 0.4 {}
T {W=18 L=2 at six sink currents so its source-gate voltage equals the load's
plus the 85 mV degeneration drop, which leaves no systematic offset
W=22 left 0.09 mV and W=24 left 0.13 mV at tt} 420 -310 0 0 0.3 0.3 {}
T {sink} 280 -90 0 0 0.4 0.4 {}
T {six copies of the tail device so the tail and sink currents track,
enough sink to slew the mirror gates down at start-up in a few us} 280 260 0 0 0.3 0.3 {}
T {Miller compensation} 960 -320 0 0 0.4 0.4 {}
T {rz near 85 kOhm puts the Miller zero below the pg pole for phase lead at the crossover} 1020 -270 0 0 0.3 0.3 {}
T {11.3 pF puts the crossover near 110 kHz at tt and the phase margin above 60 degrees at every corner} 1100 -60 0 0 0.3 0.3 {}
N 1000 -120 1000 -80 {lab=z}
N 1000 -20 1000 20 {lab=pg_amp}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=x}
C {devices/iopin.sym} -300 -370 0 0 {name=p2 lab=tail}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=nbias}
C {devices/opin.sym} -300 -310 0 0 {name=p4 lab=pg_amp}
C {devices/iopin.sym} -300 -280 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -250 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=T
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -220 0 0 {name=P
L=2
W=18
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
C {devices/lab_pin.sym} 320 -190 0 1 {name=l5 lab=pg_amp}
C {devices/lab_pin.sym} 280 -220 0 0 {name=l6 lab=x}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=S1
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
C {devices/lab_pin.sym} 320 -30 0 1 {name=l9 lab=pg_amp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 320 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=S2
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
C {devices/lab_pin.sym} 500 -30 0 1 {name=l13 lab=pg_amp}
C {devices/lab_pin.sym} 460 0 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 500 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 500 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=S3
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
C {devices/lab_pin.sym} 680 -30 0 1 {name=l17 lab=pg_amp}
C {devices/lab_pin.sym} 640 0 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 680 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 680 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=S4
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
C {devices/lab_pin.sym} 320 130 0 1 {name=l57 lab=pg_amp}
C {devices/lab_pin.sym} 280 160 0 0 {name=l58 lab=nbias}
C {devices/lab_pin.sym} 320 190 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 320 160 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 160 0 0 {name=S5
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
C {devices/lab_pin.sym} 500 130 0 1 {name=l61 lab=pg_amp}
C {devices/lab_pin.sym} 460 160 0 0 {name=l62 lab=nbias}
C {devices/lab_pin.sym} 500 190 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 500 160 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 160 0 0 {name=S6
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
C {devices/lab_pin.sym} 680 130 0 1 {name=l65 lab=pg_amp}
C {devices/lab_pin.sym} 640 160 0 0 {name=l66 lab=nbias}
C {devices/lab_pin.sym} 680 190 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 680 160 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 -150 2 0 {name=RZ
W=0.35
L=85
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -180 0 0 {name=l21 lab=x}
C {devices/lab_pin.sym} 1000 -120 0 0 {name=l22 lab=z}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -50 0 0 {name=CM
model=cap_mim_m3_1
W=75
L=75
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000 20 0 0 {name=l24 lab=pg_amp}
