v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {range inverter} 100 -560 0 0 0.4 0.4 {}
T {minimum size, it drives only two gates
pfet twice as wide to centre the trip point} 80 -200 0 0 0.25 0.25 {}
T {range gates} 440 -560 0 0 0.4 0.4 {}
T {lvt because a regular gate passing 1.0 V is off at ss, -40 C, 1.62 V
W=2 L=0.5 keeps a ladder gate and a range gate in series under 20 kOhm there,
against the 325 kOhm tap; W=4 couples enough supply through gate and well
capacitance to cost 6 dB of rejection at 10 kHz} 440 -160 0 0 0.25 0.25 {}
T {select inverters} 1000 -760 0 0 0.4 0.4 {}
T {minimum size, each drives the pfets of two ladder gates
pfet twice as wide to centre the trip point} 1000 -720 0 0 0.25 0.25 {}
T {high ladder gates} 1000 -460 0 0 0.4 0.4 {}
T {low ladder gates} 1000 -160 0 0 0.4 0.4 {}
T {a ladder's eight gates share one output, and only the range gates reach VREF,
so one off gate holds the other range's tap away and the selects need no RANGE gating
lvt W=2 L=0.5 like the range gates; the off gates leak under 0.001 % of VREF
at 125 C, so on-resistance and supply coupling set the size} 1000 60 0 0 0.25 0.25 {}
C {devices/ipin.sym} 40 -1400 0 0 {name=p1 lab=range}
C {devices/ipin.sym} 40 -1370 0 0 {name=p2 lab=select0}
C {devices/ipin.sym} 40 -1340 0 0 {name=p3 lab=select1}
C {devices/ipin.sym} 40 -1310 0 0 {name=p4 lab=select2}
C {devices/ipin.sym} 40 -1280 0 0 {name=p5 lab=select3}
C {devices/ipin.sym} 40 -1250 0 0 {name=p6 lab=select4}
C {devices/ipin.sym} 40 -1220 0 0 {name=p7 lab=select5}
C {devices/ipin.sym} 40 -1190 0 0 {name=p8 lab=select6}
C {devices/ipin.sym} 40 -1160 0 0 {name=p9 lab=select7}
C {devices/iopin.sym} 40 -1130 0 0 {name=p10 lab=top}
C {devices/iopin.sym} 40 -1100 0 0 {name=p11 lab=high0}
C {devices/iopin.sym} 40 -1070 0 0 {name=p12 lab=high1}
C {devices/iopin.sym} 40 -1040 0 0 {name=p13 lab=high2}
C {devices/iopin.sym} 40 -1010 0 0 {name=p14 lab=high3}
C {devices/iopin.sym} 40 -980 0 0 {name=p15 lab=high4}
C {devices/iopin.sym} 40 -950 0 0 {name=p16 lab=high5}
C {devices/iopin.sym} 40 -920 0 0 {name=p17 lab=high6}
C {devices/iopin.sym} 40 -890 0 0 {name=p18 lab=low0}
C {devices/iopin.sym} 40 -860 0 0 {name=p19 lab=low1}
C {devices/iopin.sym} 40 -830 0 0 {name=p20 lab=low2}
C {devices/iopin.sym} 40 -800 0 0 {name=p21 lab=low3}
C {devices/iopin.sym} 40 -770 0 0 {name=p22 lab=low4}
C {devices/iopin.sym} 40 -740 0 0 {name=p23 lab=low5}
C {devices/iopin.sym} 40 -710 0 0 {name=p24 lab=low6}
C {devices/iopin.sym} 40 -680 0 0 {name=p25 lab=low7}
C {devices/opin.sym} 40 -650 0 0 {name=p26 lab=vref}
C {devices/iopin.sym} 40 -620 0 0 {name=p27 lab=vdd}
C {devices/iopin.sym} 40 -590 0 0 {name=p28 lab=vss}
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
C {devices/lab_pin.sym} 220 -420 0 1 {name=l1 sig_type=std_logic lab=range_b}
C {devices/lab_pin.sym} 180 -450 0 0 {name=l2 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 220 -480 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -450 0 1 {name=l4 sig_type=std_logic lab=vdd}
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
C {devices/lab_pin.sym} 220 -330 0 1 {name=l5 sig_type=std_logic lab=range_b}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l6 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -450 0 0 {name=HN
W=2
L=0.5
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
C {devices/lab_pin.sym} 520 -480 0 1 {name=l9 sig_type=std_logic lab=high_out}
C {devices/lab_pin.sym} 480 -450 0 0 {name=l10 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 520 -420 0 1 {name=l11 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 520 -450 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -450 0 0 {name=HP
W=2
L=0.5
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
C {devices/lab_pin.sym} 720 -420 0 1 {name=l13 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 680 -450 0 0 {name=l14 sig_type=std_logic lab=range_b}
C {devices/lab_pin.sym} 720 -480 0 1 {name=l15 sig_type=std_logic lab=high_out}
C {devices/lab_pin.sym} 720 -450 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -250 0 0 {name=LN
W=2
L=0.5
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
C {devices/lab_pin.sym} 520 -280 0 1 {name=l17 sig_type=std_logic lab=low_out}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l18 sig_type=std_logic lab=range_b}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l19 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -250 0 0 {name=LP
W=2
L=0.5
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
C {devices/lab_pin.sym} 720 -220 0 1 {name=l21 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l22 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 720 -280 0 1 {name=l23 sig_type=std_logic lab=low_out}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -650 0 0 {name=SP0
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
C {devices/lab_pin.sym} 1120 -620 0 1 {name=l25 sig_type=std_logic lab=select0_b}
C {devices/lab_pin.sym} 1080 -650 0 0 {name=l26 sig_type=std_logic lab=select0}
C {devices/lab_pin.sym} 1120 -680 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -650 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -550 0 0 {name=SN0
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
C {devices/lab_pin.sym} 1120 -580 0 1 {name=l29 sig_type=std_logic lab=select0_b}
C {devices/lab_pin.sym} 1080 -550 0 0 {name=l30 sig_type=std_logic lab=select0}
C {devices/lab_pin.sym} 1120 -520 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -550 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -380 0 0 {name=HN0
W=2
L=0.5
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
C {devices/lab_pin.sym} 1120 -410 0 1 {name=l33 sig_type=std_logic lab=high0}
C {devices/lab_pin.sym} 1080 -380 0 0 {name=l34 sig_type=std_logic lab=select0}
C {devices/lab_pin.sym} 1120 -350 0 1 {name=l35 sig_type=std_logic lab=high_out}
C {devices/lab_pin.sym} 1120 -380 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 -380 0 0 {name=HP0
W=2
L=0.5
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
C {devices/lab_pin.sym} 1240 -350 0 1 {name=l37 sig_type=std_logic lab=high_out}
C {devices/lab_pin.sym} 1200 -380 0 0 {name=l38 sig_type=std_logic lab=select0_b}
C {devices/lab_pin.sym} 1240 -410 0 1 {name=l39 sig_type=std_logic lab=high0}
C {devices/lab_pin.sym} 1240 -380 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -80 0 0 {name=LN0
W=2
L=0.5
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
C {devices/lab_pin.sym} 1120 -110 0 1 {name=l41 sig_type=std_logic lab=low0}
C {devices/lab_pin.sym} 1080 -80 0 0 {name=l42 sig_type=std_logic lab=select0}
C {devices/lab_pin.sym} 1120 -50 0 1 {name=l43 sig_type=std_logic lab=low_out}
C {devices/lab_pin.sym} 1120 -80 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 -80 0 0 {name=LP0
W=2
L=0.5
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
C {devices/lab_pin.sym} 1240 -50 0 1 {name=l45 sig_type=std_logic lab=low_out}
C {devices/lab_pin.sym} 1200 -80 0 0 {name=l46 sig_type=std_logic lab=select0_b}
C {devices/lab_pin.sym} 1240 -110 0 1 {name=l47 sig_type=std_logic lab=low0}
C {devices/lab_pin.sym} 1240 -80 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -650 0 0 {name=SP1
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
C {devices/lab_pin.sym} 1420 -620 0 1 {name=l49 sig_type=std_logic lab=select1_b}
C {devices/lab_pin.sym} 1380 -650 0 0 {name=l50 sig_type=std_logic lab=select1}
C {devices/lab_pin.sym} 1420 -680 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -650 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -550 0 0 {name=SN1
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
C {devices/lab_pin.sym} 1420 -580 0 1 {name=l53 sig_type=std_logic lab=select1_b}
C {devices/lab_pin.sym} 1380 -550 0 0 {name=l54 sig_type=std_logic lab=select1}
C {devices/lab_pin.sym} 1420 -520 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -550 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -380 0 0 {name=HN1
W=2
L=0.5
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
C {devices/lab_pin.sym} 1420 -410 0 1 {name=l57 sig_type=std_logic lab=high1}
C {devices/lab_pin.sym} 1380 -380 0 0 {name=l58 sig_type=std_logic lab=select1}
C {devices/lab_pin.sym} 1420 -350 0 1 {name=l59 sig_type=std_logic lab=high_out}
C {devices/lab_pin.sym} 1420 -380 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 -380 0 0 {name=HP1
W=2
L=0.5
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
C {devices/lab_pin.sym} 1540 -350 0 1 {name=l61 sig_type=std_logic lab=high_out}
C {devices/lab_pin.sym} 1500 -380 0 0 {name=l62 sig_type=std_logic lab=select1_b}
C {devices/lab_pin.sym} 1540 -410 0 1 {name=l63 sig_type=std_logic lab=high1}
C {devices/lab_pin.sym} 1540 -380 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -80 0 0 {name=LN1
W=2
L=0.5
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
C {devices/lab_pin.sym} 1420 -110 0 1 {name=l65 sig_type=std_logic lab=low1}
C {devices/lab_pin.sym} 1380 -80 0 0 {name=l66 sig_type=std_logic lab=select1}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l67 sig_type=std_logic lab=low_out}
C {devices/lab_pin.sym} 1420 -80 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 -80 0 0 {name=LP1
W=2
L=0.5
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
C {devices/lab_pin.sym} 1540 -50 0 1 {name=l69 sig_type=std_logic lab=low_out}
C {devices/lab_pin.sym} 1500 -80 0 0 {name=l70 sig_type=std_logic lab=select1_b}
C {devices/lab_pin.sym} 1540 -110 0 1 {name=l71 sig_type=std_logic lab=low1}
C {devices/lab_pin.sym} 1540 -80 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -650 0 0 {name=SP2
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
C {devices/lab_pin.sym} 1720 -620 0 1 {name=l73 sig_type=std_logic lab=select2_b}
C {devices/lab_pin.sym} 1680 -650 0 0 {name=l74 sig_type=std_logic lab=select2}
C {devices/lab_pin.sym} 1720 -680 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 -650 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -550 0 0 {name=SN2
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
C {devices/lab_pin.sym} 1720 -580 0 1 {name=l77 sig_type=std_logic lab=select2_b}
C {devices/lab_pin.sym} 1680 -550 0 0 {name=l78 sig_type=std_logic lab=select2}
C {devices/lab_pin.sym} 1720 -520 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -550 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -380 0 0 {name=HN2
W=2
L=0.5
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
C {devices/lab_pin.sym} 1720 -410 0 1 {name=l81 sig_type=std_logic lab=high2}
C {devices/lab_pin.sym} 1680 -380 0 0 {name=l82 sig_type=std_logic lab=select2}
C {devices/lab_pin.sym} 1720 -350 0 1 {name=l83 sig_type=std_logic lab=high_out}
C {devices/lab_pin.sym} 1720 -380 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 -380 0 0 {name=HP2
W=2
L=0.5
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
C {devices/lab_pin.sym} 1840 -350 0 1 {name=l85 sig_type=std_logic lab=high_out}
C {devices/lab_pin.sym} 1800 -380 0 0 {name=l86 sig_type=std_logic lab=select2_b}
C {devices/lab_pin.sym} 1840 -410 0 1 {name=l87 sig_type=std_logic lab=high2}
C {devices/lab_pin.sym} 1840 -380 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -80 0 0 {name=LN2
W=2
L=0.5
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
C {devices/lab_pin.sym} 1720 -110 0 1 {name=l89 sig_type=std_logic lab=low2}
C {devices/lab_pin.sym} 1680 -80 0 0 {name=l90 sig_type=std_logic lab=select2}
C {devices/lab_pin.sym} 1720 -50 0 1 {name=l91 sig_type=std_logic lab=low_out}
C {devices/lab_pin.sym} 1720 -80 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 -80 0 0 {name=LP2
W=2
L=0.5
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
C {devices/lab_pin.sym} 1840 -50 0 1 {name=l93 sig_type=std_logic lab=low_out}
C {devices/lab_pin.sym} 1800 -80 0 0 {name=l94 sig_type=std_logic lab=select2_b}
C {devices/lab_pin.sym} 1840 -110 0 1 {name=l95 sig_type=std_logic lab=low2}
C {devices/lab_pin.sym} 1840 -80 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -650 0 0 {name=SP3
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
C {devices/lab_pin.sym} 2020 -620 0 1 {name=l97 sig_type=std_logic lab=select3_b}
C {devices/lab_pin.sym} 1980 -650 0 0 {name=l98 sig_type=std_logic lab=select3}
C {devices/lab_pin.sym} 2020 -680 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 -650 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -550 0 0 {name=SN3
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
C {devices/lab_pin.sym} 2020 -580 0 1 {name=l101 sig_type=std_logic lab=select3_b}
C {devices/lab_pin.sym} 1980 -550 0 0 {name=l102 sig_type=std_logic lab=select3}
C {devices/lab_pin.sym} 2020 -520 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -550 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -380 0 0 {name=HN3
W=2
L=0.5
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
C {devices/lab_pin.sym} 2020 -410 0 1 {name=l105 sig_type=std_logic lab=high3}
C {devices/lab_pin.sym} 1980 -380 0 0 {name=l106 sig_type=std_logic lab=select3}
C {devices/lab_pin.sym} 2020 -350 0 1 {name=l107 sig_type=std_logic lab=high_out}
C {devices/lab_pin.sym} 2020 -380 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 -380 0 0 {name=HP3
W=2
L=0.5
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
C {devices/lab_pin.sym} 2140 -350 0 1 {name=l109 sig_type=std_logic lab=high_out}
C {devices/lab_pin.sym} 2100 -380 0 0 {name=l110 sig_type=std_logic lab=select3_b}
C {devices/lab_pin.sym} 2140 -410 0 1 {name=l111 sig_type=std_logic lab=high3}
C {devices/lab_pin.sym} 2140 -380 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -80 0 0 {name=LN3
W=2
L=0.5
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
C {devices/lab_pin.sym} 2020 -110 0 1 {name=l113 sig_type=std_logic lab=low3}
C {devices/lab_pin.sym} 1980 -80 0 0 {name=l114 sig_type=std_logic lab=select3}
C {devices/lab_pin.sym} 2020 -50 0 1 {name=l115 sig_type=std_logic lab=low_out}
C {devices/lab_pin.sym} 2020 -80 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 -80 0 0 {name=LP3
W=2
L=0.5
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
C {devices/lab_pin.sym} 2140 -50 0 1 {name=l117 sig_type=std_logic lab=low_out}
C {devices/lab_pin.sym} 2100 -80 0 0 {name=l118 sig_type=std_logic lab=select3_b}
C {devices/lab_pin.sym} 2140 -110 0 1 {name=l119 sig_type=std_logic lab=low3}
C {devices/lab_pin.sym} 2140 -80 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -650 0 0 {name=SP4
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
C {devices/lab_pin.sym} 2320 -620 0 1 {name=l121 sig_type=std_logic lab=select4_b}
C {devices/lab_pin.sym} 2280 -650 0 0 {name=l122 sig_type=std_logic lab=select4}
C {devices/lab_pin.sym} 2320 -680 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 -650 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -550 0 0 {name=SN4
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
C {devices/lab_pin.sym} 2320 -580 0 1 {name=l125 sig_type=std_logic lab=select4_b}
C {devices/lab_pin.sym} 2280 -550 0 0 {name=l126 sig_type=std_logic lab=select4}
C {devices/lab_pin.sym} 2320 -520 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 -550 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -380 0 0 {name=HN4
W=2
L=0.5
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
C {devices/lab_pin.sym} 2320 -410 0 1 {name=l129 sig_type=std_logic lab=high4}
C {devices/lab_pin.sym} 2280 -380 0 0 {name=l130 sig_type=std_logic lab=select4}
C {devices/lab_pin.sym} 2320 -350 0 1 {name=l131 sig_type=std_logic lab=high_out}
C {devices/lab_pin.sym} 2320 -380 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2420 -380 0 0 {name=HP4
W=2
L=0.5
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
C {devices/lab_pin.sym} 2440 -350 0 1 {name=l133 sig_type=std_logic lab=high_out}
C {devices/lab_pin.sym} 2400 -380 0 0 {name=l134 sig_type=std_logic lab=select4_b}
C {devices/lab_pin.sym} 2440 -410 0 1 {name=l135 sig_type=std_logic lab=high4}
C {devices/lab_pin.sym} 2440 -380 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -80 0 0 {name=LN4
W=2
L=0.5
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
C {devices/lab_pin.sym} 2320 -110 0 1 {name=l137 sig_type=std_logic lab=low4}
C {devices/lab_pin.sym} 2280 -80 0 0 {name=l138 sig_type=std_logic lab=select4}
C {devices/lab_pin.sym} 2320 -50 0 1 {name=l139 sig_type=std_logic lab=low_out}
C {devices/lab_pin.sym} 2320 -80 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2420 -80 0 0 {name=LP4
W=2
L=0.5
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
C {devices/lab_pin.sym} 2440 -50 0 1 {name=l141 sig_type=std_logic lab=low_out}
C {devices/lab_pin.sym} 2400 -80 0 0 {name=l142 sig_type=std_logic lab=select4_b}
C {devices/lab_pin.sym} 2440 -110 0 1 {name=l143 sig_type=std_logic lab=low4}
C {devices/lab_pin.sym} 2440 -80 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -650 0 0 {name=SP5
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
C {devices/lab_pin.sym} 2620 -620 0 1 {name=l145 sig_type=std_logic lab=select5_b}
C {devices/lab_pin.sym} 2580 -650 0 0 {name=l146 sig_type=std_logic lab=select5}
C {devices/lab_pin.sym} 2620 -680 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 -650 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -550 0 0 {name=SN5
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
C {devices/lab_pin.sym} 2620 -580 0 1 {name=l149 sig_type=std_logic lab=select5_b}
C {devices/lab_pin.sym} 2580 -550 0 0 {name=l150 sig_type=std_logic lab=select5}
C {devices/lab_pin.sym} 2620 -520 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 -550 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 -380 0 0 {name=HN5
W=2
L=0.5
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
C {devices/lab_pin.sym} 2620 -410 0 1 {name=l153 sig_type=std_logic lab=high5}
C {devices/lab_pin.sym} 2580 -380 0 0 {name=l154 sig_type=std_logic lab=select5}
C {devices/lab_pin.sym} 2620 -350 0 1 {name=l155 sig_type=std_logic lab=high_out}
C {devices/lab_pin.sym} 2620 -380 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 -380 0 0 {name=HP5
W=2
L=0.5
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
C {devices/lab_pin.sym} 2740 -350 0 1 {name=l157 sig_type=std_logic lab=high_out}
C {devices/lab_pin.sym} 2700 -380 0 0 {name=l158 sig_type=std_logic lab=select5_b}
C {devices/lab_pin.sym} 2740 -410 0 1 {name=l159 sig_type=std_logic lab=high5}
C {devices/lab_pin.sym} 2740 -380 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 -80 0 0 {name=LN5
W=2
L=0.5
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
C {devices/lab_pin.sym} 2620 -110 0 1 {name=l161 sig_type=std_logic lab=low5}
C {devices/lab_pin.sym} 2580 -80 0 0 {name=l162 sig_type=std_logic lab=select5}
C {devices/lab_pin.sym} 2620 -50 0 1 {name=l163 sig_type=std_logic lab=low_out}
C {devices/lab_pin.sym} 2620 -80 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 -80 0 0 {name=LP5
W=2
L=0.5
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
C {devices/lab_pin.sym} 2740 -50 0 1 {name=l165 sig_type=std_logic lab=low_out}
C {devices/lab_pin.sym} 2700 -80 0 0 {name=l166 sig_type=std_logic lab=select5_b}
C {devices/lab_pin.sym} 2740 -110 0 1 {name=l167 sig_type=std_logic lab=low5}
C {devices/lab_pin.sym} 2740 -80 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -650 0 0 {name=SP6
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
C {devices/lab_pin.sym} 2920 -620 0 1 {name=l169 sig_type=std_logic lab=select6_b}
C {devices/lab_pin.sym} 2880 -650 0 0 {name=l170 sig_type=std_logic lab=select6}
C {devices/lab_pin.sym} 2920 -680 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2920 -650 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -550 0 0 {name=SN6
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
C {devices/lab_pin.sym} 2920 -580 0 1 {name=l173 sig_type=std_logic lab=select6_b}
C {devices/lab_pin.sym} 2880 -550 0 0 {name=l174 sig_type=std_logic lab=select6}
C {devices/lab_pin.sym} 2920 -520 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2920 -550 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 -380 0 0 {name=HN6
W=2
L=0.5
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
C {devices/lab_pin.sym} 2920 -410 0 1 {name=l177 sig_type=std_logic lab=high6}
C {devices/lab_pin.sym} 2880 -380 0 0 {name=l178 sig_type=std_logic lab=select6}
C {devices/lab_pin.sym} 2920 -350 0 1 {name=l179 sig_type=std_logic lab=high_out}
C {devices/lab_pin.sym} 2920 -380 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3020 -380 0 0 {name=HP6
W=2
L=0.5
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
C {devices/lab_pin.sym} 3040 -350 0 1 {name=l181 sig_type=std_logic lab=high_out}
C {devices/lab_pin.sym} 3000 -380 0 0 {name=l182 sig_type=std_logic lab=select6_b}
C {devices/lab_pin.sym} 3040 -410 0 1 {name=l183 sig_type=std_logic lab=high6}
C {devices/lab_pin.sym} 3040 -380 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 -80 0 0 {name=LN6
W=2
L=0.5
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
C {devices/lab_pin.sym} 2920 -110 0 1 {name=l185 sig_type=std_logic lab=low6}
C {devices/lab_pin.sym} 2880 -80 0 0 {name=l186 sig_type=std_logic lab=select6}
C {devices/lab_pin.sym} 2920 -50 0 1 {name=l187 sig_type=std_logic lab=low_out}
C {devices/lab_pin.sym} 2920 -80 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3020 -80 0 0 {name=LP6
W=2
L=0.5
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
C {devices/lab_pin.sym} 3040 -50 0 1 {name=l189 sig_type=std_logic lab=low_out}
C {devices/lab_pin.sym} 3000 -80 0 0 {name=l190 sig_type=std_logic lab=select6_b}
C {devices/lab_pin.sym} 3040 -110 0 1 {name=l191 sig_type=std_logic lab=low6}
C {devices/lab_pin.sym} 3040 -80 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -650 0 0 {name=SP7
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
C {devices/lab_pin.sym} 3220 -620 0 1 {name=l193 sig_type=std_logic lab=select7_b}
C {devices/lab_pin.sym} 3180 -650 0 0 {name=l194 sig_type=std_logic lab=select7}
C {devices/lab_pin.sym} 3220 -680 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3220 -650 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -550 0 0 {name=SN7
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
C {devices/lab_pin.sym} 3220 -580 0 1 {name=l197 sig_type=std_logic lab=select7_b}
C {devices/lab_pin.sym} 3180 -550 0 0 {name=l198 sig_type=std_logic lab=select7}
C {devices/lab_pin.sym} 3220 -520 0 1 {name=l199 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3220 -550 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 -380 0 0 {name=HN7
W=2
L=0.5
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
C {devices/lab_pin.sym} 3220 -410 0 1 {name=l201 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 3180 -380 0 0 {name=l202 sig_type=std_logic lab=select7}
C {devices/lab_pin.sym} 3220 -350 0 1 {name=l203 sig_type=std_logic lab=high_out}
C {devices/lab_pin.sym} 3220 -380 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3320 -380 0 0 {name=HP7
W=2
L=0.5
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
C {devices/lab_pin.sym} 3340 -350 0 1 {name=l205 sig_type=std_logic lab=high_out}
C {devices/lab_pin.sym} 3300 -380 0 0 {name=l206 sig_type=std_logic lab=select7_b}
C {devices/lab_pin.sym} 3340 -410 0 1 {name=l207 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 3340 -380 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 -80 0 0 {name=LN7
W=2
L=0.5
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
C {devices/lab_pin.sym} 3220 -110 0 1 {name=l209 sig_type=std_logic lab=low7}
C {devices/lab_pin.sym} 3180 -80 0 0 {name=l210 sig_type=std_logic lab=select7}
C {devices/lab_pin.sym} 3220 -50 0 1 {name=l211 sig_type=std_logic lab=low_out}
C {devices/lab_pin.sym} 3220 -80 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3320 -80 0 0 {name=LP7
W=2
L=0.5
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
C {devices/lab_pin.sym} 3340 -50 0 1 {name=l213 sig_type=std_logic lab=low_out}
C {devices/lab_pin.sym} 3300 -80 0 0 {name=l214 sig_type=std_logic lab=select7_b}
C {devices/lab_pin.sym} 3340 -110 0 1 {name=l215 sig_type=std_logic lab=low7}
C {devices/lab_pin.sym} 3340 -80 0 1 {name=l216 sig_type=std_logic lab=vdd}
