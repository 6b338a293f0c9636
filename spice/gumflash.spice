.subckt gumflash vinp vinn vcm vref clk rst_n en code0 code1 code2 code3 code4 valid vdd vss

* clock gate and phases
xclock clk en cal clk_seq phi_l phi_m phi_f phi_r phi_rb phi_si phi_sib phi_sc phi_scb vdd vss clock_gen

* sequencer
asample [dec15 dec14 dec13 dec12 dec11 dec10 dec9 dec8 dec7 dec6 dec5 dec4 dec3 dec2 dec1 dec0 en
+ rst_n clk_seq]
+ [dec15_d dec14_d dec13_d dec12_d dec11_d dec10_d dec9_d dec8_d dec7_d dec6_d dec5_d dec4_d dec3_d
+ dec2_d dec1_d dec0_d en_d rst_n_d clk_seq_d] to_digital
acosim [dec15_d dec14_d dec13_d dec12_d dec11_d dec10_d dec9_d dec8_d dec7_d dec6_d dec5_d dec4_d
+ dec3_d dec2_d dec1_d dec0_d en_d rst_n_d clk_seq_d]
+ [calibrated_d valid_d code4_d code3_d code2_d code1_d code0_d ladder_on_d cal_d fsel3_d fsel2_d
+ fsel1_d fsel0_d trim15_4_d trim15_3_d trim15_2_d trim15_1_d trim15_0_d trim14_4_d trim14_3_d
+ trim14_2_d trim14_1_d trim14_0_d trim13_4_d trim13_3_d trim13_2_d trim13_1_d trim13_0_d trim12_4_d
+ trim12_3_d trim12_2_d trim12_1_d trim12_0_d trim11_4_d trim11_3_d trim11_2_d trim11_1_d trim11_0_d
+ trim10_4_d trim10_3_d trim10_2_d trim10_1_d trim10_0_d trim9_4_d trim9_3_d trim9_2_d trim9_1_d
+ trim9_0_d trim8_4_d trim8_3_d trim8_2_d trim8_1_d trim8_0_d trim7_4_d trim7_3_d trim7_2_d
+ trim7_1_d trim7_0_d trim6_4_d trim6_3_d trim6_2_d trim6_1_d trim6_0_d trim5_4_d trim5_3_d
+ trim5_2_d trim5_1_d trim5_0_d trim4_4_d trim4_3_d trim4_2_d trim4_1_d trim4_0_d trim3_4_d
+ trim3_3_d trim3_2_d trim3_1_d trim3_0_d trim2_4_d trim2_3_d trim2_2_d trim2_1_d trim2_0_d
+ trim1_4_d trim1_3_d trim1_2_d trim1_1_d trim1_0_d trim0_4_d trim0_3_d trim0_2_d trim0_1_d
+ trim0_0_d] sequencer
adrive [calibrated_d valid_d code4_d code3_d code2_d code1_d code0_d ladder_on_d cal_d fsel3_d
+ fsel2_d fsel1_d fsel0_d trim15_4_d trim15_3_d trim15_2_d trim15_1_d trim15_0_d trim14_4_d
+ trim14_3_d trim14_2_d trim14_1_d trim14_0_d trim13_4_d trim13_3_d trim13_2_d trim13_1_d trim13_0_d
+ trim12_4_d trim12_3_d trim12_2_d trim12_1_d trim12_0_d trim11_4_d trim11_3_d trim11_2_d trim11_1_d
+ trim11_0_d trim10_4_d trim10_3_d trim10_2_d trim10_1_d trim10_0_d trim9_4_d trim9_3_d trim9_2_d
+ trim9_1_d trim9_0_d trim8_4_d trim8_3_d trim8_2_d trim8_1_d trim8_0_d trim7_4_d trim7_3_d
+ trim7_2_d trim7_1_d trim7_0_d trim6_4_d trim6_3_d trim6_2_d trim6_1_d trim6_0_d trim5_4_d
+ trim5_3_d trim5_2_d trim5_1_d trim5_0_d trim4_4_d trim4_3_d trim4_2_d trim4_1_d trim4_0_d
+ trim3_4_d trim3_3_d trim3_2_d trim3_1_d trim3_0_d trim2_4_d trim2_3_d trim2_2_d trim2_1_d
+ trim2_0_d trim1_4_d trim1_3_d trim1_2_d trim1_1_d trim1_0_d trim0_4_d trim0_3_d trim0_2_d
+ trim0_1_d trim0_0_d]
+ [calibrated_b valid_b code4_b code3_b code2_b code1_b code0_b ladder_on_b cal_b fsel3_b fsel2_b
+ fsel1_b fsel0_b trim15_4_b trim15_3_b trim15_2_b trim15_1_b trim15_0_b trim14_4_b trim14_3_b
+ trim14_2_b trim14_1_b trim14_0_b trim13_4_b trim13_3_b trim13_2_b trim13_1_b trim13_0_b trim12_4_b
+ trim12_3_b trim12_2_b trim12_1_b trim12_0_b trim11_4_b trim11_3_b trim11_2_b trim11_1_b trim11_0_b
+ trim10_4_b trim10_3_b trim10_2_b trim10_1_b trim10_0_b trim9_4_b trim9_3_b trim9_2_b trim9_1_b
+ trim9_0_b trim8_4_b trim8_3_b trim8_2_b trim8_1_b trim8_0_b trim7_4_b trim7_3_b trim7_2_b
+ trim7_1_b trim7_0_b trim6_4_b trim6_3_b trim6_2_b trim6_1_b trim6_0_b trim5_4_b trim5_3_b
+ trim5_2_b trim5_1_b trim5_0_b trim4_4_b trim4_3_b trim4_2_b trim4_1_b trim4_0_b trim3_4_b
+ trim3_3_b trim3_2_b trim3_1_b trim3_0_b trim2_4_b trim2_3_b trim2_2_b trim2_1_b trim2_0_b
+ trim1_4_b trim1_3_b trim1_2_b trim1_1_b trim1_0_b trim0_4_b trim0_3_b trim0_2_b trim0_1_b
+ trim0_0_b] to_analog
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p)
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=100p t_fall=100p)
* ngspice lowers the case of this path, so benches link the library into the run folder
.model sequencer d_cosim simulation="./sequencer.so" delay=100p

* kit inverters restore the levels the sequencer sends inverted
xbuffer_calibrated calibrated_b vss vss vdd vdd calibrated sky130_fd_sc_hd__inv_1
xbuffer_valid valid_b vss vss vdd vdd valid sky130_fd_sc_hd__inv_1
xbuffer_code4 code4_b vss vss vdd vdd code4 sky130_fd_sc_hd__inv_1
xbuffer_code3 code3_b vss vss vdd vdd code3 sky130_fd_sc_hd__inv_1
xbuffer_code2 code2_b vss vss vdd vdd code2 sky130_fd_sc_hd__inv_1
xbuffer_code1 code1_b vss vss vdd vdd code1 sky130_fd_sc_hd__inv_1
xbuffer_code0 code0_b vss vss vdd vdd code0 sky130_fd_sc_hd__inv_1
xbuffer_ladder_on ladder_on_b vss vss vdd vdd ladder_on sky130_fd_sc_hd__inv_1
xbuffer_cal cal_b vss vss vdd vdd cal sky130_fd_sc_hd__inv_1
xbuffer_fsel3 fsel3_b vss vss vdd vdd fsel3 sky130_fd_sc_hd__inv_1
xbuffer_fsel2 fsel2_b vss vss vdd vdd fsel2 sky130_fd_sc_hd__inv_1
xbuffer_fsel1 fsel1_b vss vss vdd vdd fsel1 sky130_fd_sc_hd__inv_1
xbuffer_fsel0 fsel0_b vss vss vdd vdd fsel0 sky130_fd_sc_hd__inv_1
xbuffer_trim15_4 trim15_4_b vss vss vdd vdd trim15_4 sky130_fd_sc_hd__inv_1
xbuffer_trim15_3 trim15_3_b vss vss vdd vdd trim15_3 sky130_fd_sc_hd__inv_1
xbuffer_trim15_2 trim15_2_b vss vss vdd vdd trim15_2 sky130_fd_sc_hd__inv_1
xbuffer_trim15_1 trim15_1_b vss vss vdd vdd trim15_1 sky130_fd_sc_hd__inv_1
xbuffer_trim15_0 trim15_0_b vss vss vdd vdd trim15_0 sky130_fd_sc_hd__inv_1
xbuffer_trim14_4 trim14_4_b vss vss vdd vdd trim14_4 sky130_fd_sc_hd__inv_1
xbuffer_trim14_3 trim14_3_b vss vss vdd vdd trim14_3 sky130_fd_sc_hd__inv_1
xbuffer_trim14_2 trim14_2_b vss vss vdd vdd trim14_2 sky130_fd_sc_hd__inv_1
xbuffer_trim14_1 trim14_1_b vss vss vdd vdd trim14_1 sky130_fd_sc_hd__inv_1
xbuffer_trim14_0 trim14_0_b vss vss vdd vdd trim14_0 sky130_fd_sc_hd__inv_1
xbuffer_trim13_4 trim13_4_b vss vss vdd vdd trim13_4 sky130_fd_sc_hd__inv_1
xbuffer_trim13_3 trim13_3_b vss vss vdd vdd trim13_3 sky130_fd_sc_hd__inv_1
xbuffer_trim13_2 trim13_2_b vss vss vdd vdd trim13_2 sky130_fd_sc_hd__inv_1
xbuffer_trim13_1 trim13_1_b vss vss vdd vdd trim13_1 sky130_fd_sc_hd__inv_1
xbuffer_trim13_0 trim13_0_b vss vss vdd vdd trim13_0 sky130_fd_sc_hd__inv_1
xbuffer_trim12_4 trim12_4_b vss vss vdd vdd trim12_4 sky130_fd_sc_hd__inv_1
xbuffer_trim12_3 trim12_3_b vss vss vdd vdd trim12_3 sky130_fd_sc_hd__inv_1
xbuffer_trim12_2 trim12_2_b vss vss vdd vdd trim12_2 sky130_fd_sc_hd__inv_1
xbuffer_trim12_1 trim12_1_b vss vss vdd vdd trim12_1 sky130_fd_sc_hd__inv_1
xbuffer_trim12_0 trim12_0_b vss vss vdd vdd trim12_0 sky130_fd_sc_hd__inv_1
xbuffer_trim11_4 trim11_4_b vss vss vdd vdd trim11_4 sky130_fd_sc_hd__inv_1
xbuffer_trim11_3 trim11_3_b vss vss vdd vdd trim11_3 sky130_fd_sc_hd__inv_1
xbuffer_trim11_2 trim11_2_b vss vss vdd vdd trim11_2 sky130_fd_sc_hd__inv_1
xbuffer_trim11_1 trim11_1_b vss vss vdd vdd trim11_1 sky130_fd_sc_hd__inv_1
xbuffer_trim11_0 trim11_0_b vss vss vdd vdd trim11_0 sky130_fd_sc_hd__inv_1
xbuffer_trim10_4 trim10_4_b vss vss vdd vdd trim10_4 sky130_fd_sc_hd__inv_1
xbuffer_trim10_3 trim10_3_b vss vss vdd vdd trim10_3 sky130_fd_sc_hd__inv_1
xbuffer_trim10_2 trim10_2_b vss vss vdd vdd trim10_2 sky130_fd_sc_hd__inv_1
xbuffer_trim10_1 trim10_1_b vss vss vdd vdd trim10_1 sky130_fd_sc_hd__inv_1
xbuffer_trim10_0 trim10_0_b vss vss vdd vdd trim10_0 sky130_fd_sc_hd__inv_1
xbuffer_trim9_4 trim9_4_b vss vss vdd vdd trim9_4 sky130_fd_sc_hd__inv_1
xbuffer_trim9_3 trim9_3_b vss vss vdd vdd trim9_3 sky130_fd_sc_hd__inv_1
xbuffer_trim9_2 trim9_2_b vss vss vdd vdd trim9_2 sky130_fd_sc_hd__inv_1
xbuffer_trim9_1 trim9_1_b vss vss vdd vdd trim9_1 sky130_fd_sc_hd__inv_1
xbuffer_trim9_0 trim9_0_b vss vss vdd vdd trim9_0 sky130_fd_sc_hd__inv_1
xbuffer_trim8_4 trim8_4_b vss vss vdd vdd trim8_4 sky130_fd_sc_hd__inv_1
xbuffer_trim8_3 trim8_3_b vss vss vdd vdd trim8_3 sky130_fd_sc_hd__inv_1
xbuffer_trim8_2 trim8_2_b vss vss vdd vdd trim8_2 sky130_fd_sc_hd__inv_1
xbuffer_trim8_1 trim8_1_b vss vss vdd vdd trim8_1 sky130_fd_sc_hd__inv_1
xbuffer_trim8_0 trim8_0_b vss vss vdd vdd trim8_0 sky130_fd_sc_hd__inv_1
xbuffer_trim7_4 trim7_4_b vss vss vdd vdd trim7_4 sky130_fd_sc_hd__inv_1
xbuffer_trim7_3 trim7_3_b vss vss vdd vdd trim7_3 sky130_fd_sc_hd__inv_1
xbuffer_trim7_2 trim7_2_b vss vss vdd vdd trim7_2 sky130_fd_sc_hd__inv_1
xbuffer_trim7_1 trim7_1_b vss vss vdd vdd trim7_1 sky130_fd_sc_hd__inv_1
xbuffer_trim7_0 trim7_0_b vss vss vdd vdd trim7_0 sky130_fd_sc_hd__inv_1
xbuffer_trim6_4 trim6_4_b vss vss vdd vdd trim6_4 sky130_fd_sc_hd__inv_1
xbuffer_trim6_3 trim6_3_b vss vss vdd vdd trim6_3 sky130_fd_sc_hd__inv_1
xbuffer_trim6_2 trim6_2_b vss vss vdd vdd trim6_2 sky130_fd_sc_hd__inv_1
xbuffer_trim6_1 trim6_1_b vss vss vdd vdd trim6_1 sky130_fd_sc_hd__inv_1
xbuffer_trim6_0 trim6_0_b vss vss vdd vdd trim6_0 sky130_fd_sc_hd__inv_1
xbuffer_trim5_4 trim5_4_b vss vss vdd vdd trim5_4 sky130_fd_sc_hd__inv_1
xbuffer_trim5_3 trim5_3_b vss vss vdd vdd trim5_3 sky130_fd_sc_hd__inv_1
xbuffer_trim5_2 trim5_2_b vss vss vdd vdd trim5_2 sky130_fd_sc_hd__inv_1
xbuffer_trim5_1 trim5_1_b vss vss vdd vdd trim5_1 sky130_fd_sc_hd__inv_1
xbuffer_trim5_0 trim5_0_b vss vss vdd vdd trim5_0 sky130_fd_sc_hd__inv_1
xbuffer_trim4_4 trim4_4_b vss vss vdd vdd trim4_4 sky130_fd_sc_hd__inv_1
xbuffer_trim4_3 trim4_3_b vss vss vdd vdd trim4_3 sky130_fd_sc_hd__inv_1
xbuffer_trim4_2 trim4_2_b vss vss vdd vdd trim4_2 sky130_fd_sc_hd__inv_1
xbuffer_trim4_1 trim4_1_b vss vss vdd vdd trim4_1 sky130_fd_sc_hd__inv_1
xbuffer_trim4_0 trim4_0_b vss vss vdd vdd trim4_0 sky130_fd_sc_hd__inv_1
xbuffer_trim3_4 trim3_4_b vss vss vdd vdd trim3_4 sky130_fd_sc_hd__inv_1
xbuffer_trim3_3 trim3_3_b vss vss vdd vdd trim3_3 sky130_fd_sc_hd__inv_1
xbuffer_trim3_2 trim3_2_b vss vss vdd vdd trim3_2 sky130_fd_sc_hd__inv_1
xbuffer_trim3_1 trim3_1_b vss vss vdd vdd trim3_1 sky130_fd_sc_hd__inv_1
xbuffer_trim3_0 trim3_0_b vss vss vdd vdd trim3_0 sky130_fd_sc_hd__inv_1
xbuffer_trim2_4 trim2_4_b vss vss vdd vdd trim2_4 sky130_fd_sc_hd__inv_1
xbuffer_trim2_3 trim2_3_b vss vss vdd vdd trim2_3 sky130_fd_sc_hd__inv_1
xbuffer_trim2_2 trim2_2_b vss vss vdd vdd trim2_2 sky130_fd_sc_hd__inv_1
xbuffer_trim2_1 trim2_1_b vss vss vdd vdd trim2_1 sky130_fd_sc_hd__inv_1
xbuffer_trim2_0 trim2_0_b vss vss vdd vdd trim2_0 sky130_fd_sc_hd__inv_1
xbuffer_trim1_4 trim1_4_b vss vss vdd vdd trim1_4 sky130_fd_sc_hd__inv_1
xbuffer_trim1_3 trim1_3_b vss vss vdd vdd trim1_3 sky130_fd_sc_hd__inv_1
xbuffer_trim1_2 trim1_2_b vss vss vdd vdd trim1_2 sky130_fd_sc_hd__inv_1
xbuffer_trim1_1 trim1_1_b vss vss vdd vdd trim1_1 sky130_fd_sc_hd__inv_1
xbuffer_trim1_0 trim1_0_b vss vss vdd vdd trim1_0 sky130_fd_sc_hd__inv_1
xbuffer_trim0_4 trim0_4_b vss vss vdd vdd trim0_4 sky130_fd_sc_hd__inv_1
xbuffer_trim0_3 trim0_3_b vss vss vdd vdd trim0_3 sky130_fd_sc_hd__inv_1
xbuffer_trim0_2 trim0_2_b vss vss vdd vdd trim0_2 sky130_fd_sc_hd__inv_1
xbuffer_trim0_1 trim0_1_b vss vss vdd vdd trim0_1 sky130_fd_sc_hd__inv_1
xbuffer_trim0_0 trim0_0_b vss vss vdd vdd trim0_0 sky130_fd_sc_hd__inv_1
xbuffer_ladder_onb ladder_on vss vss vdd vdd ladder_onb sky130_fd_sc_hd__inv_1

* references
xfine_ladder vref vcm cal f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 vdd vss fine_ladder
xfine_mux f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 fsel0 fsel1 fsel2 fsel3 fine vdd vss fine_mux
xcoarse_ladder ladder_onb vcm vref c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18
+ c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 vdd vss coarse_ladder
* the msb and comparators 1 to 3 trim on a ladder of their own
xcoarse_low ladder_onb vcm vref l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19
+ l20 l21 l22 l23 l24 l25 l26 l27 l28 l29 l30 l31 vdd vss coarse_ladder_low
xtrim0 l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 l20 l21 l22 l23 l24 l25
+ l26 l27 l28 l29 l30 l31 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 vcal0 vdd vss trim_mux
xtrim1 l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 l20 l21 l22 l23 l24 l25
+ l26 l27 l28 l29 l30 l31 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 vcal1 vdd vss trim_mux
xtrim2 l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 l20 l21 l22 l23 l24 l25
+ l26 l27 l28 l29 l30 l31 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 vcal2 vdd vss trim_mux
xtrim3 l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 l20 l21 l22 l23 l24 l25
+ l26 l27 l28 l29 l30 l31 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 vcal3 vdd vss trim_mux
xtrim4 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25
+ c26 c27 c28 c29 c30 c31 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 vcal4 vdd vss trim_mux
xtrim5 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25
+ c26 c27 c28 c29 c30 c31 trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 vcal5 vdd vss trim_mux
xtrim6 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25
+ c26 c27 c28 c29 c30 c31 trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 vcal6 vdd vss trim_mux
xtrim7 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25
+ c26 c27 c28 c29 c30 c31 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4 vcal7 vdd vss trim_mux
xtrim8 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25
+ c26 c27 c28 c29 c30 c31 trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 vcal8 vdd vss trim_mux
xtrim9 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25
+ c26 c27 c28 c29 c30 c31 trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 vcal9 vdd vss trim_mux
xtrim10 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24
+ c25 c26 c27 c28 c29 c30 c31 trim10_0 trim10_1 trim10_2 trim10_3 trim10_4 vcal10 vdd vss trim_mux
xtrim11 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24
+ c25 c26 c27 c28 c29 c30 c31 trim11_0 trim11_1 trim11_2 trim11_3 trim11_4 vcal11 vdd vss trim_mux
xtrim12 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24
+ c25 c26 c27 c28 c29 c30 c31 trim12_0 trim12_1 trim12_2 trim12_3 trim12_4 vcal12 vdd vss trim_mux
xtrim13 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24
+ c25 c26 c27 c28 c29 c30 c31 trim13_0 trim13_1 trim13_2 trim13_3 trim13_4 vcal13 vdd vss trim_mux
xtrim14 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24
+ c25 c26 c27 c28 c29 c30 c31 trim14_0 trim14_1 trim14_2 trim14_3 trim14_4 vcal14 vdd vss trim_mux
xtrim15 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24
+ c25 c26 c27 c28 c29 c30 c31 trim15_0 trim15_1 trim15_2 trim15_3 trim15_4 vcal15 vdd vss trim_mux

* comparators
xarray vinp vinn vcm fine phi_si phi_sib phi_sc phi_scb phi_r phi_rb phi_m phi_f phi_l
+ vcal0 vcal1 vcal2 vcal3 vcal4 vcal5 vcal6 vcal7 vcal8 vcal9 vcal10 vcal11 vcal12 vcal13 vcal14 vcal15
+ dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15 vdd vss cmp_array

* estimated wire loads
cwire_fine fine vss 20f
cwire_clk_seq clk_seq vss 10f
cwire_vcal0 vcal0 vss 5f
cwire_vcal1 vcal1 vss 5f
cwire_vcal2 vcal2 vss 5f
cwire_vcal3 vcal3 vss 5f
cwire_vcal4 vcal4 vss 5f
cwire_vcal5 vcal5 vss 5f
cwire_vcal6 vcal6 vss 5f
cwire_vcal7 vcal7 vss 5f
cwire_vcal8 vcal8 vss 5f
cwire_vcal9 vcal9 vss 5f
cwire_vcal10 vcal10 vss 5f
cwire_vcal11 vcal11 vss 5f
cwire_vcal12 vcal12 vss 5f
cwire_vcal13 vcal13 vss 5f
cwire_vcal14 vcal14 vss 5f
cwire_vcal15 vcal15 vss 5f
.ends gumflash
