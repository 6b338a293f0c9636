v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -1160 0 0 {name=p1 lab=vref sim_pinnumber=1}
C {devices/ipin.sym} -400 -1120 0 0 {name=p2 lab=vcm sim_pinnumber=2}
C {devices/ipin.sym} -400 -1080 0 0 {name=p3 lab=on sim_pinnumber=3}
C {devices/opin.sym} -400 -1040 0 0 {name=p4 lab=t0 sim_pinnumber=4}
C {devices/opin.sym} -400 -1000 0 0 {name=p5 lab=t1 sim_pinnumber=5}
C {devices/opin.sym} -400 -960 0 0 {name=p6 lab=t2 sim_pinnumber=6}
C {devices/opin.sym} -400 -920 0 0 {name=p7 lab=t3 sim_pinnumber=7}
C {devices/opin.sym} -400 -880 0 0 {name=p8 lab=t4 sim_pinnumber=8}
C {devices/opin.sym} -400 -840 0 0 {name=p9 lab=t5 sim_pinnumber=9}
C {devices/opin.sym} -400 -800 0 0 {name=p10 lab=t6 sim_pinnumber=10}
C {devices/opin.sym} -400 -760 0 0 {name=p11 lab=t7 sim_pinnumber=11}
C {devices/opin.sym} -400 -720 0 0 {name=p12 lab=t8 sim_pinnumber=12}
C {devices/opin.sym} -400 -680 0 0 {name=p13 lab=t9 sim_pinnumber=13}
C {devices/opin.sym} -400 -640 0 0 {name=p14 lab=t10 sim_pinnumber=14}
C {devices/opin.sym} -400 -600 0 0 {name=p15 lab=t11 sim_pinnumber=15}
C {devices/opin.sym} -400 -560 0 0 {name=p16 lab=t12 sim_pinnumber=16}
C {devices/opin.sym} -400 -520 0 0 {name=p17 lab=t13 sim_pinnumber=17}
C {devices/opin.sym} -400 -480 0 0 {name=p18 lab=t14 sim_pinnumber=18}
C {devices/opin.sym} -400 -440 0 0 {name=p19 lab=t15 sim_pinnumber=19}
C {devices/iopin.sym} -400 -400 0 0 {name=p20 lab=vdd sim_pinnumber=20}
C {devices/iopin.sym} -400 -360 0 0 {name=p21 lab=vss sim_pinnumber=21}
C {sky130_fd_pr/res_high_po.sym} 100 -200 0 0 {name=R1
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 100 -230 0 0 {name=l1 lab=ladder1}
C {devices/lab_pin.sym} 100 -170 0 0 {name=l2 lab=vcm}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l3 lab=vss}
T {20 ohm unit, 1.6 k string} 115 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -320 0 0 {name=R2
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 100 -350 0 0 {name=l4 lab=ladder2}
C {devices/lab_pin.sym} 100 -290 0 0 {name=l5 lab=ladder1}
C {devices/lab_pin.sym} 80 -320 0 0 {name=l6 lab=vss}
T {20 ohm unit, 1.6 k string} 115 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -440 0 0 {name=R3
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 100 -470 0 0 {name=l7 lab=ladder3}
C {devices/lab_pin.sym} 100 -410 0 0 {name=l8 lab=ladder2}
C {devices/lab_pin.sym} 80 -440 0 0 {name=l9 lab=vss}
T {20 ohm unit, 1.6 k string} 115 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -560 0 0 {name=R4
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 100 -590 0 0 {name=l10 lab=t1}
C {devices/lab_pin.sym} 100 -530 0 0 {name=l11 lab=ladder3}
C {devices/lab_pin.sym} 80 -560 0 0 {name=l12 lab=vss}
T {20 ohm unit, 1.6 k string} 115 -535 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -680 0 0 {name=R5
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 100 -710 0 0 {name=l13 lab=ladder5}
C {devices/lab_pin.sym} 100 -650 0 0 {name=l14 lab=t1}
C {devices/lab_pin.sym} 80 -680 0 0 {name=l15 lab=vss}
T {20 ohm unit, 1.6 k string} 115 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -800 0 0 {name=R6
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 100 -830 0 0 {name=l16 lab=ladder6}
C {devices/lab_pin.sym} 100 -770 0 0 {name=l17 lab=ladder5}
C {devices/lab_pin.sym} 80 -800 0 0 {name=l18 lab=vss}
T {20 ohm unit, 1.6 k string} 115 -775 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -920 0 0 {name=R7
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 100 -950 0 0 {name=l19 lab=ladder7}
C {devices/lab_pin.sym} 100 -890 0 0 {name=l20 lab=ladder6}
C {devices/lab_pin.sym} 80 -920 0 0 {name=l21 lab=vss}
T {20 ohm unit, 1.6 k string} 115 -895 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -1040 0 0 {name=R8
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 100 -1070 0 0 {name=l22 lab=ladder8}
C {devices/lab_pin.sym} 100 -1010 0 0 {name=l23 lab=ladder7}
C {devices/lab_pin.sym} 80 -1040 0 0 {name=l24 lab=vss}
T {20 ohm unit, 1.6 k string} 115 -1015 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -1160 0 0 {name=R9
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 100 -1190 0 0 {name=l25 lab=t2}
C {devices/lab_pin.sym} 100 -1130 0 0 {name=l26 lab=ladder8}
C {devices/lab_pin.sym} 80 -1160 0 0 {name=l27 lab=vss}
T {20 ohm unit, 1.6 k string} 115 -1135 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -1280 0 0 {name=R10
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 100 -1310 0 0 {name=l28 lab=ladder10}
C {devices/lab_pin.sym} 100 -1250 0 0 {name=l29 lab=t2}
C {devices/lab_pin.sym} 80 -1280 0 0 {name=l30 lab=vss}
T {20 ohm unit, 1.6 k string} 115 -1255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -200 0 0 {name=R11
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l31 lab=ladder11}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l32 lab=ladder10}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l33 lab=vss}
T {20 ohm unit, 1.6 k string} 415 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -320 0 0 {name=R12
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 400 -350 0 0 {name=l34 lab=ladder12}
C {devices/lab_pin.sym} 400 -290 0 0 {name=l35 lab=ladder11}
C {devices/lab_pin.sym} 380 -320 0 0 {name=l36 lab=vss}
T {20 ohm unit, 1.6 k string} 415 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -440 0 0 {name=R13
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 400 -470 0 0 {name=l37 lab=ladder13}
C {devices/lab_pin.sym} 400 -410 0 0 {name=l38 lab=ladder12}
C {devices/lab_pin.sym} 380 -440 0 0 {name=l39 lab=vss}
T {20 ohm unit, 1.6 k string} 415 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -560 0 0 {name=R14
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 400 -590 0 0 {name=l40 lab=t3}
C {devices/lab_pin.sym} 400 -530 0 0 {name=l41 lab=ladder13}
C {devices/lab_pin.sym} 380 -560 0 0 {name=l42 lab=vss}
T {20 ohm unit, 1.6 k string} 415 -535 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -680 0 0 {name=R15
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 400 -710 0 0 {name=l43 lab=ladder15}
C {devices/lab_pin.sym} 400 -650 0 0 {name=l44 lab=t3}
C {devices/lab_pin.sym} 380 -680 0 0 {name=l45 lab=vss}
T {20 ohm unit, 1.6 k string} 415 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -800 0 0 {name=R16
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 400 -830 0 0 {name=l46 lab=ladder16}
C {devices/lab_pin.sym} 400 -770 0 0 {name=l47 lab=ladder15}
C {devices/lab_pin.sym} 380 -800 0 0 {name=l48 lab=vss}
T {20 ohm unit, 1.6 k string} 415 -775 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -920 0 0 {name=R17
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 400 -950 0 0 {name=l49 lab=ladder17}
C {devices/lab_pin.sym} 400 -890 0 0 {name=l50 lab=ladder16}
C {devices/lab_pin.sym} 380 -920 0 0 {name=l51 lab=vss}
T {20 ohm unit, 1.6 k string} 415 -895 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -1040 0 0 {name=R18
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 400 -1070 0 0 {name=l52 lab=ladder18}
C {devices/lab_pin.sym} 400 -1010 0 0 {name=l53 lab=ladder17}
C {devices/lab_pin.sym} 380 -1040 0 0 {name=l54 lab=vss}
T {20 ohm unit, 1.6 k string} 415 -1015 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -1160 0 0 {name=R19
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 400 -1190 0 0 {name=l55 lab=t4}
C {devices/lab_pin.sym} 400 -1130 0 0 {name=l56 lab=ladder18}
C {devices/lab_pin.sym} 380 -1160 0 0 {name=l57 lab=vss}
T {20 ohm unit, 1.6 k string} 415 -1135 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -1280 0 0 {name=R20
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 400 -1310 0 0 {name=l58 lab=ladder20}
C {devices/lab_pin.sym} 400 -1250 0 0 {name=l59 lab=t4}
C {devices/lab_pin.sym} 380 -1280 0 0 {name=l60 lab=vss}
T {20 ohm unit, 1.6 k string} 415 -1255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -200 0 0 {name=R21
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 700 -230 0 0 {name=l61 lab=ladder21}
C {devices/lab_pin.sym} 700 -170 0 0 {name=l62 lab=ladder20}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l63 lab=vss}
T {20 ohm unit, 1.6 k string} 715 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -320 0 0 {name=R22
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 700 -350 0 0 {name=l64 lab=ladder22}
C {devices/lab_pin.sym} 700 -290 0 0 {name=l65 lab=ladder21}
C {devices/lab_pin.sym} 680 -320 0 0 {name=l66 lab=vss}
T {20 ohm unit, 1.6 k string} 715 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -440 0 0 {name=R23
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 700 -470 0 0 {name=l67 lab=ladder23}
C {devices/lab_pin.sym} 700 -410 0 0 {name=l68 lab=ladder22}
C {devices/lab_pin.sym} 680 -440 0 0 {name=l69 lab=vss}
T {20 ohm unit, 1.6 k string} 715 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -560 0 0 {name=R24
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 700 -590 0 0 {name=l70 lab=t5}
C {devices/lab_pin.sym} 700 -530 0 0 {name=l71 lab=ladder23}
C {devices/lab_pin.sym} 680 -560 0 0 {name=l72 lab=vss}
T {20 ohm unit, 1.6 k string} 715 -535 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -680 0 0 {name=R25
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 700 -710 0 0 {name=l73 lab=ladder25}
C {devices/lab_pin.sym} 700 -650 0 0 {name=l74 lab=t5}
C {devices/lab_pin.sym} 680 -680 0 0 {name=l75 lab=vss}
T {20 ohm unit, 1.6 k string} 715 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -800 0 0 {name=R26
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 700 -830 0 0 {name=l76 lab=ladder26}
C {devices/lab_pin.sym} 700 -770 0 0 {name=l77 lab=ladder25}
C {devices/lab_pin.sym} 680 -800 0 0 {name=l78 lab=vss}
T {20 ohm unit, 1.6 k string} 715 -775 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -920 0 0 {name=R27
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 700 -950 0 0 {name=l79 lab=ladder27}
C {devices/lab_pin.sym} 700 -890 0 0 {name=l80 lab=ladder26}
C {devices/lab_pin.sym} 680 -920 0 0 {name=l81 lab=vss}
T {20 ohm unit, 1.6 k string} 715 -895 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -1040 0 0 {name=R28
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 700 -1070 0 0 {name=l82 lab=ladder28}
C {devices/lab_pin.sym} 700 -1010 0 0 {name=l83 lab=ladder27}
C {devices/lab_pin.sym} 680 -1040 0 0 {name=l84 lab=vss}
T {20 ohm unit, 1.6 k string} 715 -1015 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -1160 0 0 {name=R29
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 700 -1190 0 0 {name=l85 lab=t6}
C {devices/lab_pin.sym} 700 -1130 0 0 {name=l86 lab=ladder28}
C {devices/lab_pin.sym} 680 -1160 0 0 {name=l87 lab=vss}
T {20 ohm unit, 1.6 k string} 715 -1135 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -1280 0 0 {name=R30
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 700 -1310 0 0 {name=l88 lab=ladder30}
C {devices/lab_pin.sym} 700 -1250 0 0 {name=l89 lab=t6}
C {devices/lab_pin.sym} 680 -1280 0 0 {name=l90 lab=vss}
T {20 ohm unit, 1.6 k string} 715 -1255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -200 0 0 {name=R31
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1000 -230 0 0 {name=l91 lab=ladder31}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=l92 lab=ladder30}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l93 lab=vss}
T {20 ohm unit, 1.6 k string} 1015 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -320 0 0 {name=R32
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1000 -350 0 0 {name=l94 lab=ladder32}
C {devices/lab_pin.sym} 1000 -290 0 0 {name=l95 lab=ladder31}
C {devices/lab_pin.sym} 980 -320 0 0 {name=l96 lab=vss}
T {20 ohm unit, 1.6 k string} 1015 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -440 0 0 {name=R33
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1000 -470 0 0 {name=l97 lab=ladder33}
C {devices/lab_pin.sym} 1000 -410 0 0 {name=l98 lab=ladder32}
C {devices/lab_pin.sym} 980 -440 0 0 {name=l99 lab=vss}
T {20 ohm unit, 1.6 k string} 1015 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -560 0 0 {name=R34
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1000 -590 0 0 {name=l100 lab=t7}
C {devices/lab_pin.sym} 1000 -530 0 0 {name=l101 lab=ladder33}
C {devices/lab_pin.sym} 980 -560 0 0 {name=l102 lab=vss}
T {20 ohm unit, 1.6 k string} 1015 -535 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -680 0 0 {name=R35
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1000 -710 0 0 {name=l103 lab=ladder35}
C {devices/lab_pin.sym} 1000 -650 0 0 {name=l104 lab=t7}
C {devices/lab_pin.sym} 980 -680 0 0 {name=l105 lab=vss}
T {20 ohm unit, 1.6 k string} 1015 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -800 0 0 {name=R36
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1000 -830 0 0 {name=l106 lab=ladder36}
C {devices/lab_pin.sym} 1000 -770 0 0 {name=l107 lab=ladder35}
C {devices/lab_pin.sym} 980 -800 0 0 {name=l108 lab=vss}
T {20 ohm unit, 1.6 k string} 1015 -775 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -920 0 0 {name=R37
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1000 -950 0 0 {name=l109 lab=ladder37}
C {devices/lab_pin.sym} 1000 -890 0 0 {name=l110 lab=ladder36}
C {devices/lab_pin.sym} 980 -920 0 0 {name=l111 lab=vss}
T {20 ohm unit, 1.6 k string} 1015 -895 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -1040 0 0 {name=R38
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1000 -1070 0 0 {name=l112 lab=ladder38}
C {devices/lab_pin.sym} 1000 -1010 0 0 {name=l113 lab=ladder37}
C {devices/lab_pin.sym} 980 -1040 0 0 {name=l114 lab=vss}
T {20 ohm unit, 1.6 k string} 1015 -1015 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -1160 0 0 {name=R39
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1000 -1190 0 0 {name=l115 lab=t8}
C {devices/lab_pin.sym} 1000 -1130 0 0 {name=l116 lab=ladder38}
C {devices/lab_pin.sym} 980 -1160 0 0 {name=l117 lab=vss}
T {20 ohm unit, 1.6 k string} 1015 -1135 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -1280 0 0 {name=R40
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1000 -1310 0 0 {name=l118 lab=ladder40}
C {devices/lab_pin.sym} 1000 -1250 0 0 {name=l119 lab=t8}
C {devices/lab_pin.sym} 980 -1280 0 0 {name=l120 lab=vss}
T {20 ohm unit, 1.6 k string} 1015 -1255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -200 0 0 {name=R41
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1300 -230 0 0 {name=l121 lab=ladder41}
C {devices/lab_pin.sym} 1300 -170 0 0 {name=l122 lab=ladder40}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l123 lab=vss}
T {20 ohm unit, 1.6 k string} 1315 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -320 0 0 {name=R42
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1300 -350 0 0 {name=l124 lab=ladder42}
C {devices/lab_pin.sym} 1300 -290 0 0 {name=l125 lab=ladder41}
C {devices/lab_pin.sym} 1280 -320 0 0 {name=l126 lab=vss}
T {20 ohm unit, 1.6 k string} 1315 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -440 0 0 {name=R43
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1300 -470 0 0 {name=l127 lab=ladder43}
C {devices/lab_pin.sym} 1300 -410 0 0 {name=l128 lab=ladder42}
C {devices/lab_pin.sym} 1280 -440 0 0 {name=l129 lab=vss}
T {20 ohm unit, 1.6 k string} 1315 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -560 0 0 {name=R44
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1300 -590 0 0 {name=l130 lab=t9}
C {devices/lab_pin.sym} 1300 -530 0 0 {name=l131 lab=ladder43}
C {devices/lab_pin.sym} 1280 -560 0 0 {name=l132 lab=vss}
T {20 ohm unit, 1.6 k string} 1315 -535 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -680 0 0 {name=R45
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1300 -710 0 0 {name=l133 lab=ladder45}
C {devices/lab_pin.sym} 1300 -650 0 0 {name=l134 lab=t9}
C {devices/lab_pin.sym} 1280 -680 0 0 {name=l135 lab=vss}
T {20 ohm unit, 1.6 k string} 1315 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -800 0 0 {name=R46
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1300 -830 0 0 {name=l136 lab=ladder46}
C {devices/lab_pin.sym} 1300 -770 0 0 {name=l137 lab=ladder45}
C {devices/lab_pin.sym} 1280 -800 0 0 {name=l138 lab=vss}
T {20 ohm unit, 1.6 k string} 1315 -775 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -920 0 0 {name=R47
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1300 -950 0 0 {name=l139 lab=ladder47}
C {devices/lab_pin.sym} 1300 -890 0 0 {name=l140 lab=ladder46}
C {devices/lab_pin.sym} 1280 -920 0 0 {name=l141 lab=vss}
T {20 ohm unit, 1.6 k string} 1315 -895 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -1040 0 0 {name=R48
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1300 -1070 0 0 {name=l142 lab=ladder48}
C {devices/lab_pin.sym} 1300 -1010 0 0 {name=l143 lab=ladder47}
C {devices/lab_pin.sym} 1280 -1040 0 0 {name=l144 lab=vss}
T {20 ohm unit, 1.6 k string} 1315 -1015 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -1160 0 0 {name=R49
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1300 -1190 0 0 {name=l145 lab=t10}
C {devices/lab_pin.sym} 1300 -1130 0 0 {name=l146 lab=ladder48}
C {devices/lab_pin.sym} 1280 -1160 0 0 {name=l147 lab=vss}
T {20 ohm unit, 1.6 k string} 1315 -1135 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -1280 0 0 {name=R50
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1300 -1310 0 0 {name=l148 lab=ladder50}
C {devices/lab_pin.sym} 1300 -1250 0 0 {name=l149 lab=t10}
C {devices/lab_pin.sym} 1280 -1280 0 0 {name=l150 lab=vss}
T {20 ohm unit, 1.6 k string} 1315 -1255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -200 0 0 {name=R51
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1600 -230 0 0 {name=l151 lab=ladder51}
C {devices/lab_pin.sym} 1600 -170 0 0 {name=l152 lab=ladder50}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l153 lab=vss}
T {20 ohm unit, 1.6 k string} 1615 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -320 0 0 {name=R52
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1600 -350 0 0 {name=l154 lab=ladder52}
C {devices/lab_pin.sym} 1600 -290 0 0 {name=l155 lab=ladder51}
C {devices/lab_pin.sym} 1580 -320 0 0 {name=l156 lab=vss}
T {20 ohm unit, 1.6 k string} 1615 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -440 0 0 {name=R53
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1600 -470 0 0 {name=l157 lab=ladder53}
C {devices/lab_pin.sym} 1600 -410 0 0 {name=l158 lab=ladder52}
C {devices/lab_pin.sym} 1580 -440 0 0 {name=l159 lab=vss}
T {20 ohm unit, 1.6 k string} 1615 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -560 0 0 {name=R54
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1600 -590 0 0 {name=l160 lab=t11}
C {devices/lab_pin.sym} 1600 -530 0 0 {name=l161 lab=ladder53}
C {devices/lab_pin.sym} 1580 -560 0 0 {name=l162 lab=vss}
T {20 ohm unit, 1.6 k string} 1615 -535 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -680 0 0 {name=R55
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1600 -710 0 0 {name=l163 lab=ladder55}
C {devices/lab_pin.sym} 1600 -650 0 0 {name=l164 lab=t11}
C {devices/lab_pin.sym} 1580 -680 0 0 {name=l165 lab=vss}
T {20 ohm unit, 1.6 k string} 1615 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -800 0 0 {name=R56
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1600 -830 0 0 {name=l166 lab=ladder56}
C {devices/lab_pin.sym} 1600 -770 0 0 {name=l167 lab=ladder55}
C {devices/lab_pin.sym} 1580 -800 0 0 {name=l168 lab=vss}
T {20 ohm unit, 1.6 k string} 1615 -775 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -920 0 0 {name=R57
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1600 -950 0 0 {name=l169 lab=ladder57}
C {devices/lab_pin.sym} 1600 -890 0 0 {name=l170 lab=ladder56}
C {devices/lab_pin.sym} 1580 -920 0 0 {name=l171 lab=vss}
T {20 ohm unit, 1.6 k string} 1615 -895 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -1040 0 0 {name=R58
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1600 -1070 0 0 {name=l172 lab=ladder58}
C {devices/lab_pin.sym} 1600 -1010 0 0 {name=l173 lab=ladder57}
C {devices/lab_pin.sym} 1580 -1040 0 0 {name=l174 lab=vss}
T {20 ohm unit, 1.6 k string} 1615 -1015 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -1160 0 0 {name=R59
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1600 -1190 0 0 {name=l175 lab=t12}
C {devices/lab_pin.sym} 1600 -1130 0 0 {name=l176 lab=ladder58}
C {devices/lab_pin.sym} 1580 -1160 0 0 {name=l177 lab=vss}
T {20 ohm unit, 1.6 k string} 1615 -1135 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -1280 0 0 {name=R60
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1600 -1310 0 0 {name=l178 lab=ladder60}
C {devices/lab_pin.sym} 1600 -1250 0 0 {name=l179 lab=t12}
C {devices/lab_pin.sym} 1580 -1280 0 0 {name=l180 lab=vss}
T {20 ohm unit, 1.6 k string} 1615 -1255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -200 0 0 {name=R61
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1900 -230 0 0 {name=l181 lab=ladder61}
C {devices/lab_pin.sym} 1900 -170 0 0 {name=l182 lab=ladder60}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l183 lab=vss}
T {20 ohm unit, 1.6 k string} 1915 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -320 0 0 {name=R62
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1900 -350 0 0 {name=l184 lab=ladder62}
C {devices/lab_pin.sym} 1900 -290 0 0 {name=l185 lab=ladder61}
C {devices/lab_pin.sym} 1880 -320 0 0 {name=l186 lab=vss}
T {20 ohm unit, 1.6 k string} 1915 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -440 0 0 {name=R63
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1900 -470 0 0 {name=l187 lab=ladder63}
C {devices/lab_pin.sym} 1900 -410 0 0 {name=l188 lab=ladder62}
C {devices/lab_pin.sym} 1880 -440 0 0 {name=l189 lab=vss}
T {20 ohm unit, 1.6 k string} 1915 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -560 0 0 {name=R64
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1900 -590 0 0 {name=l190 lab=t13}
C {devices/lab_pin.sym} 1900 -530 0 0 {name=l191 lab=ladder63}
C {devices/lab_pin.sym} 1880 -560 0 0 {name=l192 lab=vss}
T {20 ohm unit, 1.6 k string} 1915 -535 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -680 0 0 {name=R65
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1900 -710 0 0 {name=l193 lab=ladder65}
C {devices/lab_pin.sym} 1900 -650 0 0 {name=l194 lab=t13}
C {devices/lab_pin.sym} 1880 -680 0 0 {name=l195 lab=vss}
T {20 ohm unit, 1.6 k string} 1915 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -800 0 0 {name=R66
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1900 -830 0 0 {name=l196 lab=ladder66}
C {devices/lab_pin.sym} 1900 -770 0 0 {name=l197 lab=ladder65}
C {devices/lab_pin.sym} 1880 -800 0 0 {name=l198 lab=vss}
T {20 ohm unit, 1.6 k string} 1915 -775 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -920 0 0 {name=R67
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1900 -950 0 0 {name=l199 lab=ladder67}
C {devices/lab_pin.sym} 1900 -890 0 0 {name=l200 lab=ladder66}
C {devices/lab_pin.sym} 1880 -920 0 0 {name=l201 lab=vss}
T {20 ohm unit, 1.6 k string} 1915 -895 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -1040 0 0 {name=R68
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1900 -1070 0 0 {name=l202 lab=ladder68}
C {devices/lab_pin.sym} 1900 -1010 0 0 {name=l203 lab=ladder67}
C {devices/lab_pin.sym} 1880 -1040 0 0 {name=l204 lab=vss}
T {20 ohm unit, 1.6 k string} 1915 -1015 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -1160 0 0 {name=R69
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1900 -1190 0 0 {name=l205 lab=t14}
C {devices/lab_pin.sym} 1900 -1130 0 0 {name=l206 lab=ladder68}
C {devices/lab_pin.sym} 1880 -1160 0 0 {name=l207 lab=vss}
T {20 ohm unit, 1.6 k string} 1915 -1135 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -1280 0 0 {name=R70
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 1900 -1310 0 0 {name=l208 lab=ladder70}
C {devices/lab_pin.sym} 1900 -1250 0 0 {name=l209 lab=t14}
C {devices/lab_pin.sym} 1880 -1280 0 0 {name=l210 lab=vss}
T {20 ohm unit, 1.6 k string} 1915 -1255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 -200 0 0 {name=R71
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 2200 -230 0 0 {name=l211 lab=ladder71}
C {devices/lab_pin.sym} 2200 -170 0 0 {name=l212 lab=ladder70}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l213 lab=vss}
T {20 ohm unit, 1.6 k string} 2215 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 -320 0 0 {name=R72
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 2200 -350 0 0 {name=l214 lab=ladder72}
C {devices/lab_pin.sym} 2200 -290 0 0 {name=l215 lab=ladder71}
C {devices/lab_pin.sym} 2180 -320 0 0 {name=l216 lab=vss}
T {20 ohm unit, 1.6 k string} 2215 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 -440 0 0 {name=R73
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 2200 -470 0 0 {name=l217 lab=ladder73}
C {devices/lab_pin.sym} 2200 -410 0 0 {name=l218 lab=ladder72}
C {devices/lab_pin.sym} 2180 -440 0 0 {name=l219 lab=vss}
T {20 ohm unit, 1.6 k string} 2215 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 -560 0 0 {name=R74
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 2200 -590 0 0 {name=l220 lab=t15}
C {devices/lab_pin.sym} 2200 -530 0 0 {name=l221 lab=ladder73}
C {devices/lab_pin.sym} 2180 -560 0 0 {name=l222 lab=vss}
T {20 ohm unit, 1.6 k string} 2215 -535 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 -680 0 0 {name=R75
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 2200 -710 0 0 {name=l223 lab=ladder75}
C {devices/lab_pin.sym} 2200 -650 0 0 {name=l224 lab=t15}
C {devices/lab_pin.sym} 2180 -680 0 0 {name=l225 lab=vss}
T {20 ohm unit, 1.6 k string} 2215 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 -800 0 0 {name=R76
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 2200 -830 0 0 {name=l226 lab=ladder76}
C {devices/lab_pin.sym} 2200 -770 0 0 {name=l227 lab=ladder75}
C {devices/lab_pin.sym} 2180 -800 0 0 {name=l228 lab=vss}
T {20 ohm unit, 1.6 k string} 2215 -775 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 -920 0 0 {name=R77
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 2200 -950 0 0 {name=l229 lab=ladder77}
C {devices/lab_pin.sym} 2200 -890 0 0 {name=l230 lab=ladder76}
C {devices/lab_pin.sym} 2180 -920 0 0 {name=l231 lab=vss}
T {20 ohm unit, 1.6 k string} 2215 -895 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 -1040 0 0 {name=R78
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 2200 -1070 0 0 {name=l232 lab=ladder78}
C {devices/lab_pin.sym} 2200 -1010 0 0 {name=l233 lab=ladder77}
C {devices/lab_pin.sym} 2180 -1040 0 0 {name=l234 lab=vss}
T {20 ohm unit, 1.6 k string} 2215 -1015 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 -1160 0 0 {name=R79
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 2200 -1190 0 0 {name=l235 lab=ladder79}
C {devices/lab_pin.sym} 2200 -1130 0 0 {name=l236 lab=ladder78}
C {devices/lab_pin.sym} 2180 -1160 0 0 {name=l237 lab=vss}
T {20 ohm unit, 1.6 k string} 2215 -1135 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 -1280 0 0 {name=R80
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 2200 -1310 0 0 {name=l238 lab=ladder_top}
C {devices/lab_pin.sym} 2200 -1250 0 0 {name=l239 lab=ladder79}
C {devices/lab_pin.sym} 2180 -1280 0 0 {name=l240 lab=vss}
T {20 ohm unit, 1.6 k string} 2215 -1255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2700 -1100 0 0 {name=M1
L=0.5
W=100
nf=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} 2720 -1130 0 1 {name=l241 lab=vref}
C {devices/lab_pin.sym} 2680 -1100 0 0 {name=l242 lab=on}
C {devices/lab_pin.sym} 2720 -1070 0 1 {name=l243 lab=ladder_top}
C {devices/lab_pin.sym} 2720 -1100 0 1 {name=l244 lab=vss}
T {native, widest of its bins: near 30 ohm at ss cold, 2% of the string; off, its gate sits vcm below both ends} 2670 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3100 -1100 0 0 {name=R81
W=5.73
L=0.83
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 3100 -1130 0 0 {name=l251 lab=vcm}
C {devices/lab_pin.sym} 3100 -1070 0 0 {name=l252 lab=t0}
C {devices/lab_pin.sym} 3080 -1100 0 0 {name=l253 lab=vss}
T {one ladder unit: msb target} 3115 -1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3400 -1100 0 0 {name=R82
W=5.73
L=19.73
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 3400 -1130 0 0 {name=l254 lab=t0}
C {devices/lab_pin.sym} 3400 -1070 0 0 {name=l255 lab=return1}
C {devices/lab_pin.sym} 3380 -1100 0 0 {name=l256 lab=vss}
T {two strips as wide as a unit's, set the return current} 3415 -1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3400 -950 0 0 {name=R83
W=5.73
L=19.73
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 3400 -980 0 0 {name=l257 lab=return1}
C {devices/lab_pin.sym} 3400 -920 0 0 {name=l258 lab=return2}
C {devices/lab_pin.sym} 3380 -950 0 0 {name=l259 lab=vss}
T {two strips as wide as a unit's, set the return current} 3415 -925 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3400 -800 0 0 {name=R84
W=5.73
L=19.73
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 3400 -830 0 0 {name=l260 lab=return2}
C {devices/lab_pin.sym} 3400 -770 0 0 {name=l261 lab=return3}
C {devices/lab_pin.sym} 3380 -800 0 0 {name=l262 lab=vss}
T {two strips as wide as a unit's, set the return current} 3415 -775 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3400 -650 0 0 {name=R85
W=5.73
L=19.73
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 3400 -680 0 0 {name=l263 lab=return3}
C {devices/lab_pin.sym} 3400 -620 0 0 {name=l264 lab=return4}
C {devices/lab_pin.sym} 3380 -650 0 0 {name=l265 lab=vss}
T {two strips as wide as a unit's, set the return current} 3415 -625 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3400 -500 0 0 {name=R86
W=5.73
L=19.73
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 3400 -530 0 0 {name=l266 lab=return4}
C {devices/lab_pin.sym} 3400 -470 0 0 {name=l267 lab=return5}
C {devices/lab_pin.sym} 3380 -500 0 0 {name=l268 lab=vss}
T {two strips as wide as a unit's, set the return current} 3415 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3700 -1100 0 0 {name=R87
W=5.73
L=19.73
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 3700 -1130 0 0 {name=l269 lab=return5}
C {devices/lab_pin.sym} 3700 -1070 0 0 {name=l270 lab=return6}
C {devices/lab_pin.sym} 3680 -1100 0 0 {name=l271 lab=vss}
T {two strips as wide as a unit's, set the return current} 3715 -1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3700 -950 0 0 {name=R88
W=5.73
L=19.73
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 3700 -980 0 0 {name=l272 lab=return6}
C {devices/lab_pin.sym} 3700 -920 0 0 {name=l273 lab=return7}
C {devices/lab_pin.sym} 3680 -950 0 0 {name=l274 lab=vss}
T {two strips as wide as a unit's, set the return current} 3715 -925 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3700 -800 0 0 {name=R89
W=5.73
L=19.73
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 3700 -830 0 0 {name=l275 lab=return7}
C {devices/lab_pin.sym} 3700 -770 0 0 {name=l276 lab=return8}
C {devices/lab_pin.sym} 3680 -800 0 0 {name=l277 lab=vss}
T {two strips as wide as a unit's, set the return current} 3715 -775 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3700 -650 0 0 {name=R90
W=5.73
L=19.73
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 3700 -680 0 0 {name=l278 lab=return8}
C {devices/lab_pin.sym} 3700 -620 0 0 {name=l279 lab=return9}
C {devices/lab_pin.sym} 3680 -650 0 0 {name=l280 lab=vss}
T {two strips as wide as a unit's, set the return current} 3715 -625 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3700 -500 0 0 {name=R91
W=5.73
L=19.73
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 3700 -530 0 0 {name=l281 lab=return9}
C {devices/lab_pin.sym} 3700 -470 0 0 {name=l282 lab=return_bottom}
C {devices/lab_pin.sym} 3680 -500 0 0 {name=l283 lab=vss}
T {two strips as wide as a unit's, set the return current} 3715 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -1100 0 0 {name=M3
L=0.15
W=20
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4120 -1130 0 1 {name=l284 lab=return_bottom}
C {devices/lab_pin.sym} 4080 -1100 0 0 {name=l285 lab=on}
C {devices/lab_pin.sym} 4120 -1070 0 1 {name=l286 lab=vss}
C {devices/lab_pin.sym} 4120 -1100 0 1 {name=l287 lab=vss}
T {about 1% of the return string} 4070 -1060 0 0 0.2 0.2 {}
T {return string matches the ladder current at vdd 1.8 V with 50 ohm on vref, so the vcm pin carries no dc current} 3100 -1350 0 0 0.3 0.3 {}
T {off: no current, every tap settles to vcm} 3100 -1300 0 0 0.3 0.3 {}
T {unit: six 5.73 um strips in parallel, 0.83 um long} 100 -1500 0 0 0.3 0.3 {}
T {widest kit width: least head resistance and mismatch} 100 -1450 0 0 0.3 0.3 {}
