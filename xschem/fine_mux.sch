v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -1160 0 0 {name=p1 lab=t0 sim_pinnumber=1}
C {devices/ipin.sym} -400 -1120 0 0 {name=p2 lab=t1 sim_pinnumber=2}
C {devices/ipin.sym} -400 -1080 0 0 {name=p3 lab=t2 sim_pinnumber=3}
C {devices/ipin.sym} -400 -1040 0 0 {name=p4 lab=t3 sim_pinnumber=4}
C {devices/ipin.sym} -400 -1000 0 0 {name=p5 lab=t4 sim_pinnumber=5}
C {devices/ipin.sym} -400 -960 0 0 {name=p6 lab=t5 sim_pinnumber=6}
C {devices/ipin.sym} -400 -920 0 0 {name=p7 lab=t6 sim_pinnumber=7}
C {devices/ipin.sym} -400 -880 0 0 {name=p8 lab=t7 sim_pinnumber=8}
C {devices/ipin.sym} -400 -840 0 0 {name=p9 lab=t8 sim_pinnumber=9}
C {devices/ipin.sym} -400 -800 0 0 {name=p10 lab=t9 sim_pinnumber=10}
C {devices/ipin.sym} -400 -760 0 0 {name=p11 lab=t10 sim_pinnumber=11}
C {devices/ipin.sym} -400 -720 0 0 {name=p12 lab=t11 sim_pinnumber=12}
C {devices/ipin.sym} -400 -680 0 0 {name=p13 lab=t12 sim_pinnumber=13}
C {devices/ipin.sym} -400 -640 0 0 {name=p14 lab=t13 sim_pinnumber=14}
C {devices/ipin.sym} -400 -600 0 0 {name=p15 lab=t14 sim_pinnumber=15}
C {devices/ipin.sym} -400 -560 0 0 {name=p16 lab=t15 sim_pinnumber=16}
C {devices/ipin.sym} -400 -520 0 0 {name=p17 lab=s0 sim_pinnumber=17}
C {devices/ipin.sym} -400 -480 0 0 {name=p18 lab=s1 sim_pinnumber=18}
C {devices/ipin.sym} -400 -440 0 0 {name=p19 lab=s2 sim_pinnumber=19}
C {devices/ipin.sym} -400 -400 0 0 {name=p20 lab=s3 sim_pinnumber=20}
C {devices/opin.sym} -400 -360 0 0 {name=p21 lab=out sim_pinnumber=21}
C {devices/iopin.sym} -400 -320 0 0 {name=p22 lab=vdd sim_pinnumber=22}
C {devices/iopin.sym} -400 -280 0 0 {name=p23 lab=vss sim_pinnumber=23}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -1200 0 0 {name=M1
L=0.15
W=12
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 -1230 0 1 {name=l1 lab=t0}
C {devices/lab_pin.sym} 80 -1200 0 0 {name=l2 lab=s0b}
C {devices/lab_pin.sym} 120 -1170 0 1 {name=l3 lab=level1_0}
C {devices/lab_pin.sym} 120 -1200 0 1 {name=l4 lab=vss}
T {lvt: tree 1.5 k at ss cold, 0.95 V} 70 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -1200 0 0 {name=M2
L=0.35
W=48
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 -1230 0 1 {name=l5 lab=t0}
C {devices/lab_pin.sym} 340 -1200 0 0 {name=l6 lab=s0t}
C {devices/lab_pin.sym} 380 -1170 0 1 {name=l7 lab=level1_0}
C {devices/lab_pin.sym} 380 -1200 0 1 {name=l8 lab=vdd}
T {lvt, 4x nmos: 0.85 to 1.15 V} 330 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -880 0 0 {name=M3
L=0.15
W=12
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 -910 0 1 {name=l9 lab=t1}
C {devices/lab_pin.sym} 80 -880 0 0 {name=l10 lab=s0t}
C {devices/lab_pin.sym} 120 -850 0 1 {name=l11 lab=level1_0}
C {devices/lab_pin.sym} 120 -880 0 1 {name=l12 lab=vss}
T {lvt: tree 1.5 k at ss cold, 0.95 V} 70 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -880 0 0 {name=M4
L=0.35
W=48
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 -910 0 1 {name=l13 lab=t1}
C {devices/lab_pin.sym} 340 -880 0 0 {name=l14 lab=s0b}
C {devices/lab_pin.sym} 380 -850 0 1 {name=l15 lab=level1_0}
C {devices/lab_pin.sym} 380 -880 0 1 {name=l16 lab=vdd}
T {lvt, 4x nmos: 0.85 to 1.15 V} 330 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -560 0 0 {name=M5
L=0.15
W=12
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 -590 0 1 {name=l17 lab=t2}
C {devices/lab_pin.sym} 80 -560 0 0 {name=l18 lab=s0b}
C {devices/lab_pin.sym} 120 -530 0 1 {name=l19 lab=level1_1}
C {devices/lab_pin.sym} 120 -560 0 1 {name=l20 lab=vss}
T {lvt: tree 1.5 k at ss cold, 0.95 V} 70 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -560 0 0 {name=M6
L=0.35
W=48
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 -590 0 1 {name=l21 lab=t2}
C {devices/lab_pin.sym} 340 -560 0 0 {name=l22 lab=s0t}
C {devices/lab_pin.sym} 380 -530 0 1 {name=l23 lab=level1_1}
C {devices/lab_pin.sym} 380 -560 0 1 {name=l24 lab=vdd}
T {lvt, 4x nmos: 0.85 to 1.15 V} 330 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -240 0 0 {name=M7
L=0.15
W=12
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l25 lab=t3}
C {devices/lab_pin.sym} 80 -240 0 0 {name=l26 lab=s0t}
C {devices/lab_pin.sym} 120 -210 0 1 {name=l27 lab=level1_1}
C {devices/lab_pin.sym} 120 -240 0 1 {name=l28 lab=vss}
T {lvt: tree 1.5 k at ss cold, 0.95 V} 70 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -240 0 0 {name=M8
L=0.35
W=48
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 -270 0 1 {name=l29 lab=t3}
C {devices/lab_pin.sym} 340 -240 0 0 {name=l30 lab=s0b}
C {devices/lab_pin.sym} 380 -210 0 1 {name=l31 lab=level1_1}
C {devices/lab_pin.sym} 380 -240 0 1 {name=l32 lab=vdd}
T {lvt, 4x nmos: 0.85 to 1.15 V} 330 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 80 0 0 {name=M9
L=0.15
W=12
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 50 0 1 {name=l33 lab=t4}
C {devices/lab_pin.sym} 80 80 0 0 {name=l34 lab=s0b}
C {devices/lab_pin.sym} 120 110 0 1 {name=l35 lab=level1_2}
C {devices/lab_pin.sym} 120 80 0 1 {name=l36 lab=vss}
T {lvt: tree 1.5 k at ss cold, 0.95 V} 70 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 80 0 0 {name=M10
L=0.35
W=48
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 50 0 1 {name=l37 lab=t4}
C {devices/lab_pin.sym} 340 80 0 0 {name=l38 lab=s0t}
C {devices/lab_pin.sym} 380 110 0 1 {name=l39 lab=level1_2}
C {devices/lab_pin.sym} 380 80 0 1 {name=l40 lab=vdd}
T {lvt, 4x nmos: 0.85 to 1.15 V} 330 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 400 0 0 {name=M11
L=0.15
W=12
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 370 0 1 {name=l41 lab=t5}
C {devices/lab_pin.sym} 80 400 0 0 {name=l42 lab=s0t}
C {devices/lab_pin.sym} 120 430 0 1 {name=l43 lab=level1_2}
C {devices/lab_pin.sym} 120 400 0 1 {name=l44 lab=vss}
T {lvt: tree 1.5 k at ss cold, 0.95 V} 70 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 400 0 0 {name=M12
L=0.35
W=48
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 370 0 1 {name=l45 lab=t5}
C {devices/lab_pin.sym} 340 400 0 0 {name=l46 lab=s0b}
C {devices/lab_pin.sym} 380 430 0 1 {name=l47 lab=level1_2}
C {devices/lab_pin.sym} 380 400 0 1 {name=l48 lab=vdd}
T {lvt, 4x nmos: 0.85 to 1.15 V} 330 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 720 0 0 {name=M13
L=0.15
W=12
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 690 0 1 {name=l49 lab=t6}
C {devices/lab_pin.sym} 80 720 0 0 {name=l50 lab=s0b}
C {devices/lab_pin.sym} 120 750 0 1 {name=l51 lab=level1_3}
C {devices/lab_pin.sym} 120 720 0 1 {name=l52 lab=vss}
T {lvt: tree 1.5 k at ss cold, 0.95 V} 70 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 720 0 0 {name=M14
L=0.35
W=48
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 690 0 1 {name=l53 lab=t6}
C {devices/lab_pin.sym} 340 720 0 0 {name=l54 lab=s0t}
C {devices/lab_pin.sym} 380 750 0 1 {name=l55 lab=level1_3}
C {devices/lab_pin.sym} 380 720 0 1 {name=l56 lab=vdd}
T {lvt, 4x nmos: 0.85 to 1.15 V} 330 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1040 0 0 {name=M15
L=0.15
W=12
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 1010 0 1 {name=l57 lab=t7}
C {devices/lab_pin.sym} 80 1040 0 0 {name=l58 lab=s0t}
C {devices/lab_pin.sym} 120 1070 0 1 {name=l59 lab=level1_3}
C {devices/lab_pin.sym} 120 1040 0 1 {name=l60 lab=vss}
T {lvt: tree 1.5 k at ss cold, 0.95 V} 70 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 1040 0 0 {name=M16
L=0.35
W=48
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 1010 0 1 {name=l61 lab=t7}
C {devices/lab_pin.sym} 340 1040 0 0 {name=l62 lab=s0b}
C {devices/lab_pin.sym} 380 1070 0 1 {name=l63 lab=level1_3}
C {devices/lab_pin.sym} 380 1040 0 1 {name=l64 lab=vdd}
T {lvt, 4x nmos: 0.85 to 1.15 V} 330 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1360 0 0 {name=M17
L=0.15
W=12
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 1330 0 1 {name=l65 lab=t8}
C {devices/lab_pin.sym} 80 1360 0 0 {name=l66 lab=s0b}
C {devices/lab_pin.sym} 120 1390 0 1 {name=l67 lab=level1_4}
C {devices/lab_pin.sym} 120 1360 0 1 {name=l68 lab=vss}
T {lvt: tree 1.5 k at ss cold, 0.95 V} 70 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 1360 0 0 {name=M18
L=0.35
W=48
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 1330 0 1 {name=l69 lab=t8}
C {devices/lab_pin.sym} 340 1360 0 0 {name=l70 lab=s0t}
C {devices/lab_pin.sym} 380 1390 0 1 {name=l71 lab=level1_4}
C {devices/lab_pin.sym} 380 1360 0 1 {name=l72 lab=vdd}
T {lvt, 4x nmos: 0.85 to 1.15 V} 330 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1680 0 0 {name=M19
L=0.15
W=12
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 1650 0 1 {name=l73 lab=t9}
C {devices/lab_pin.sym} 80 1680 0 0 {name=l74 lab=s0t}
C {devices/lab_pin.sym} 120 1710 0 1 {name=l75 lab=level1_4}
C {devices/lab_pin.sym} 120 1680 0 1 {name=l76 lab=vss}
T {lvt: tree 1.5 k at ss cold, 0.95 V} 70 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 1680 0 0 {name=M20
L=0.35
W=48
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 1650 0 1 {name=l77 lab=t9}
C {devices/lab_pin.sym} 340 1680 0 0 {name=l78 lab=s0b}
C {devices/lab_pin.sym} 380 1710 0 1 {name=l79 lab=level1_4}
C {devices/lab_pin.sym} 380 1680 0 1 {name=l80 lab=vdd}
T {lvt, 4x nmos: 0.85 to 1.15 V} 330 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 2000 0 0 {name=M21
L=0.15
W=12
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 1970 0 1 {name=l81 lab=t10}
C {devices/lab_pin.sym} 80 2000 0 0 {name=l82 lab=s0b}
C {devices/lab_pin.sym} 120 2030 0 1 {name=l83 lab=level1_5}
C {devices/lab_pin.sym} 120 2000 0 1 {name=l84 lab=vss}
T {lvt: tree 1.5 k at ss cold, 0.95 V} 70 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 2000 0 0 {name=M22
L=0.35
W=48
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 1970 0 1 {name=l85 lab=t10}
C {devices/lab_pin.sym} 340 2000 0 0 {name=l86 lab=s0t}
C {devices/lab_pin.sym} 380 2030 0 1 {name=l87 lab=level1_5}
C {devices/lab_pin.sym} 380 2000 0 1 {name=l88 lab=vdd}
T {lvt, 4x nmos: 0.85 to 1.15 V} 330 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 2320 0 0 {name=M23
L=0.15
W=12
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 2290 0 1 {name=l89 lab=t11}
C {devices/lab_pin.sym} 80 2320 0 0 {name=l90 lab=s0t}
C {devices/lab_pin.sym} 120 2350 0 1 {name=l91 lab=level1_5}
C {devices/lab_pin.sym} 120 2320 0 1 {name=l92 lab=vss}
T {lvt: tree 1.5 k at ss cold, 0.95 V} 70 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 2320 0 0 {name=M24
L=0.35
W=48
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 2290 0 1 {name=l93 lab=t11}
C {devices/lab_pin.sym} 340 2320 0 0 {name=l94 lab=s0b}
C {devices/lab_pin.sym} 380 2350 0 1 {name=l95 lab=level1_5}
C {devices/lab_pin.sym} 380 2320 0 1 {name=l96 lab=vdd}
T {lvt, 4x nmos: 0.85 to 1.15 V} 330 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 2640 0 0 {name=M25
L=0.15
W=12
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 2610 0 1 {name=l97 lab=t12}
C {devices/lab_pin.sym} 80 2640 0 0 {name=l98 lab=s0b}
C {devices/lab_pin.sym} 120 2670 0 1 {name=l99 lab=level1_6}
C {devices/lab_pin.sym} 120 2640 0 1 {name=l100 lab=vss}
T {lvt: tree 1.5 k at ss cold, 0.95 V} 70 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 2640 0 0 {name=M26
L=0.35
W=48
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 2610 0 1 {name=l101 lab=t12}
C {devices/lab_pin.sym} 340 2640 0 0 {name=l102 lab=s0t}
C {devices/lab_pin.sym} 380 2670 0 1 {name=l103 lab=level1_6}
C {devices/lab_pin.sym} 380 2640 0 1 {name=l104 lab=vdd}
T {lvt, 4x nmos: 0.85 to 1.15 V} 330 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 2960 0 0 {name=M27
L=0.15
W=12
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 2930 0 1 {name=l105 lab=t13}
C {devices/lab_pin.sym} 80 2960 0 0 {name=l106 lab=s0t}
C {devices/lab_pin.sym} 120 2990 0 1 {name=l107 lab=level1_6}
C {devices/lab_pin.sym} 120 2960 0 1 {name=l108 lab=vss}
T {lvt: tree 1.5 k at ss cold, 0.95 V} 70 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 2960 0 0 {name=M28
L=0.35
W=48
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 2930 0 1 {name=l109 lab=t13}
C {devices/lab_pin.sym} 340 2960 0 0 {name=l110 lab=s0b}
C {devices/lab_pin.sym} 380 2990 0 1 {name=l111 lab=level1_6}
C {devices/lab_pin.sym} 380 2960 0 1 {name=l112 lab=vdd}
T {lvt, 4x nmos: 0.85 to 1.15 V} 330 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 3280 0 0 {name=M29
L=0.15
W=12
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 3250 0 1 {name=l113 lab=t14}
C {devices/lab_pin.sym} 80 3280 0 0 {name=l114 lab=s0b}
C {devices/lab_pin.sym} 120 3310 0 1 {name=l115 lab=level1_7}
C {devices/lab_pin.sym} 120 3280 0 1 {name=l116 lab=vss}
T {lvt: tree 1.5 k at ss cold, 0.95 V} 70 3320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 3280 0 0 {name=M30
L=0.35
W=48
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 3250 0 1 {name=l117 lab=t14}
C {devices/lab_pin.sym} 340 3280 0 0 {name=l118 lab=s0t}
C {devices/lab_pin.sym} 380 3310 0 1 {name=l119 lab=level1_7}
C {devices/lab_pin.sym} 380 3280 0 1 {name=l120 lab=vdd}
T {lvt, 4x nmos: 0.85 to 1.15 V} 330 3320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 3600 0 0 {name=M31
L=0.15
W=12
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 3570 0 1 {name=l121 lab=t15}
C {devices/lab_pin.sym} 80 3600 0 0 {name=l122 lab=s0t}
C {devices/lab_pin.sym} 120 3630 0 1 {name=l123 lab=level1_7}
C {devices/lab_pin.sym} 120 3600 0 1 {name=l124 lab=vss}
T {lvt: tree 1.5 k at ss cold, 0.95 V} 70 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 3600 0 0 {name=M32
L=0.35
W=48
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 3570 0 1 {name=l125 lab=t15}
C {devices/lab_pin.sym} 340 3600 0 0 {name=l126 lab=s0b}
C {devices/lab_pin.sym} 380 3630 0 1 {name=l127 lab=level1_7}
C {devices/lab_pin.sym} 380 3600 0 1 {name=l128 lab=vdd}
T {lvt, 4x nmos: 0.85 to 1.15 V} 330 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 -1200 0 0 {name=M33
L=0.15
W=12
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 770 -1230 0 1 {name=l129 lab=level1_0}
C {devices/lab_pin.sym} 730 -1200 0 0 {name=l130 lab=s1b}
C {devices/lab_pin.sym} 770 -1170 0 1 {name=l131 lab=level2_0}
C {devices/lab_pin.sym} 770 -1200 0 1 {name=l132 lab=vss}
T {lvt: tree 1.5 k at ss cold, 0.95 V} 720 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1010 -1200 0 0 {name=M34
L=0.35
W=48
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1030 -1230 0 1 {name=l133 lab=level1_0}
C {devices/lab_pin.sym} 990 -1200 0 0 {name=l134 lab=s1t}
C {devices/lab_pin.sym} 1030 -1170 0 1 {name=l135 lab=level2_0}
C {devices/lab_pin.sym} 1030 -1200 0 1 {name=l136 lab=vdd}
T {lvt, 4x nmos: 0.85 to 1.15 V} 980 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 -560 0 0 {name=M35
L=0.15
W=12
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 770 -590 0 1 {name=l137 lab=level1_1}
C {devices/lab_pin.sym} 730 -560 0 0 {name=l138 lab=s1t}
C {devices/lab_pin.sym} 770 -530 0 1 {name=l139 lab=level2_0}
C {devices/lab_pin.sym} 770 -560 0 1 {name=l140 lab=vss}
T {lvt: tree 1.5 k at ss cold, 0.95 V} 720 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1010 -560 0 0 {name=M36
L=0.35
W=48
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1030 -590 0 1 {name=l141 lab=level1_1}
C {devices/lab_pin.sym} 990 -560 0 0 {name=l142 lab=s1b}
C {devices/lab_pin.sym} 1030 -530 0 1 {name=l143 lab=level2_0}
C {devices/lab_pin.sym} 1030 -560 0 1 {name=l144 lab=vdd}
T {lvt, 4x nmos: 0.85 to 1.15 V} 980 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 80 0 0 {name=M37
L=0.15
W=12
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 770 50 0 1 {name=l145 lab=level1_2}
C {devices/lab_pin.sym} 730 80 0 0 {name=l146 lab=s1b}
C {devices/lab_pin.sym} 770 110 0 1 {name=l147 lab=level2_1}
C {devices/lab_pin.sym} 770 80 0 1 {name=l148 lab=vss}
T {lvt: tree 1.5 k at ss cold, 0.95 V} 720 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1010 80 0 0 {name=M38
L=0.35
W=48
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1030 50 0 1 {name=l149 lab=level1_2}
C {devices/lab_pin.sym} 990 80 0 0 {name=l150 lab=s1t}
C {devices/lab_pin.sym} 1030 110 0 1 {name=l151 lab=level2_1}
C {devices/lab_pin.sym} 1030 80 0 1 {name=l152 lab=vdd}
T {lvt, 4x nmos: 0.85 to 1.15 V} 980 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 720 0 0 {name=M39
L=0.15
W=12
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 770 690 0 1 {name=l153 lab=level1_3}
C {devices/lab_pin.sym} 730 720 0 0 {name=l154 lab=s1t}
C {devices/lab_pin.sym} 770 750 0 1 {name=l155 lab=level2_1}
C {devices/lab_pin.sym} 770 720 0 1 {name=l156 lab=vss}
T {lvt: tree 1.5 k at ss cold, 0.95 V} 720 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1010 720 0 0 {name=M40
L=0.35
W=48
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1030 690 0 1 {name=l157 lab=level1_3}
C {devices/lab_pin.sym} 990 720 0 0 {name=l158 lab=s1b}
C {devices/lab_pin.sym} 1030 750 0 1 {name=l159 lab=level2_1}
C {devices/lab_pin.sym} 1030 720 0 1 {name=l160 lab=vdd}
T {lvt, 4x nmos: 0.85 to 1.15 V} 980 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 1360 0 0 {name=M41
L=0.15
W=12
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 770 1330 0 1 {name=l161 lab=level1_4}
C {devices/lab_pin.sym} 730 1360 0 0 {name=l162 lab=s1b}
C {devices/lab_pin.sym} 770 1390 0 1 {name=l163 lab=level2_2}
C {devices/lab_pin.sym} 770 1360 0 1 {name=l164 lab=vss}
T {lvt: tree 1.5 k at ss cold, 0.95 V} 720 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1010 1360 0 0 {name=M42
L=0.35
W=48
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1030 1330 0 1 {name=l165 lab=level1_4}
C {devices/lab_pin.sym} 990 1360 0 0 {name=l166 lab=s1t}
C {devices/lab_pin.sym} 1030 1390 0 1 {name=l167 lab=level2_2}
C {devices/lab_pin.sym} 1030 1360 0 1 {name=l168 lab=vdd}
T {lvt, 4x nmos: 0.85 to 1.15 V} 980 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 2000 0 0 {name=M43
L=0.15
W=12
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 770 1970 0 1 {name=l169 lab=level1_5}
C {devices/lab_pin.sym} 730 2000 0 0 {name=l170 lab=s1t}
C {devices/lab_pin.sym} 770 2030 0 1 {name=l171 lab=level2_2}
C {devices/lab_pin.sym} 770 2000 0 1 {name=l172 lab=vss}
T {lvt: tree 1.5 k at ss cold, 0.95 V} 720 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1010 2000 0 0 {name=M44
L=0.35
W=48
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1030 1970 0 1 {name=l173 lab=level1_5}
C {devices/lab_pin.sym} 990 2000 0 0 {name=l174 lab=s1b}
C {devices/lab_pin.sym} 1030 2030 0 1 {name=l175 lab=level2_2}
C {devices/lab_pin.sym} 1030 2000 0 1 {name=l176 lab=vdd}
T {lvt, 4x nmos: 0.85 to 1.15 V} 980 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 2640 0 0 {name=M45
L=0.15
W=12
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 770 2610 0 1 {name=l177 lab=level1_6}
C {devices/lab_pin.sym} 730 2640 0 0 {name=l178 lab=s1b}
C {devices/lab_pin.sym} 770 2670 0 1 {name=l179 lab=level2_3}
C {devices/lab_pin.sym} 770 2640 0 1 {name=l180 lab=vss}
T {lvt: tree 1.5 k at ss cold, 0.95 V} 720 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1010 2640 0 0 {name=M46
L=0.35
W=48
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1030 2610 0 1 {name=l181 lab=level1_6}
C {devices/lab_pin.sym} 990 2640 0 0 {name=l182 lab=s1t}
C {devices/lab_pin.sym} 1030 2670 0 1 {name=l183 lab=level2_3}
C {devices/lab_pin.sym} 1030 2640 0 1 {name=l184 lab=vdd}
T {lvt, 4x nmos: 0.85 to 1.15 V} 980 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 3280 0 0 {name=M47
L=0.15
W=12
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 770 3250 0 1 {name=l185 lab=level1_7}
C {devices/lab_pin.sym} 730 3280 0 0 {name=l186 lab=s1t}
C {devices/lab_pin.sym} 770 3310 0 1 {name=l187 lab=level2_3}
C {devices/lab_pin.sym} 770 3280 0 1 {name=l188 lab=vss}
T {lvt: tree 1.5 k at ss cold, 0.95 V} 720 3320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1010 3280 0 0 {name=M48
L=0.35
W=48
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1030 3250 0 1 {name=l189 lab=level1_7}
C {devices/lab_pin.sym} 990 3280 0 0 {name=l190 lab=s1b}
C {devices/lab_pin.sym} 1030 3310 0 1 {name=l191 lab=level2_3}
C {devices/lab_pin.sym} 1030 3280 0 1 {name=l192 lab=vdd}
T {lvt, 4x nmos: 0.85 to 1.15 V} 980 3320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -1200 0 0 {name=M49
L=0.15
W=12
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -1230 0 1 {name=l193 lab=level2_0}
C {devices/lab_pin.sym} 1380 -1200 0 0 {name=l194 lab=s2b}
C {devices/lab_pin.sym} 1420 -1170 0 1 {name=l195 lab=level3_0}
C {devices/lab_pin.sym} 1420 -1200 0 1 {name=l196 lab=vss}
T {lvt: tree 1.5 k at ss cold, 0.95 V} 1370 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 -1200 0 0 {name=M50
L=0.35
W=48
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1680 -1230 0 1 {name=l197 lab=level2_0}
C {devices/lab_pin.sym} 1640 -1200 0 0 {name=l198 lab=s2t}
C {devices/lab_pin.sym} 1680 -1170 0 1 {name=l199 lab=level3_0}
C {devices/lab_pin.sym} 1680 -1200 0 1 {name=l200 lab=vdd}
T {lvt, 4x nmos: 0.85 to 1.15 V} 1630 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 80 0 0 {name=M51
L=0.15
W=12
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l201 lab=level2_1}
C {devices/lab_pin.sym} 1380 80 0 0 {name=l202 lab=s2t}
C {devices/lab_pin.sym} 1420 110 0 1 {name=l203 lab=level3_0}
C {devices/lab_pin.sym} 1420 80 0 1 {name=l204 lab=vss}
T {lvt: tree 1.5 k at ss cold, 0.95 V} 1370 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 80 0 0 {name=M52
L=0.35
W=48
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1680 50 0 1 {name=l205 lab=level2_1}
C {devices/lab_pin.sym} 1640 80 0 0 {name=l206 lab=s2b}
C {devices/lab_pin.sym} 1680 110 0 1 {name=l207 lab=level3_0}
C {devices/lab_pin.sym} 1680 80 0 1 {name=l208 lab=vdd}
T {lvt, 4x nmos: 0.85 to 1.15 V} 1630 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1360 0 0 {name=M53
L=0.15
W=12
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1420 1330 0 1 {name=l209 lab=level2_2}
C {devices/lab_pin.sym} 1380 1360 0 0 {name=l210 lab=s2b}
C {devices/lab_pin.sym} 1420 1390 0 1 {name=l211 lab=level3_1}
C {devices/lab_pin.sym} 1420 1360 0 1 {name=l212 lab=vss}
T {lvt: tree 1.5 k at ss cold, 0.95 V} 1370 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 1360 0 0 {name=M54
L=0.35
W=48
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1680 1330 0 1 {name=l213 lab=level2_2}
C {devices/lab_pin.sym} 1640 1360 0 0 {name=l214 lab=s2t}
C {devices/lab_pin.sym} 1680 1390 0 1 {name=l215 lab=level3_1}
C {devices/lab_pin.sym} 1680 1360 0 1 {name=l216 lab=vdd}
T {lvt, 4x nmos: 0.85 to 1.15 V} 1630 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2640 0 0 {name=M55
L=0.15
W=12
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1420 2610 0 1 {name=l217 lab=level2_3}
C {devices/lab_pin.sym} 1380 2640 0 0 {name=l218 lab=s2t}
C {devices/lab_pin.sym} 1420 2670 0 1 {name=l219 lab=level3_1}
C {devices/lab_pin.sym} 1420 2640 0 1 {name=l220 lab=vss}
T {lvt: tree 1.5 k at ss cold, 0.95 V} 1370 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 2640 0 0 {name=M56
L=0.35
W=48
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1680 2610 0 1 {name=l221 lab=level2_3}
C {devices/lab_pin.sym} 1640 2640 0 0 {name=l222 lab=s2b}
C {devices/lab_pin.sym} 1680 2670 0 1 {name=l223 lab=level3_1}
C {devices/lab_pin.sym} 1680 2640 0 1 {name=l224 lab=vdd}
T {lvt, 4x nmos: 0.85 to 1.15 V} 1630 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2050 -1200 0 0 {name=M57
L=0.15
W=12
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2070 -1230 0 1 {name=l225 lab=level3_0}
C {devices/lab_pin.sym} 2030 -1200 0 0 {name=l226 lab=s3b}
C {devices/lab_pin.sym} 2070 -1170 0 1 {name=l227 lab=out}
C {devices/lab_pin.sym} 2070 -1200 0 1 {name=l228 lab=vss}
T {lvt: tree 1.5 k at ss cold, 0.95 V} 2020 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2310 -1200 0 0 {name=M58
L=0.35
W=48
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2330 -1230 0 1 {name=l229 lab=level3_0}
C {devices/lab_pin.sym} 2290 -1200 0 0 {name=l230 lab=s3t}
C {devices/lab_pin.sym} 2330 -1170 0 1 {name=l231 lab=out}
C {devices/lab_pin.sym} 2330 -1200 0 1 {name=l232 lab=vdd}
T {lvt, 4x nmos: 0.85 to 1.15 V} 2280 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2050 1360 0 0 {name=M59
L=0.15
W=12
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2070 1330 0 1 {name=l233 lab=level3_1}
C {devices/lab_pin.sym} 2030 1360 0 0 {name=l234 lab=s3t}
C {devices/lab_pin.sym} 2070 1390 0 1 {name=l235 lab=out}
C {devices/lab_pin.sym} 2070 1360 0 1 {name=l236 lab=vss}
T {lvt: tree 1.5 k at ss cold, 0.95 V} 2020 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2310 1360 0 0 {name=M60
L=0.35
W=48
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2330 1330 0 1 {name=l237 lab=level3_1}
C {devices/lab_pin.sym} 2290 1360 0 0 {name=l238 lab=s3b}
C {devices/lab_pin.sym} 2330 1390 0 1 {name=l239 lab=out}
C {devices/lab_pin.sym} 2330 1360 0 1 {name=l240 lab=vdd}
T {lvt, 4x nmos: 0.85 to 1.15 V} 2280 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -2800 0 0 {name=M61
L=0.15
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 -2830 0 1 {name=l241 lab=s0b}
C {devices/lab_pin.sym} 80 -2800 0 0 {name=l242 lab=s0}
C {devices/lab_pin.sym} 120 -2770 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 120 -2800 0 1 {name=l244 lab=vss}
T {complement for 8 tgs, 1.3 pF} 70 -2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -2800 0 0 {name=M62
L=0.15
W=8
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 380 -2770 0 1 {name=l245 lab=s0b}
C {devices/lab_pin.sym} 340 -2800 0 0 {name=l246 lab=s0}
C {devices/lab_pin.sym} 380 -2830 0 1 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 380 -2800 0 1 {name=l248 lab=vdd}
T {twice the nmos: even edges} 330 -2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -2800 0 0 {name=M63
L=0.15
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 640 -2830 0 1 {name=l249 lab=s0t}
C {devices/lab_pin.sym} 600 -2800 0 0 {name=l250 lab=s0b}
C {devices/lab_pin.sym} 640 -2770 0 1 {name=l251 lab=vss}
C {devices/lab_pin.sym} 640 -2800 0 1 {name=l252 lab=vss}
T {true side for 8 tgs} 590 -2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -2800 0 0 {name=M64
L=0.15
W=8
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 900 -2770 0 1 {name=l253 lab=s0t}
C {devices/lab_pin.sym} 860 -2800 0 0 {name=l254 lab=s0b}
C {devices/lab_pin.sym} 900 -2830 0 1 {name=l255 lab=vdd}
C {devices/lab_pin.sym} 900 -2800 0 1 {name=l256 lab=vdd}
T {twice the nmos: even edges} 850 -2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -2500 0 0 {name=M65
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 -2530 0 1 {name=l257 lab=s1b}
C {devices/lab_pin.sym} 80 -2500 0 0 {name=l258 lab=s1}
C {devices/lab_pin.sym} 120 -2470 0 1 {name=l259 lab=vss}
C {devices/lab_pin.sym} 120 -2500 0 1 {name=l260 lab=vss}
T {complement for 4 tgs} 70 -2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -2500 0 0 {name=M66
L=0.15
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 380 -2470 0 1 {name=l261 lab=s1b}
C {devices/lab_pin.sym} 340 -2500 0 0 {name=l262 lab=s1}
C {devices/lab_pin.sym} 380 -2530 0 1 {name=l263 lab=vdd}
C {devices/lab_pin.sym} 380 -2500 0 1 {name=l264 lab=vdd}
T {twice the nmos: even edges} 330 -2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -2500 0 0 {name=M67
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 640 -2530 0 1 {name=l265 lab=s1t}
C {devices/lab_pin.sym} 600 -2500 0 0 {name=l266 lab=s1b}
C {devices/lab_pin.sym} 640 -2470 0 1 {name=l267 lab=vss}
C {devices/lab_pin.sym} 640 -2500 0 1 {name=l268 lab=vss}
T {true side for 4 tgs} 590 -2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -2500 0 0 {name=M68
L=0.15
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 900 -2470 0 1 {name=l269 lab=s1t}
C {devices/lab_pin.sym} 860 -2500 0 0 {name=l270 lab=s1b}
C {devices/lab_pin.sym} 900 -2530 0 1 {name=l271 lab=vdd}
C {devices/lab_pin.sym} 900 -2500 0 1 {name=l272 lab=vdd}
T {twice the nmos: even edges} 850 -2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -2200 0 0 {name=M69
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 -2230 0 1 {name=l273 lab=s2b}
C {devices/lab_pin.sym} 80 -2200 0 0 {name=l274 lab=s2}
C {devices/lab_pin.sym} 120 -2170 0 1 {name=l275 lab=vss}
C {devices/lab_pin.sym} 120 -2200 0 1 {name=l276 lab=vss}
T {complement for 2 tgs} 70 -2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -2200 0 0 {name=M70
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 380 -2170 0 1 {name=l277 lab=s2b}
C {devices/lab_pin.sym} 340 -2200 0 0 {name=l278 lab=s2}
C {devices/lab_pin.sym} 380 -2230 0 1 {name=l279 lab=vdd}
C {devices/lab_pin.sym} 380 -2200 0 1 {name=l280 lab=vdd}
T {twice the nmos: even edges} 330 -2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -2200 0 0 {name=M71
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 640 -2230 0 1 {name=l281 lab=s2t}
C {devices/lab_pin.sym} 600 -2200 0 0 {name=l282 lab=s2b}
C {devices/lab_pin.sym} 640 -2170 0 1 {name=l283 lab=vss}
C {devices/lab_pin.sym} 640 -2200 0 1 {name=l284 lab=vss}
T {true side for 2 tgs} 590 -2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -2200 0 0 {name=M72
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 900 -2170 0 1 {name=l285 lab=s2t}
C {devices/lab_pin.sym} 860 -2200 0 0 {name=l286 lab=s2b}
C {devices/lab_pin.sym} 900 -2230 0 1 {name=l287 lab=vdd}
C {devices/lab_pin.sym} 900 -2200 0 1 {name=l288 lab=vdd}
T {twice the nmos: even edges} 850 -2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -1900 0 0 {name=M73
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 -1930 0 1 {name=l289 lab=s3b}
C {devices/lab_pin.sym} 80 -1900 0 0 {name=l290 lab=s3}
C {devices/lab_pin.sym} 120 -1870 0 1 {name=l291 lab=vss}
C {devices/lab_pin.sym} 120 -1900 0 1 {name=l292 lab=vss}
T {complement for 1 tg} 70 -1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -1900 0 0 {name=M74
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 380 -1870 0 1 {name=l293 lab=s3b}
C {devices/lab_pin.sym} 340 -1900 0 0 {name=l294 lab=s3}
C {devices/lab_pin.sym} 380 -1930 0 1 {name=l295 lab=vdd}
C {devices/lab_pin.sym} 380 -1900 0 1 {name=l296 lab=vdd}
T {twice the nmos: even edges} 330 -1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -1900 0 0 {name=M75
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 640 -1930 0 1 {name=l297 lab=s3t}
C {devices/lab_pin.sym} 600 -1900 0 0 {name=l298 lab=s3b}
C {devices/lab_pin.sym} 640 -1870 0 1 {name=l299 lab=vss}
C {devices/lab_pin.sym} 640 -1900 0 1 {name=l300 lab=vss}
T {true side for 1 tg} 590 -1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -1900 0 0 {name=M76
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 900 -1870 0 1 {name=l301 lab=s3t}
C {devices/lab_pin.sym} 860 -1900 0 0 {name=l302 lab=s3b}
C {devices/lab_pin.sym} 900 -1930 0 1 {name=l303 lab=vdd}
C {devices/lab_pin.sym} 900 -1900 0 1 {name=l304 lab=vdd}
T {twice the nmos: even edges} 850 -1860 0 0 0.2 0.2 {}
T {code s = k selects tk, s0 picks between neighbouring taps} 100 -3000 0 0 0.3 0.3 {}
T {standard-vt inverters drawn from devices, two per bit so that a pin sees one small gate} 100 -2950 0 0 0.3 0.3 {}
