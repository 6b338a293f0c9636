v {xschem version=3.4.0 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p_in lab=in}
C {ipin.sym} -400 -260 0 0 {name=p_vcal lab=vcal}
C {ipin.sym} -400 -220 0 0 {name=p_clk lab=clk}
C {ipin.sym} -400 -200 0 0 {name=p_preset lab=preset}
C {opin.sym} -400 -180 0 0 {name=p_out lab=out}
C {opin.sym} -400 -160 0 0 {name=p_amp lab=amp}
C {iopin.sym} -400 -140 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -120 0 0 {name=M1
L=lp
W=wp
nf=fingers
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
C {lab_pin.sym} 20 -90 0 1 {name=l_M1_D lab=x}
C {lab_pin.sym} -20 -120 0 0 {name=l_M1_G lab=in}
C {lab_pin.sym} 20 -150 0 1 {name=l_M1_S lab=vdd}
C {lab_pin.sym} 20 -120 0 1 {name=l_M1_B lab=vdd}
T {length per slice sets the threshold} 60 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M2
L=l2
W=wn
nf=fingers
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
C {lab_pin.sym} 20 -30 0 1 {name=l_M2_D lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l_M2_G lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l_M2_S lab=s}
C {lab_pin.sym} 20 0 0 1 {name=l_M2_B lab=vss}
T {length per array, short for current at ss cold} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 120 0 0 {name=M3
L=l3
W=w3
nf=fingers3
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
C {lab_pin.sym} 20 90 0 1 {name=l_M3_D lab=s}
C {lab_pin.sym} -20 120 0 0 {name=l_M3_G lab=vcal}
C {lab_pin.sym} 20 150 0 1 {name=l_M3_S lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l_M3_B lab=vss}
T {width per slice sets the trim gain, fingers of its own} 60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=M4
L=lg
W=wgp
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
C {lab_pin.sym} 420 -30 0 1 {name=l_M4_D lab=amp}
C {lab_pin.sym} 380 -60 0 0 {name=l_M4_G lab=x}
C {lab_pin.sym} 420 -90 0 1 {name=l_M4_S lab=vdd}
C {lab_pin.sym} 420 -60 0 1 {name=l_M4_B lab=vdd}
T {0.42/0.5 on the bus: limits crowbar current} 460 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=M5
L=lg
W=wgn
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
C {lab_pin.sym} 420 30 0 1 {name=l_M5_D lab=amp}
C {lab_pin.sym} 380 60 0 0 {name=l_M5_G lab=x}
C {lab_pin.sym} 420 90 0 1 {name=l_M5_S lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l_M5_B lab=vss}
T {short and wide for the msb, which has 0.7 ns} 460 50 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 750 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 660 -10 0 0 {name=l_x1_-90_-10 lab=clk}
C {lab_pin.sym} 660 10 0 0 {name=l_x1_-90_10 lab=amp}
C {lab_pin.sym} 840 -10 0 1 {name=l_x1_90_-10 lab=out}
T {output latch, captures on the rising clock} 670 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=M6
L=0.15
W=0.84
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
C {lab_pin.sym} 420 190 0 1 {name=l_M6_D lab=x}
C {lab_pin.sym} 380 220 0 0 {name=l_M6_G lab=preset}
C {lab_pin.sym} 420 250 0 1 {name=l_M6_S lab=amp}
C {lab_pin.sym} 420 220 0 1 {name=l_M6_B lab=vss}
T {holds x at the gain stage's switching point until after the fold} 460 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 160 0 0 {name=M7
L=0.15
W=0.42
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
C {lab_pin.sym} 770 190 0 1 {name=l_M7_D lab=preset_b}
C {lab_pin.sym} 730 160 0 0 {name=l_M7_G lab=preset}
C {lab_pin.sym} 770 130 0 1 {name=l_M7_S lab=vdd}
C {lab_pin.sym} 770 160 0 1 {name=l_M7_B lab=vdd}
T {minimum: preset inverted for M9} 810 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 260 0 0 {name=M8
L=0.15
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
C {lab_pin.sym} 770 230 0 1 {name=l_M8_D lab=preset_b}
C {lab_pin.sym} 730 260 0 0 {name=l_M8_G lab=preset}
C {lab_pin.sym} 770 290 0 1 {name=l_M8_S lab=vss}
C {lab_pin.sym} 770 260 0 1 {name=l_M8_B lab=vss}
T {minimum} 810 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 340 0 0 {name=M9
L=0.15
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
C {lab_pin.sym} 420 310 0 1 {name=l_M9_D lab=x}
C {lab_pin.sym} 380 340 0 0 {name=l_M9_G lab=preset_b}
C {lab_pin.sym} 420 370 0 1 {name=l_M9_S lab=x}
C {lab_pin.sym} 420 340 0 1 {name=l_M9_B lab=vss}
T {half of M6: takes back the charge that M6 leaves on x} 460 330 0 0 0.2 0.2 {}
