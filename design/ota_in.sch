v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input quad} -20 -90 0 0 0.4 0.4 {}
T {1200 um2 a side in weak inversion for 0.22 mV of offset
W=90 cut the offset further but its gate load on nodes A and B
took the phase margin under 55 deg at ss_cold_low_rc
lvt keeps headroom at 0.85 V cold
cross-coupled ABBA quad for common centroid} -20 60 0 0 0.3 0.3 {}
T {degenerated load} 180 -500 0 0 0.4 0.4 {}
T {256 um2 a device in two interleaved halves with a dummy at each end
240 um of res_high_po drops 85 mV, gm Rs near 2.3
a longer resistor pulls x down, so the second stage narrows
and its drift against the load raises the temperature coefficient} 260 -460 0 0 0.3 0.3 {}
N 220 -330 220 -280 {lab=s1}
N 520 -330 520 -280 {lab=s2}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -300 -340 0 0 {name=p3 lab=x}
C {devices/iopin.sym} -300 -310 0 0 {name=p4 lab=tail}
C {devices/iopin.sym} -300 -280 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -250 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=A1
L=10
W=60
nf=3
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=A2
L=10
W=60
nf=3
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=B1
L=10
W=60
nf=3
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=B2
L=10
W=60
nf=3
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=x}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=d}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=d}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=x}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=inp}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 -360 2 0 {name=RL1
L=240
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 -360 2 0 {name=RL2
L=240
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l17 lab=d}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l18 lab=d}
C {devices/lab_pin.sym} 220 -280 0 1 {name=l19 lab=s1}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l21 lab=x}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l22 lab=d}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l23 lab=s2}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 220 -390 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 240 -360 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 520 -390 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 540 -360 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -250 0 0 {name=L1A
L=8
W=16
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -250 0 0 {name=L2A
L=8
W=16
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -250 0 0 {name=L1B
L=8
W=16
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
C {devices/lab_pin.sym} 780 -220 0 1 {name=l30 lab=d}
C {devices/lab_pin.sym} 740 -250 0 0 {name=l31 lab=d}
C {devices/lab_pin.sym} 780 -280 0 1 {name=l32 lab=s1}
C {devices/lab_pin.sym} 780 -250 0 1 {name=l33 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -250 0 0 {name=L2B
L=8
W=16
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
C {devices/lab_pin.sym} 980 -220 0 1 {name=l34 lab=x}
C {devices/lab_pin.sym} 940 -250 0 0 {name=l35 lab=d}
C {devices/lab_pin.sym} 980 -280 0 1 {name=l36 lab=s2}
C {devices/lab_pin.sym} 980 -250 0 1 {name=l37 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -250 0 0 {name=LD1
L=8
W=16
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
C {devices/lab_pin.sym} 1180 -220 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1140 -250 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1180 -280 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1180 -250 0 1 {name=l41 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -250 0 0 {name=LD2
L=8
W=16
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
C {devices/lab_pin.sym} 1380 -220 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1340 -250 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1380 -280 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1380 -250 0 1 {name=l45 lab=vdd}
