v {xschem version=3.4.0 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -800 0 0 {name=p_onb lab=onb}
C {opin.sym} -600 -770 0 0 {name=p_t0 lab=t0}
C {opin.sym} -600 -740 0 0 {name=p_t1 lab=t1}
C {opin.sym} -600 -710 0 0 {name=p_t2 lab=t2}
C {opin.sym} -600 -680 0 0 {name=p_t3 lab=t3}
C {opin.sym} -600 -650 0 0 {name=p_t4 lab=t4}
C {opin.sym} -600 -620 0 0 {name=p_t5 lab=t5}
C {opin.sym} -600 -590 0 0 {name=p_t6 lab=t6}
C {opin.sym} -600 -560 0 0 {name=p_t7 lab=t7}
C {opin.sym} -600 -530 0 0 {name=p_t8 lab=t8}
C {opin.sym} -600 -500 0 0 {name=p_t9 lab=t9}
C {opin.sym} -600 -470 0 0 {name=p_t10 lab=t10}
C {opin.sym} -600 -440 0 0 {name=p_t11 lab=t11}
C {opin.sym} -600 -410 0 0 {name=p_t12 lab=t12}
C {opin.sym} -600 -380 0 0 {name=p_t13 lab=t13}
C {opin.sym} -600 -350 0 0 {name=p_t14 lab=t14}
C {opin.sym} -600 -320 0 0 {name=p_t15 lab=t15}
C {opin.sym} -600 -290 0 0 {name=p_t16 lab=t16}
C {opin.sym} -600 -260 0 0 {name=p_t17 lab=t17}
C {opin.sym} -600 -230 0 0 {name=p_t18 lab=t18}
C {opin.sym} -600 -200 0 0 {name=p_t19 lab=t19}
C {opin.sym} -600 -170 0 0 {name=p_t20 lab=t20}
C {opin.sym} -600 -140 0 0 {name=p_t21 lab=t21}
C {opin.sym} -600 -110 0 0 {name=p_t22 lab=t22}
C {opin.sym} -600 -80 0 0 {name=p_t23 lab=t23}
C {opin.sym} -600 -50 0 0 {name=p_t24 lab=t24}
C {opin.sym} -600 -20 0 0 {name=p_t25 lab=t25}
C {opin.sym} -600 10 0 0 {name=p_t26 lab=t26}
C {opin.sym} -600 40 0 0 {name=p_t27 lab=t27}
C {opin.sym} -600 70 0 0 {name=p_t28 lab=t28}
C {opin.sym} -600 100 0 0 {name=p_t29 lab=t29}
C {opin.sym} -600 130 0 0 {name=p_t30 lab=t30}
C {opin.sym} -600 160 0 0 {name=p_t31 lab=t31}
C {iopin.sym} -600 190 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 220 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M1
L=0.15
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
C {lab_pin.sym} 20 -570 0 1 {name=l_M1_D lab=top}
C {lab_pin.sym} -20 -600 0 0 {name=l_M1_G lab=onb}
C {lab_pin.sym} 20 -630 0 1 {name=l_M1_S lab=vdd}
C {lab_pin.sym} 20 -600 0 1 {name=l_M1_B lab=vdd}
T {header: 8 mV drop at 32 uA, opens in power-down} 60 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -450 0 0 {name=R32
L=4.99
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -480 0 1 {name=l_R32_P lab=top}
C {lab_pin.sym} 0 -420 0 1 {name=l_R32_M lab=t31}
C {lab_pin.sym} -20 -450 0 0 {name=l_R32_B lab=vss}
T {5930 ohm, 189.8 mV step} 30 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -370 0 0 {name=R31
L=6.11
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -400 0 1 {name=l_R31_P lab=t31}
C {lab_pin.sym} 0 -340 0 1 {name=l_R31_M lab=t30}
C {lab_pin.sym} -20 -370 0 0 {name=l_R31_B lab=vss}
T {7045 ohm, 225.4 mV step} 30 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -290 0 0 {name=R30
L=3.36
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -320 0 1 {name=l_R30_P lab=t30}
C {lab_pin.sym} 0 -260 0 1 {name=l_R30_M lab=t29}
C {lab_pin.sym} -20 -290 0 0 {name=l_R30_B lab=vss}
T {4306 ohm, 137.8 mV step} 30 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -210 0 0 {name=R29
L=2.01
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -240 0 1 {name=l_R29_P lab=t29}
C {lab_pin.sym} 0 -180 0 1 {name=l_R29_M lab=t28}
C {lab_pin.sym} -20 -210 0 0 {name=l_R29_B lab=vss}
T {2958 ohm, 94.7 mV step} 30 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -130 0 0 {name=R28
L=1.21
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -160 0 1 {name=l_R28_P lab=t28}
C {lab_pin.sym} 0 -100 0 1 {name=l_R28_M lab=t27}
C {lab_pin.sym} -20 -130 0 0 {name=l_R28_B lab=vss}
T {2170 ohm, 69.4 mV step} 30 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -50 0 0 {name=R27
L=0.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -80 0 1 {name=l_R27_P lab=t27}
C {lab_pin.sym} 0 -20 0 1 {name=l_R27_M lab=t26}
C {lab_pin.sym} -20 -50 0 0 {name=l_R27_B lab=vss}
T {1661 ohm, 53.2 mV step} 30 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 30 0 0 {name=R26
L=1.66
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 0 0 1 {name=l_R26_P lab=t26}
C {lab_pin.sym} 0 60 0 1 {name=l_R26_M lab=t25}
C {lab_pin.sym} -20 30 0 0 {name=l_R26_B lab=vss}
T {1310 ohm, 41.9 mV step} 30 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 110 0 0 {name=R25
L=1.13
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 80 0 1 {name=l_R25_P lab=t25}
C {lab_pin.sym} 0 140 0 1 {name=l_R25_M lab=t24}
C {lab_pin.sym} -20 110 0 0 {name=l_R25_B lab=vss}
T {1056 ohm, 33.8 mV step} 30 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 190 0 0 {name=R24
L=0.72
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 160 0 1 {name=l_R24_P lab=t24}
C {lab_pin.sym} 0 220 0 1 {name=l_R24_M lab=t23}
C {lab_pin.sym} -20 190 0 0 {name=l_R24_B lab=vss}
T {865 ohm, 27.7 mV step} 30 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 270 0 0 {name=R23
L=1.92
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 240 0 1 {name=l_R23_P lab=t23}
C {lab_pin.sym} 0 300 0 1 {name=l_R23_M lab=t22}
C {lab_pin.sym} -20 270 0 0 {name=l_R23_B lab=vss}
T {719 ohm, 23.0 mV step} 30 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 350 0 0 {name=R22
L=1.42
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 320 0 1 {name=l_R22_P lab=t22}
C {lab_pin.sym} 0 380 0 1 {name=l_R22_M lab=t21}
C {lab_pin.sym} -20 350 0 0 {name=l_R22_B lab=vss}
T {604 ohm, 19.3 mV step} 30 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 430 0 0 {name=R21
L=1.02
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 400 0 1 {name=l_R21_P lab=t21}
C {lab_pin.sym} 0 460 0 1 {name=l_R21_M lab=t20}
C {lab_pin.sym} -20 430 0 0 {name=l_R21_B lab=vss}
T {512 ohm, 16.4 mV step} 30 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 510 0 0 {name=R20
L=0.69
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 480 0 1 {name=l_R20_P lab=t20}
C {lab_pin.sym} 0 540 0 1 {name=l_R20_M lab=t19}
C {lab_pin.sym} -20 510 0 0 {name=l_R20_B lab=vss}
T {437 ohm, 14.0 mV step} 30 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 590 0 0 {name=R19
L=2.05
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 560 0 1 {name=l_R19_P lab=t19}
C {lab_pin.sym} 0 620 0 1 {name=l_R19_M lab=t18}
C {lab_pin.sym} -20 590 0 0 {name=l_R19_B lab=vss}
T {376 ohm, 12.0 mV step} 30 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 670 0 0 {name=R18
L=1.61
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 640 0 1 {name=l_R18_P lab=t18}
C {lab_pin.sym} 0 700 0 1 {name=l_R18_M lab=t17}
C {lab_pin.sym} -20 670 0 0 {name=l_R18_B lab=vss}
T {327 ohm, 10.5 mV step} 30 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 750 0 0 {name=R17
L=1.26
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 720 0 1 {name=l_R17_P lab=t17}
C {lab_pin.sym} 0 780 0 1 {name=l_R17_M lab=t16}
C {lab_pin.sym} -20 750 0 0 {name=l_R17_B lab=vss}
T {286 ohm, 9.2 mV step} 30 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 830 0 0 {name=R16
L=0.97
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 800 0 1 {name=l_R16_P lab=t16}
C {lab_pin.sym} 0 860 0 1 {name=l_R16_M lab=t15}
C {lab_pin.sym} -20 830 0 0 {name=l_R16_B lab=vss}
T {254 ohm, 8.1 mV step} 30 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 910 0 0 {name=R15
L=0.74
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 880 0 1 {name=l_R15_P lab=t15}
C {lab_pin.sym} 0 940 0 1 {name=l_R15_M lab=t14}
C {lab_pin.sym} -20 910 0 0 {name=l_R15_B lab=vss}
T {228 ohm, 7.3 mV step} 30 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 990 0 0 {name=R14
L=0.56
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 960 0 1 {name=l_R14_P lab=t14}
C {lab_pin.sym} 0 1020 0 1 {name=l_R14_M lab=t13}
C {lab_pin.sym} -20 990 0 0 {name=l_R14_B lab=vss}
T {207 ohm, 6.6 mV step} 30 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1070 0 0 {name=R13
L=2.09
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1040 0 1 {name=l_R13_P lab=t13}
C {lab_pin.sym} 0 1100 0 1 {name=l_R13_M lab=t12}
C {lab_pin.sym} -20 1070 0 0 {name=l_R13_B lab=vss}
T {191 ohm, 6.1 mV step} 30 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1150 0 0 {name=R12
L=1.86
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1120 0 1 {name=l_R12_P lab=t12}
C {lab_pin.sym} 0 1180 0 1 {name=l_R12_M lab=t11}
C {lab_pin.sym} -20 1150 0 0 {name=l_R12_B lab=vss}
T {178 ohm, 5.7 mV step} 30 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1230 0 0 {name=R11
L=1.68
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1200 0 1 {name=l_R11_P lab=t11}
C {lab_pin.sym} 0 1260 0 1 {name=l_R11_M lab=t10}
C {lab_pin.sym} -20 1230 0 0 {name=l_R11_B lab=vss}
T {168 ohm, 5.4 mV step} 30 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1310 0 0 {name=R10
L=1.54
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1280 0 1 {name=l_R10_P lab=t10}
C {lab_pin.sym} 0 1340 0 1 {name=l_R10_M lab=t9}
C {lab_pin.sym} -20 1310 0 0 {name=l_R10_B lab=vss}
T {160 ohm, 5.1 mV step} 30 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1390 0 0 {name=R9
L=1.43
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1360 0 1 {name=l_R9_P lab=t9}
C {lab_pin.sym} 0 1420 0 1 {name=l_R9_M lab=t8}
C {lab_pin.sym} -20 1390 0 0 {name=l_R9_B lab=vss}
T {154 ohm, 4.9 mV step} 30 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1470 0 0 {name=R8
L=1.34
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1440 0 1 {name=l_R8_P lab=t8}
C {lab_pin.sym} 0 1500 0 1 {name=l_R8_M lab=t7}
C {lab_pin.sym} -20 1470 0 0 {name=l_R8_B lab=vss}
T {148 ohm, 4.7 mV step} 30 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1550 0 0 {name=R7
L=1.26
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1520 0 1 {name=l_R7_P lab=t7}
C {lab_pin.sym} 0 1580 0 1 {name=l_R7_M lab=t6}
C {lab_pin.sym} -20 1550 0 0 {name=l_R7_B lab=vss}
T {144 ohm, 4.6 mV step} 30 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1630 0 0 {name=R6
L=1.19
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1600 0 1 {name=l_R6_P lab=t6}
C {lab_pin.sym} 0 1660 0 1 {name=l_R6_M lab=t5}
C {lab_pin.sym} -20 1630 0 0 {name=l_R6_B lab=vss}
T {140 ohm, 4.5 mV step} 30 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1710 0 0 {name=R5
L=1.14
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1680 0 1 {name=l_R5_P lab=t5}
C {lab_pin.sym} 0 1740 0 1 {name=l_R5_M lab=t4}
C {lab_pin.sym} -20 1710 0 0 {name=l_R5_B lab=vss}
T {137 ohm, 4.4 mV step} 30 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1790 0 0 {name=R4
L=1.09
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1760 0 1 {name=l_R4_P lab=t4}
C {lab_pin.sym} 0 1820 0 1 {name=l_R4_M lab=t3}
C {lab_pin.sym} -20 1790 0 0 {name=l_R4_B lab=vss}
T {135 ohm, 4.3 mV step} 30 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1870 0 0 {name=R3
L=1.05
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1840 0 1 {name=l_R3_P lab=t3}
C {lab_pin.sym} 0 1900 0 1 {name=l_R3_M lab=t2}
C {lab_pin.sym} -20 1870 0 0 {name=l_R3_B lab=vss}
T {132 ohm, 4.2 mV step} 30 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1950 0 0 {name=R2
L=1.02
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1920 0 1 {name=l_R2_P lab=t2}
C {lab_pin.sym} 0 1980 0 1 {name=l_R2_M lab=t1}
C {lab_pin.sym} -20 1950 0 0 {name=l_R2_B lab=vss}
T {130 ohm, 4.2 mV step} 30 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 2030 0 0 {name=R1
L=0.99
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 2000 0 1 {name=l_R1_P lab=t1}
C {lab_pin.sym} 0 2060 0 1 {name=l_R1_M lab=t0}
C {lab_pin.sym} -20 2030 0 0 {name=l_R1_B lab=vss}
T {129 ohm, 4.1 mV step} 30 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2150 0 0 {name=M2
L=0.3
W=2.0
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
C {lab_pin.sym} 20 2120 0 1 {name=l_M2_D lab=t0}
C {lab_pin.sym} -20 2150 0 0 {name=l_M2_G lab=t0}
C {lab_pin.sym} 20 2180 0 1 {name=l_M2_S lab=vss}
C {lab_pin.sym} 20 2150 0 1 {name=l_M2_B lab=vss}
T {four trim devices at 32 uA: window bottom follows their threshold} 60 2140 0 0 0.2 0.2 {}
