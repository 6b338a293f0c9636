v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -1160 0 0 {name=p1 lab=clk sim_pinnumber=1}
C {devices/ipin.sym} -400 -1120 0 0 {name=p2 lab=en sim_pinnumber=2}
C {devices/ipin.sym} -400 -1080 0 0 {name=p3 lab=cal sim_pinnumber=3}
C {devices/opin.sym} -400 -1040 0 0 {name=p4 lab=clk_seq sim_pinnumber=4}
C {devices/opin.sym} -400 -1000 0 0 {name=p5 lab=phi_l sim_pinnumber=5}
C {devices/opin.sym} -400 -960 0 0 {name=p6 lab=phi_m sim_pinnumber=6}
C {devices/opin.sym} -400 -920 0 0 {name=p7 lab=phi_f sim_pinnumber=7}
C {devices/opin.sym} -400 -880 0 0 {name=p8 lab=phi_r sim_pinnumber=8}
C {devices/opin.sym} -400 -840 0 0 {name=p9 lab=phi_rb sim_pinnumber=9}
C {devices/opin.sym} -400 -800 0 0 {name=p10 lab=phi_si sim_pinnumber=10}
C {devices/opin.sym} -400 -760 0 0 {name=p11 lab=phi_sib sim_pinnumber=11}
C {devices/opin.sym} -400 -720 0 0 {name=p12 lab=phi_sc sim_pinnumber=12}
C {devices/opin.sym} -400 -680 0 0 {name=p13 lab=phi_scb sim_pinnumber=13}
C {devices/iopin.sym} -400 -640 0 0 {name=p14 lab=vdd sim_pinnumber=14}
C {devices/iopin.sym} -400 -600 0 0 {name=p15 lab=vss sim_pinnumber=15}
C {sky130_stdcells/and2_2.sym} 200 -1100 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 140 -1120 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} 140 -1080 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 260 -1100 0 1 {name=l3 lab=clock_gated}
T {drives four cell inputs} 160 -1070 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 200 -900 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 160 -900 0 0 {name=l4 lab=en}
C {devices/lab_pin.sym} 240 -900 0 1 {name=l5 lab=enable_b}
T {smallest: static in a run} 160 -870 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_2.sym} 200 -700 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 160 -700 0 0 {name=l6 lab=clock_gated}
C {devices/lab_pin.sym} 240 -700 0 1 {name=l7 lab=clk_seq}
T {sequencer clock, about 20 fF} 160 -670 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_4.sym} 200 -500 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 160 -500 0 0 {name=l8 lab=clock_gated}
C {devices/lab_pin.sym} 240 -500 0 1 {name=l9 lab=phi_l}
T {16 flip-flops and wire, 68 fF} 160 -470 0 0 0.25 0.25 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 200 -300 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 160 -300 0 0 {name=l10 lab=clock_early}
C {devices/lab_pin.sym} 240 -300 0 1 {name=l11 lab=msb_delay}
T {with x26: phi_m about 1.2 ns after clk falls} 160 -270 0 0 0.25 0.25 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 200 -100 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 160 -100 0 0 {name=l12 lab=msb_delay}
C {devices/lab_pin.sym} 240 -100 0 1 {name=l13 lab=fold_delay_a}
T {with x7: phi_f 0.2 to 0.4 ns after phi_m} 160 -70 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_1.sym} 650 -1100 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 610 -1100 0 0 {name=l14 lab=fold_delay_a}
C {devices/lab_pin.sym} 690 -1100 0 1 {name=l15 lab=fold_delay}
T {trims the fold delay} 610 -1070 0 0 0.25 0.25 {}
C {sky130_stdcells/nor3_1.sym} 650 -900 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 590 -940 0 0 {name=l16 lab=phi_l}
C {devices/lab_pin.sym} 590 -900 0 0 {name=l17 lab=msb_delay}
C {devices/lab_pin.sym} 590 -860 0 0 {name=l18 lab=enable_b}
C {devices/lab_pin.sym} 710 -900 0 1 {name=l19 lab=msb_phase}
T {smallest: drives one buffer} 610 -870 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_2.sym} 650 -700 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 610 -700 0 0 {name=l20 lab=msb_phase}
C {devices/lab_pin.sym} 690 -700 0 1 {name=l21 lab=phi_m}
T {msb latch clock and wire} 610 -670 0 0 0.25 0.25 {}
C {sky130_stdcells/nor3_1.sym} 650 -500 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 590 -540 0 0 {name=l22 lab=phi_l}
C {devices/lab_pin.sym} 590 -500 0 0 {name=l23 lab=fold_delay}
C {devices/lab_pin.sym} 590 -460 0 0 {name=l24 lab=enable_b}
C {devices/lab_pin.sym} 710 -500 0 1 {name=l25 lab=fold_phase}
T {smallest: drives one buffer} 610 -470 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_2.sym} 650 -300 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 610 -300 0 0 {name=l26 lab=fold_phase}
C {devices/lab_pin.sym} 690 -300 0 1 {name=l27 lab=phi_f}
T {fold select logic and two gates} 610 -270 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 650 -100 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 610 -100 0 0 {name=l28 lab=clock_gated}
C {devices/lab_pin.sym} 690 -100 0 1 {name=l29 lab=gated_b}
T {smallest: two gate inputs} 610 -70 0 0 0.25 0.25 {}
C {sky130_stdcells/nor2_1.sym} 1100 -1100 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1040 -1120 0 0 {name=l30 lab=gated_b}
C {devices/lab_pin.sym} 1040 -1080 0 0 {name=l31 lab=phi_f}
C {devices/lab_pin.sym} 1160 -1100 0 1 {name=l32 lab=reset_phase}
T {opens with clk, closes after phi_f} 1060 -1070 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_2.sym} 1100 -900 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1060 -900 0 0 {name=l33 lab=reset_phase}
C {devices/lab_pin.sym} 1140 -900 0 1 {name=l34 lab=phi_r}
T {bus reset nmos gate, 30 fF} 1060 -870 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_2.sym} 1100 -700 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1060 -700 0 0 {name=l35 lab=reset_phase}
C {devices/lab_pin.sym} 1140 -700 0 1 {name=l36 lab=phi_rb}
T {bus reset pmos gate, 30 fF} 1060 -670 0 0 0.25 0.25 {}
C {sky130_stdcells/clkdlybuf4s15_1.sym} 1100 -500 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1060 -500 0 0 {name=l37 lab=gated_b}
C {devices/lab_pin.sym} 1140 -500 0 1 {name=l38 lab=gated_b_late}
T {phi_s opens 0.1 to 0.3 ns after phi_r} 1060 -470 0 0 0.25 0.25 {}
C {sky130_stdcells/nor2_1.sym} 1100 -300 0 0 {name=x17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1040 -320 0 0 {name=l39 lab=gated_b_late}
C {devices/lab_pin.sym} 1040 -280 0 0 {name=l40 lab=phi_f}
C {devices/lab_pin.sym} 1160 -300 0 1 {name=l41 lab=sample_phase}
T {closes after phi_f} 1060 -270 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_2.sym} 1100 -100 0 0 {name=x18 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1060 -100 0 0 {name=l42 lab=sample_phase}
C {devices/lab_pin.sym} 1140 -100 0 1 {name=l43 lab=sample_b}
T {drives four nor inputs} 1060 -70 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 1550 -1100 0 0 {name=x19 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1510 -1100 0 0 {name=l44 lab=cal}
C {devices/lab_pin.sym} 1590 -1100 0 1 {name=l45 lab=cal_b}
T {smallest: static in a run} 1510 -1070 0 0 0.25 0.25 {}
C {sky130_stdcells/nor2_8.sym} 1550 -900 0 0 {name=x20 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1490 -920 0 0 {name=l46 lab=sample_b}
C {devices/lab_pin.sym} 1490 -880 0 0 {name=l47 lab=cal}
C {devices/lab_pin.sym} 1610 -900 0 1 {name=l48 lab=phi_si}
T {input bootstrap, 40 fF and 50 fF of trunk} 1510 -870 0 0 0.25 0.25 {}
C {sky130_stdcells/nor2_2.sym} 1550 -700 0 0 {name=x21 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1490 -720 0 0 {name=l49 lab=sample_b}
C {devices/lab_pin.sym} 1490 -680 0 0 {name=l50 lab=cal}
C {devices/lab_pin.sym} 1610 -700 0 1 {name=l51 lab=input_b}
T {with x22 keeps phi_sib near phi_si} 1510 -670 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_8.sym} 1550 -500 0 0 {name=x22 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1510 -500 0 0 {name=l52 lab=input_b}
C {devices/lab_pin.sym} 1590 -500 0 1 {name=l53 lab=phi_sib}
T {input pmos switches, 40 fF} 1510 -470 0 0 0.25 0.25 {}
C {sky130_stdcells/nor2_8.sym} 1550 -300 0 0 {name=x23 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1490 -320 0 0 {name=l54 lab=sample_b}
C {devices/lab_pin.sym} 1490 -280 0 0 {name=l55 lab=cal_b}
C {devices/lab_pin.sym} 1610 -300 0 1 {name=l56 lab=phi_sc}
T {reference bootstrap, 40 fF and 50 fF of trunk} 1510 -270 0 0 0.25 0.25 {}
C {sky130_stdcells/nor2_2.sym} 1550 -100 0 0 {name=x24 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1490 -120 0 0 {name=l57 lab=sample_b}
C {devices/lab_pin.sym} 1490 -80 0 0 {name=l58 lab=cal_b}
C {devices/lab_pin.sym} 1610 -100 0 1 {name=l59 lab=reference_b}
T {with x25 keeps phi_scb near phi_sc} 1510 -70 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_8.sym} 2000 -1100 0 0 {name=x25 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1960 -1100 0 0 {name=l60 lab=reference_b}
C {devices/lab_pin.sym} 2040 -1100 0 1 {name=l61 lab=phi_scb}
T {reference pmos switches, 40 fF} 1960 -1070 0 0 0.25 0.25 {}
T {phi_m and phi_f fall only after phi_l has risen, through x8 and x10} 200 -1350 0 0 0.3 0.3 {}
T {phi_r and phi_s close only after phi_f has fallen, through x13 and x17} 200 -1300 0 0 0.3 0.3 {}
T {en low: enable_b holds phi_m and phi_f low, clock_gated holds phi_r and phi_s low} 200 -1250 0 0 0.3 0.3 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 200 -1300 0 0 {name=x26 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 160 -1300 0 0 {name=l70 lab=clock_gated}
C {devices/lab_pin.sym} 240 -1300 0 1 {name=l71 lab=clock_early}
T {gives the msb's preset release time to resolve before phi_m} 160 -1270 0 0 0.25 0.25 {}
