sequencer cosimulation smoke test

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd vdd 0 1.8
vclk clk 0 pulse(0 1.8 0 100p 100p 4.9n 10n)
* en moves while clk is low, and drops for 100 ns to show wake on retained trims
vrst rst_n 0 pwl(0 0 17n 0 17.1n 1.8)
ven en 0 pwl(0 0 27n 0 27.1n 1.8 1357n 1.8 1357.1n 0 1457n 0 1457.1n 1.8)

* clock gate as in clock_gen
xgate clk en 0 0 vdd vdd gclk sky130_fd_sc_hd__and2_1

abridge [gclk rst_n en] [clk_d rst_n_d en_d] to_digital
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p)

* the shim numbers bits from the top, so both vectors run from the highest bit down
acosim [dec15 dec14 dec13 dec12 dec11 dec10 dec9 dec8 dec7 dec6 dec5 dec4 dec3 dec2 dec1 dec0 en_d rst_n_d clk_d]
+ [calibrated_d valid_d code4 code3 code2 code1 code0 ladder_on_d cal_d fsel3 fsel2 fsel1 fsel0
+ t15_4 t15_3 t15_2 t15_1 t15_0 t14_4 t14_3 t14_2 t14_1 t14_0 t13_4 t13_3 t13_2 t13_1 t13_0 t12_4
+ t12_3 t12_2 t12_1 t12_0 t11_4 t11_3 t11_2 t11_1 t11_0 t10_4 t10_3 t10_2 t10_1 t10_0 t9_4 t9_3 t9_2
+ t9_1 t9_0 t8_4 t8_3 t8_2 t8_1 t8_0 t7_4 t7_3 t7_2 t7_1 t7_0 t6_4 t6_3 t6_2 t6_1 t6_0 t5_4 t5_3
+ t5_2 t5_1 t5_0 t4_4 t4_3 t4_2 t4_1 t4_0 t3_4 t3_3 t3_2 t3_1 t3_0 t2_4 t2_3 t2_2 t2_1 t2_0 t1_4
+ t1_3 t1_2 t1_1 t1_0 t0_4 t0_3 t0_2 t0_1 t0_0] sequencer
.model sequencer d_cosim simulation="build/cosim/sequencer.so" delay=100p

* stand-in comparators, dec[k] high while trim[k] is above its target code
* targets 17 10 28 0 16 23 6 19 14 31 0 24 13 21 4 16, tables indexed by trim code
acomparator0 [t0_0 t0_1 t0_2 t0_3 t0_4] dec0 target0
acomparator1 [t1_0 t1_1 t1_2 t1_3 t1_4] dec1 target1
acomparator2 [t2_0 t2_1 t2_2 t2_3 t2_4] dec2 target2
acomparator3 [t3_0 t3_1 t3_2 t3_3 t3_4] dec3 target3
acomparator4 [t4_0 t4_1 t4_2 t4_3 t4_4] dec4 target4
acomparator5 [t5_0 t5_1 t5_2 t5_3 t5_4] dec5 target5
acomparator6 [t6_0 t6_1 t6_2 t6_3 t6_4] dec6 target6
acomparator7 [t7_0 t7_1 t7_2 t7_3 t7_4] dec7 target7
acomparator8 [t8_0 t8_1 t8_2 t8_3 t8_4] dec8 target8
acomparator9 [t9_0 t9_1 t9_2 t9_3 t9_4] dec9 target9
acomparator10 [t10_0 t10_1 t10_2 t10_3 t10_4] dec10 target10
acomparator11 [t11_0 t11_1 t11_2 t11_3 t11_4] dec11 target11
acomparator12 [t12_0 t12_1 t12_2 t12_3 t12_4] dec12 target12
acomparator13 [t13_0 t13_1 t13_2 t13_3 t13_4] dec13 target13
acomparator14 [t14_0 t14_1 t14_2 t14_3 t14_4] dec14 target14
acomparator15 [t15_0 t15_1 t15_2 t15_3 t15_4] dec15 target15
.model target0 d_lut(rise_delay=100p fall_delay=100p table_values="00000000000000000011111111111111")
.model target1 d_lut(rise_delay=100p fall_delay=100p table_values="00000000000111111111111111111111")
.model target2 d_lut(rise_delay=100p fall_delay=100p table_values="00000000000000000000000000000111")
.model target3 d_lut(rise_delay=100p fall_delay=100p table_values="01111111111111111111111111111111")
.model target4 d_lut(rise_delay=100p fall_delay=100p table_values="00000000000000000111111111111111")
.model target5 d_lut(rise_delay=100p fall_delay=100p table_values="00000000000000000000000011111111")
.model target6 d_lut(rise_delay=100p fall_delay=100p table_values="00000001111111111111111111111111")
.model target7 d_lut(rise_delay=100p fall_delay=100p table_values="00000000000000000000111111111111")
.model target8 d_lut(rise_delay=100p fall_delay=100p table_values="00000000000000011111111111111111")
.model target9 d_lut(rise_delay=100p fall_delay=100p table_values="00000000000000000000000000000000")
.model target10 d_lut(rise_delay=100p fall_delay=100p table_values="01111111111111111111111111111111")
.model target11 d_lut(rise_delay=100p fall_delay=100p table_values="00000000000000000000000001111111")
.model target12 d_lut(rise_delay=100p fall_delay=100p table_values="00000000000000111111111111111111")
.model target13 d_lut(rise_delay=100p fall_delay=100p table_values="00000000000000000000001111111111")
.model target14 d_lut(rise_delay=100p fall_delay=100p table_values="00000111111111111111111111111111")
.model target15 d_lut(rise_delay=100p fall_delay=100p table_values="00000000000000000111111111111111")

* outputs reach the analog side through kit inverters
aout [valid_d cal_d t0_0 t0_1 t0_2 t0_3 t0_4 t2_0 t2_1 t2_2 t2_3 t2_4 t15_0 t15_1 t15_2 t15_3 t15_4]
+ [valid_a cal_a t0_0_a t0_1_a t0_2_a t0_3_a t0_4_a t2_0_a t2_1_a t2_2_a t2_3_a t2_4_a t15_0_a t15_1_a t15_2_a t15_3_a t15_4_a] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=100p t_fall=100p)
xinv_valid valid_a 0 0 vdd vdd valid_b sky130_fd_sc_hd__inv_1
xinv_cal cal_a 0 0 vdd vdd cal_b sky130_fd_sc_hd__inv_1
xinv_t0_0 t0_0_a 0 0 vdd vdd t0_0_b sky130_fd_sc_hd__inv_1
xinv_t0_1 t0_1_a 0 0 vdd vdd t0_1_b sky130_fd_sc_hd__inv_1
xinv_t0_2 t0_2_a 0 0 vdd vdd t0_2_b sky130_fd_sc_hd__inv_1
xinv_t0_3 t0_3_a 0 0 vdd vdd t0_3_b sky130_fd_sc_hd__inv_1
xinv_t0_4 t0_4_a 0 0 vdd vdd t0_4_b sky130_fd_sc_hd__inv_1
xinv_t2_0 t2_0_a 0 0 vdd vdd t2_0_b sky130_fd_sc_hd__inv_1
xinv_t2_1 t2_1_a 0 0 vdd vdd t2_1_b sky130_fd_sc_hd__inv_1
xinv_t2_2 t2_2_a 0 0 vdd vdd t2_2_b sky130_fd_sc_hd__inv_1
xinv_t2_3 t2_3_a 0 0 vdd vdd t2_3_b sky130_fd_sc_hd__inv_1
xinv_t2_4 t2_4_a 0 0 vdd vdd t2_4_b sky130_fd_sc_hd__inv_1
xinv_t15_0 t15_0_a 0 0 vdd vdd t15_0_b sky130_fd_sc_hd__inv_1
xinv_t15_1 t15_1_a 0 0 vdd vdd t15_1_b sky130_fd_sc_hd__inv_1
xinv_t15_2 t15_2_a 0 0 vdd vdd t15_2_b sky130_fd_sc_hd__inv_1
xinv_t15_3 t15_3_a 0 0 vdd vdd t15_3_b sky130_fd_sc_hd__inv_1
xinv_t15_4 t15_4_a 0 0 vdd vdd t15_4_b sky130_fd_sc_hd__inv_1

.option noinit

.control
set num_threads=1
set rndseed=1
tran 20p 1.6u
meas tran t_first when v(gclk)=0.9 fall=1
meas tran t_cal_end when v(cal_b)=0.9 rise=1
meas tran t_valid when v(valid_b)=0.9 fall=1
meas tran t_wake when v(gclk)=0.9 fall=1 td=1.45u
meas tran t_wake_valid when v(valid_b)=0.9 fall=1 td=1.45u
let search_cycles = floor((t_cal_end - t_first) / 10n + 0.5)
let calibration_cycles = floor((t_valid - t_first) / 10n + 0.5)
let wake_cycles = floor((t_wake_valid - t_wake) / 10n + 0.5)
let last = length(time) - 1
let trim0 = 1 * (v(t0_0_b)[last] lt 0.9) + 2 * (v(t0_1_b)[last] lt 0.9) + 4 * (v(t0_2_b)[last] lt 0.9) + 8 * (v(t0_3_b)[last] lt 0.9) + 16 * (v(t0_4_b)[last] lt 0.9)
let trim2 = 1 * (v(t2_0_b)[last] lt 0.9) + 2 * (v(t2_1_b)[last] lt 0.9) + 4 * (v(t2_2_b)[last] lt 0.9) + 8 * (v(t2_3_b)[last] lt 0.9) + 16 * (v(t2_4_b)[last] lt 0.9)
let trim15 = 1 * (v(t15_0_b)[last] lt 0.9) + 2 * (v(t15_1_b)[last] lt 0.9) + 4 * (v(t15_2_b)[last] lt 0.9) + 8 * (v(t15_3_b)[last] lt 0.9) + 16 * (v(t15_4_b)[last] lt 0.9)
echo cal falls $&search_cycles cycles after the first falling edge (expected 120)
echo valid rises $&calibration_cycles cycles after the first falling edge (expected 124)
echo valid rises $&wake_cycles cycles after wake (expected 8)
echo trim 0 is $&trim0 (expected 17)
echo trim 2 is $&trim2 (expected 28)
echo trim 15 is $&trim15 (expected 16)
.endc

.end
