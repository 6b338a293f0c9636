clock_gen phases against clk, calibration and power-down
* typical corner as written; signoff's header replaces the models, vdd and
* temperature for ss (res and cap high) and ff (res and cap low)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/clock_gen.spice
.param vdd=1.8

vdd vdd 0 {vdd}
vss vss 0 0
* 100 MHz, 100 ps edges: rises at 1.05 ns, falls at 6.05 ns, and so on
vclk clk 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
* cal rises at 27 ns and falls at 57 ns, en falls at 47 ns and rises at 77 ns, all while clk is low
vcal cal 0 pwl(0 0 27n 0 27.1n {vdd} 57n {vdd} 57.1n 0)
ven en 0 pwl(0 {vdd} 47n {vdd} 47.1n 0 77n 0 77.1n {vdd})

x1 clk en cal clk_seq phi_l phi_m phi_f phi_r phi_rb phi_si phi_sib phi_sc phi_scb vdd vss clock_gen

* estimated loads
cseq clk_seq 0 20f
clatch phi_l 0 68f
cmsb phi_m 0 20f
cfold phi_f 0 30f
creset phi_r 0 30f
cresetb phi_rb 0 30f
csi phi_si 0 40f
csib phi_sib 0 40f
csc phi_sc 0 40f
cscb phi_scb 0 40f

.control
set num_threads=1
* the kit's small bins warn about their own parameters at ss and ff
set ng_nomodcheck
tran 2p 90n
* conversion: falling edge of cycle 1, then the rising edge after it
meas tran clock_edge when v(clk)='vdd/2' fall=1 from=15n to=20n
meas tran clk_seq_fall when v(clk_seq)='vdd/2' fall=1 from=15n to=20n
let clk_seq_fall_ps = (clk_seq_fall-clock_edge)*1e12
meas tran phi_l_fall when v(phi_l)='vdd/2' fall=1 from=15n to=20n
let phi_l_fall_ps = (phi_l_fall-clock_edge)*1e12
meas tran phi_r_fall when v(phi_r)='vdd/2' fall=1 from=15n to=20n
let phi_r_fall_ps = (phi_r_fall-clock_edge)*1e12
meas tran phi_rb_rise when v(phi_rb)='vdd/2' rise=1 from=15n to=20n
let phi_rb_rise_ps = (phi_rb_rise-clock_edge)*1e12
meas tran phi_si_fall when v(phi_si)='vdd/2' fall=1 from=15n to=20n
let phi_si_fall_ps = (phi_si_fall-clock_edge)*1e12
meas tran phi_sib_rise when v(phi_sib)='vdd/2' rise=1 from=15n to=20n
let phi_sib_rise_ps = (phi_sib_rise-clock_edge)*1e12
meas tran phi_m_rise when v(phi_m)='vdd/2' rise=1 from=15n to=20n
let phi_m_rise_ps = (phi_m_rise-clock_edge)*1e12
meas tran phi_f_rise when v(phi_f)='vdd/2' rise=1 from=15n to=20n
let phi_f_rise_ps = (phi_f_rise-clock_edge)*1e12
print clk_seq_fall_ps phi_l_fall_ps phi_r_fall_ps phi_rb_rise_ps phi_si_fall_ps phi_sib_rise_ps phi_m_rise_ps phi_f_rise_ps
let sample_after_reset_ps = phi_si_fall_ps-phi_r_fall_ps
let sample_b_after_reset_ps = phi_sib_rise_ps-phi_r_fall_ps
let fold_after_msb_ps = phi_f_rise_ps-phi_m_rise_ps
print sample_after_reset_ps sample_b_after_reset_ps fold_after_msb_ps
meas tran clock_edge when v(clk)='vdd/2' rise=1 from=20n to=25n
meas tran clk_seq_rise when v(clk_seq)='vdd/2' rise=1 from=20n to=25n
let clk_seq_rise_ps = (clk_seq_rise-clock_edge)*1e12
meas tran phi_l_rise when v(phi_l)='vdd/2' rise=1 from=20n to=25n
let phi_l_rise_ps = (phi_l_rise-clock_edge)*1e12
meas tran phi_m_fall when v(phi_m)='vdd/2' fall=1 from=20n to=25n
let phi_m_fall_ps = (phi_m_fall-clock_edge)*1e12
meas tran phi_f_fall when v(phi_f)='vdd/2' fall=1 from=20n to=25n
let phi_f_fall_ps = (phi_f_fall-clock_edge)*1e12
meas tran phi_r_rise when v(phi_r)='vdd/2' rise=1 from=20n to=25n
let phi_r_rise_ps = (phi_r_rise-clock_edge)*1e12
meas tran phi_rb_fall when v(phi_rb)='vdd/2' fall=1 from=20n to=25n
let phi_rb_fall_ps = (phi_rb_fall-clock_edge)*1e12
meas tran phi_si_rise when v(phi_si)='vdd/2' rise=1 from=20n to=25n
let phi_si_rise_ps = (phi_si_rise-clock_edge)*1e12
meas tran phi_sib_fall when v(phi_sib)='vdd/2' fall=1 from=20n to=25n
let phi_sib_fall_ps = (phi_sib_fall-clock_edge)*1e12
print clk_seq_rise_ps phi_l_rise_ps phi_m_fall_ps phi_f_fall_ps phi_r_rise_ps phi_rb_fall_ps phi_si_rise_ps phi_sib_fall_ps
let fold_after_latch_ps = phi_f_fall_ps-phi_l_rise_ps
let reset_after_fold_ps = phi_r_rise_ps-phi_f_fall_ps
let sample_after_fold_ps = phi_si_rise_ps-phi_f_fall_ps
print fold_after_latch_ps reset_after_fold_ps sample_after_fold_ps
* calibration: reference switches take the phase, input switches stay open
meas tran clock_edge when v(clk)='vdd/2' fall=1 from=35n to=40n
meas tran phi_sc_fall when v(phi_sc)='vdd/2' fall=1 from=35n to=40n
let phi_sc_fall_ps = (phi_sc_fall-clock_edge)*1e12
meas tran phi_scb_rise when v(phi_scb)='vdd/2' rise=1 from=35n to=40n
let phi_scb_rise_ps = (phi_scb_rise-clock_edge)*1e12
print phi_sc_fall_ps phi_scb_rise_ps
meas tran clock_edge when v(clk)='vdd/2' rise=1 from=40n to=45n
meas tran phi_sc_rise when v(phi_sc)='vdd/2' rise=1 from=40n to=45n
let phi_sc_rise_ps = (phi_sc_rise-clock_edge)*1e12
meas tran phi_scb_fall when v(phi_scb)='vdd/2' fall=1 from=40n to=45n
let phi_scb_fall_ps = (phi_scb_fall-clock_edge)*1e12
print phi_sc_rise_ps phi_scb_fall_ps
meas tran phi_si_cal_max_v max v(phi_si) from=31n to=46n
meas tran phi_sc_conversion_max_v max v(phi_sc) from=1n to=26n
* power-down: clk keeps running at the pin
meas tran powerdown_clk_seq_max_v max v(clk_seq) from=52n to=76n
meas tran powerdown_phi_l_max_v max v(phi_l) from=52n to=76n
meas tran powerdown_phi_m_max_v max v(phi_m) from=52n to=76n
meas tran powerdown_phi_f_max_v max v(phi_f) from=52n to=76n
meas tran powerdown_phi_r_max_v max v(phi_r) from=52n to=76n
meas tran powerdown_phi_si_max_v max v(phi_si) from=52n to=76n
meas tran powerdown_phi_sc_max_v max v(phi_sc) from=52n to=76n
meas tran powerdown_phi_rb_min_v min v(phi_rb) from=52n to=76n
meas tran powerdown_phi_sib_min_v min v(phi_sib) from=52n to=76n
meas tran powerdown_phi_scb_min_v min v(phi_scb) from=52n to=76n
print phi_si_cal_max_v phi_sc_conversion_max_v powerdown_clk_seq_max_v powerdown_phi_l_max_v powerdown_phi_m_max_v powerdown_phi_f_max_v powerdown_phi_r_max_v powerdown_phi_si_max_v powerdown_phi_sc_max_v powerdown_phi_rb_min_v powerdown_phi_sib_min_v powerdown_phi_scb_min_v
* wake: en rises while clk is low, first rising edge at 81 ns
meas tran wake_clock when v(clk)='vdd/2' rise=1 from=80n to=82n
meas tran wake_phi_l when v(phi_l)='vdd/2' rise=1 from=80n to=84n
let wake_phi_l_ps = (wake_phi_l-wake_clock)*1e12
print wake_phi_l_ps
.endc
.end
