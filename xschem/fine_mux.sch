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
C {sky130_fd_pr/nfet_03v3_nvt.sym} 100 -1200 0 0 {name=M1
L=0.5
W=80
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 -1230 0 1 {name=l1 lab=t0}
C {devices/lab_pin.sym} 80 -1200 0 0 {name=l2 lab=s0b}
C {devices/lab_pin.sym} 120 -1170 0 1 {name=l3 lab=level1_0}
C {devices/lab_pin.sym} 120 -1200 0 1 {name=l4 lab=vss}
T {twice the rest: its node charge comes straight from the tap} 70 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 100 -1040 0 0 {name=M2
L=0.5
W=80
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 -1070 0 1 {name=l5 lab=t1}
C {devices/lab_pin.sym} 80 -1040 0 0 {name=l6 lab=s0t}
C {devices/lab_pin.sym} 120 -1010 0 1 {name=l7 lab=level1_0}
C {devices/lab_pin.sym} 120 -1040 0 1 {name=l8 lab=vss}
T {twice the rest: its node charge comes straight from the tap} 70 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 100 -880 0 0 {name=M3
L=0.5
W=80
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 -910 0 1 {name=l9 lab=t2}
C {devices/lab_pin.sym} 80 -880 0 0 {name=l10 lab=s0b}
C {devices/lab_pin.sym} 120 -850 0 1 {name=l11 lab=level1_1}
C {devices/lab_pin.sym} 120 -880 0 1 {name=l12 lab=vss}
T {twice the rest: its node charge comes straight from the tap} 70 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 100 -720 0 0 {name=M4
L=0.5
W=80
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 -750 0 1 {name=l13 lab=t3}
C {devices/lab_pin.sym} 80 -720 0 0 {name=l14 lab=s0t}
C {devices/lab_pin.sym} 120 -690 0 1 {name=l15 lab=level1_1}
C {devices/lab_pin.sym} 120 -720 0 1 {name=l16 lab=vss}
T {twice the rest: its node charge comes straight from the tap} 70 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 100 -560 0 0 {name=M5
L=0.5
W=80
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 -590 0 1 {name=l17 lab=t4}
C {devices/lab_pin.sym} 80 -560 0 0 {name=l18 lab=s0b}
C {devices/lab_pin.sym} 120 -530 0 1 {name=l19 lab=level1_2}
C {devices/lab_pin.sym} 120 -560 0 1 {name=l20 lab=vss}
T {twice the rest: its node charge comes straight from the tap} 70 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 100 -400 0 0 {name=M6
L=0.5
W=80
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l21 lab=t5}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l22 lab=s0t}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l23 lab=level1_2}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l24 lab=vss}
T {twice the rest: its node charge comes straight from the tap} 70 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 100 -240 0 0 {name=M7
L=0.5
W=80
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l25 lab=t6}
C {devices/lab_pin.sym} 80 -240 0 0 {name=l26 lab=s0b}
C {devices/lab_pin.sym} 120 -210 0 1 {name=l27 lab=level1_3}
C {devices/lab_pin.sym} 120 -240 0 1 {name=l28 lab=vss}
T {twice the rest: its node charge comes straight from the tap} 70 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 100 -80 0 0 {name=M8
L=0.5
W=80
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 -110 0 1 {name=l29 lab=t7}
C {devices/lab_pin.sym} 80 -80 0 0 {name=l30 lab=s0t}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l31 lab=level1_3}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l32 lab=vss}
T {twice the rest: its node charge comes straight from the tap} 70 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 100 80 0 0 {name=M9
L=0.5
W=80
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 50 0 1 {name=l33 lab=t8}
C {devices/lab_pin.sym} 80 80 0 0 {name=l34 lab=s0b}
C {devices/lab_pin.sym} 120 110 0 1 {name=l35 lab=level1_4}
C {devices/lab_pin.sym} 120 80 0 1 {name=l36 lab=vss}
T {twice the rest: its node charge comes straight from the tap} 70 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 100 240 0 0 {name=M10
L=0.5
W=80
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 210 0 1 {name=l37 lab=t9}
C {devices/lab_pin.sym} 80 240 0 0 {name=l38 lab=s0t}
C {devices/lab_pin.sym} 120 270 0 1 {name=l39 lab=level1_4}
C {devices/lab_pin.sym} 120 240 0 1 {name=l40 lab=vss}
T {twice the rest: its node charge comes straight from the tap} 70 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 100 400 0 0 {name=M11
L=0.5
W=80
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 370 0 1 {name=l41 lab=t10}
C {devices/lab_pin.sym} 80 400 0 0 {name=l42 lab=s0b}
C {devices/lab_pin.sym} 120 430 0 1 {name=l43 lab=level1_5}
C {devices/lab_pin.sym} 120 400 0 1 {name=l44 lab=vss}
T {twice the rest: its node charge comes straight from the tap} 70 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 100 560 0 0 {name=M12
L=0.5
W=80
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 530 0 1 {name=l45 lab=t11}
C {devices/lab_pin.sym} 80 560 0 0 {name=l46 lab=s0t}
C {devices/lab_pin.sym} 120 590 0 1 {name=l47 lab=level1_5}
C {devices/lab_pin.sym} 120 560 0 1 {name=l48 lab=vss}
T {twice the rest: its node charge comes straight from the tap} 70 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 100 720 0 0 {name=M13
L=0.5
W=80
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 690 0 1 {name=l49 lab=t12}
C {devices/lab_pin.sym} 80 720 0 0 {name=l50 lab=s0b}
C {devices/lab_pin.sym} 120 750 0 1 {name=l51 lab=level1_6}
C {devices/lab_pin.sym} 120 720 0 1 {name=l52 lab=vss}
T {twice the rest: its node charge comes straight from the tap} 70 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 100 880 0 0 {name=M14
L=0.5
W=80
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 850 0 1 {name=l53 lab=t13}
C {devices/lab_pin.sym} 80 880 0 0 {name=l54 lab=s0t}
C {devices/lab_pin.sym} 120 910 0 1 {name=l55 lab=level1_6}
C {devices/lab_pin.sym} 120 880 0 1 {name=l56 lab=vss}
T {twice the rest: its node charge comes straight from the tap} 70 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 100 1040 0 0 {name=M15
L=0.5
W=80
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 1010 0 1 {name=l57 lab=t14}
C {devices/lab_pin.sym} 80 1040 0 0 {name=l58 lab=s0b}
C {devices/lab_pin.sym} 120 1070 0 1 {name=l59 lab=level1_7}
C {devices/lab_pin.sym} 120 1040 0 1 {name=l60 lab=vss}
T {twice the rest: its node charge comes straight from the tap} 70 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 100 1200 0 0 {name=M16
L=0.5
W=80
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 1170 0 1 {name=l61 lab=t15}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l62 lab=s0t}
C {devices/lab_pin.sym} 120 1230 0 1 {name=l63 lab=level1_7}
C {devices/lab_pin.sym} 120 1200 0 1 {name=l64 lab=vss}
T {twice the rest: its node charge comes straight from the tap} 70 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 500 -1200 0 0 {name=M17
L=0.5
W=40
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} 520 -1230 0 1 {name=l65 lab=level1_0}
C {devices/lab_pin.sym} 480 -1200 0 0 {name=l66 lab=s1b}
C {devices/lab_pin.sym} 520 -1170 0 1 {name=l67 lab=level2_0}
C {devices/lab_pin.sym} 520 -1200 0 1 {name=l68 lab=vss}
T {about 70 ohm at ss cold} 470 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 500 -880 0 0 {name=M18
L=0.5
W=40
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} 520 -910 0 1 {name=l69 lab=level1_1}
C {devices/lab_pin.sym} 480 -880 0 0 {name=l70 lab=s1t}
C {devices/lab_pin.sym} 520 -850 0 1 {name=l71 lab=level2_0}
C {devices/lab_pin.sym} 520 -880 0 1 {name=l72 lab=vss}
T {about 70 ohm at ss cold} 470 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 500 -560 0 0 {name=M19
L=0.5
W=40
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} 520 -590 0 1 {name=l73 lab=level1_2}
C {devices/lab_pin.sym} 480 -560 0 0 {name=l74 lab=s1b}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l75 lab=level2_1}
C {devices/lab_pin.sym} 520 -560 0 1 {name=l76 lab=vss}
T {about 70 ohm at ss cold} 470 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 500 -240 0 0 {name=M20
L=0.5
W=40
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l77 lab=level1_3}
C {devices/lab_pin.sym} 480 -240 0 0 {name=l78 lab=s1t}
C {devices/lab_pin.sym} 520 -210 0 1 {name=l79 lab=level2_1}
C {devices/lab_pin.sym} 520 -240 0 1 {name=l80 lab=vss}
T {about 70 ohm at ss cold} 470 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 500 80 0 0 {name=M21
L=0.5
W=40
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} 520 50 0 1 {name=l81 lab=level1_4}
C {devices/lab_pin.sym} 480 80 0 0 {name=l82 lab=s1b}
C {devices/lab_pin.sym} 520 110 0 1 {name=l83 lab=level2_2}
C {devices/lab_pin.sym} 520 80 0 1 {name=l84 lab=vss}
T {about 70 ohm at ss cold} 470 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 500 400 0 0 {name=M22
L=0.5
W=40
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 1 {name=l85 lab=level1_5}
C {devices/lab_pin.sym} 480 400 0 0 {name=l86 lab=s1t}
C {devices/lab_pin.sym} 520 430 0 1 {name=l87 lab=level2_2}
C {devices/lab_pin.sym} 520 400 0 1 {name=l88 lab=vss}
T {about 70 ohm at ss cold} 470 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 500 720 0 0 {name=M23
L=0.5
W=40
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} 520 690 0 1 {name=l89 lab=level1_6}
C {devices/lab_pin.sym} 480 720 0 0 {name=l90 lab=s1b}
C {devices/lab_pin.sym} 520 750 0 1 {name=l91 lab=level2_3}
C {devices/lab_pin.sym} 520 720 0 1 {name=l92 lab=vss}
T {about 70 ohm at ss cold} 470 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 500 1040 0 0 {name=M24
L=0.5
W=40
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} 520 1010 0 1 {name=l93 lab=level1_7}
C {devices/lab_pin.sym} 480 1040 0 0 {name=l94 lab=s1t}
C {devices/lab_pin.sym} 520 1070 0 1 {name=l95 lab=level2_3}
C {devices/lab_pin.sym} 520 1040 0 1 {name=l96 lab=vss}
T {about 70 ohm at ss cold} 470 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 900 -1200 0 0 {name=M25
L=0.5
W=40
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 -1230 0 1 {name=l97 lab=level2_0}
C {devices/lab_pin.sym} 880 -1200 0 0 {name=l98 lab=s2b}
C {devices/lab_pin.sym} 920 -1170 0 1 {name=l99 lab=level3_0}
C {devices/lab_pin.sym} 920 -1200 0 1 {name=l100 lab=vss}
T {about 70 ohm at ss cold} 870 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 900 -560 0 0 {name=M26
L=0.5
W=40
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 -590 0 1 {name=l101 lab=level2_1}
C {devices/lab_pin.sym} 880 -560 0 0 {name=l102 lab=s2t}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l103 lab=level3_0}
C {devices/lab_pin.sym} 920 -560 0 1 {name=l104 lab=vss}
T {about 70 ohm at ss cold} 870 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 900 80 0 0 {name=M27
L=0.5
W=40
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 50 0 1 {name=l105 lab=level2_2}
C {devices/lab_pin.sym} 880 80 0 0 {name=l106 lab=s2b}
C {devices/lab_pin.sym} 920 110 0 1 {name=l107 lab=level3_1}
C {devices/lab_pin.sym} 920 80 0 1 {name=l108 lab=vss}
T {about 70 ohm at ss cold} 870 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 900 720 0 0 {name=M28
L=0.5
W=40
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 690 0 1 {name=l109 lab=level2_3}
C {devices/lab_pin.sym} 880 720 0 0 {name=l110 lab=s2t}
C {devices/lab_pin.sym} 920 750 0 1 {name=l111 lab=level3_1}
C {devices/lab_pin.sym} 920 720 0 1 {name=l112 lab=vss}
T {about 70 ohm at ss cold} 870 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1300 -1200 0 0 {name=M29
L=0.5
W=40
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} 1320 -1230 0 1 {name=l113 lab=level3_0}
C {devices/lab_pin.sym} 1280 -1200 0 0 {name=l114 lab=s3b}
C {devices/lab_pin.sym} 1320 -1170 0 1 {name=l115 lab=out}
C {devices/lab_pin.sym} 1320 -1200 0 1 {name=l116 lab=vss}
T {about 70 ohm at ss cold} 1270 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1300 80 0 0 {name=M30
L=0.5
W=40
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} 1320 50 0 1 {name=l117 lab=level3_1}
C {devices/lab_pin.sym} 1280 80 0 0 {name=l118 lab=s3t}
C {devices/lab_pin.sym} 1320 110 0 1 {name=l119 lab=out}
C {devices/lab_pin.sym} 1320 80 0 1 {name=l120 lab=vss}
T {about 70 ohm at ss cold} 1270 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -1200 0 0 {name=M31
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
C {devices/lab_pin.sym} 1920 -1230 0 1 {name=l121 lab=s0b}
C {devices/lab_pin.sym} 1880 -1200 0 0 {name=l122 lab=s0}
C {devices/lab_pin.sym} 1920 -1170 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1920 -1200 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -1200 0 0 {name=M32
L=0.15
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2180 -1230 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 2140 -1200 0 0 {name=l126 lab=s0}
C {devices/lab_pin.sym} 2180 -1170 0 1 {name=l127 lab=s0b}
C {devices/lab_pin.sym} 2180 -1200 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -1040 0 0 {name=M33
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
C {devices/lab_pin.sym} 1920 -1070 0 1 {name=l129 lab=s0t}
C {devices/lab_pin.sym} 1880 -1040 0 0 {name=l130 lab=s0b}
C {devices/lab_pin.sym} 1920 -1010 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1920 -1040 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -1040 0 0 {name=M34
L=0.15
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2180 -1070 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 2140 -1040 0 0 {name=l134 lab=s0b}
C {devices/lab_pin.sym} 2180 -1010 0 1 {name=l135 lab=s0t}
C {devices/lab_pin.sym} 2180 -1040 0 1 {name=l136 lab=vdd}
T {8 switch gates of 80 to 160 fF each side, edges under 1 ns at ss cold} 2220 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -800 0 0 {name=M35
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
C {devices/lab_pin.sym} 1920 -830 0 1 {name=l137 lab=s1b}
C {devices/lab_pin.sym} 1880 -800 0 0 {name=l138 lab=s1}
C {devices/lab_pin.sym} 1920 -770 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1920 -800 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -800 0 0 {name=M36
L=0.15
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2180 -830 0 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 2140 -800 0 0 {name=l142 lab=s1}
C {devices/lab_pin.sym} 2180 -770 0 1 {name=l143 lab=s1b}
C {devices/lab_pin.sym} 2180 -800 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -640 0 0 {name=M37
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
C {devices/lab_pin.sym} 1920 -670 0 1 {name=l145 lab=s1t}
C {devices/lab_pin.sym} 1880 -640 0 0 {name=l146 lab=s1b}
C {devices/lab_pin.sym} 1920 -610 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1920 -640 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -640 0 0 {name=M38
L=0.15
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2180 -670 0 1 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 2140 -640 0 0 {name=l150 lab=s1b}
C {devices/lab_pin.sym} 2180 -610 0 1 {name=l151 lab=s1t}
C {devices/lab_pin.sym} 2180 -640 0 1 {name=l152 lab=vdd}
T {4 switch gates of 80 to 160 fF each side, edges under 1 ns at ss cold} 2220 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -400 0 0 {name=M39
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
C {devices/lab_pin.sym} 1920 -430 0 1 {name=l153 lab=s2b}
C {devices/lab_pin.sym} 1880 -400 0 0 {name=l154 lab=s2}
C {devices/lab_pin.sym} 1920 -370 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1920 -400 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -400 0 0 {name=M40
L=0.15
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2180 -430 0 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 2140 -400 0 0 {name=l158 lab=s2}
C {devices/lab_pin.sym} 2180 -370 0 1 {name=l159 lab=s2b}
C {devices/lab_pin.sym} 2180 -400 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -240 0 0 {name=M41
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
C {devices/lab_pin.sym} 1920 -270 0 1 {name=l161 lab=s2t}
C {devices/lab_pin.sym} 1880 -240 0 0 {name=l162 lab=s2b}
C {devices/lab_pin.sym} 1920 -210 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 1920 -240 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -240 0 0 {name=M42
L=0.15
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2180 -270 0 1 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 2140 -240 0 0 {name=l166 lab=s2b}
C {devices/lab_pin.sym} 2180 -210 0 1 {name=l167 lab=s2t}
C {devices/lab_pin.sym} 2180 -240 0 1 {name=l168 lab=vdd}
T {2 switch gates of 80 to 160 fF each side, edges under 1 ns at ss cold} 2220 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=M43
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
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l169 lab=s3b}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l170 lab=s3}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 0 {name=M44
L=0.15
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2180 -30 0 1 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l174 lab=s3}
C {devices/lab_pin.sym} 2180 30 0 1 {name=l175 lab=s3b}
C {devices/lab_pin.sym} 2180 0 0 1 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 160 0 0 {name=M45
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
C {devices/lab_pin.sym} 1920 130 0 1 {name=l177 lab=s3t}
C {devices/lab_pin.sym} 1880 160 0 0 {name=l178 lab=s3b}
C {devices/lab_pin.sym} 1920 190 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 1920 160 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2160 160 0 0 {name=M46
L=0.15
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2180 130 0 1 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 2140 160 0 0 {name=l182 lab=s3b}
C {devices/lab_pin.sym} 2180 190 0 1 {name=l183 lab=s3t}
C {devices/lab_pin.sym} 2180 160 0 1 {name=l184 lab=vdd}
T {1 switch gates of 80 to 160 fF each side, edges under 1 ns at ss cold} 2220 40 0 0 0.2 0.2 {}
T {code s = k selects tk} 100 -3200 0 0 0.3 0.3 {}
T {native thick-oxide switches: at ss cold a 1 um switch passes 0.85 to 1.1 V with 2.2 to 3.0 kohm, where an lvt transmission gate has a dead band} 100 -3150 0 0 0.3 0.3 {}
