fine reference path settling on Cs1 after a fine tap change
* typical corner as written; for ss and ff swap the corner files, vdd and
* temperature as in signoff's header
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/fine_ladder.spice
.include build/xschem/fine_mux.spice
.include spice/frontend.spice
.param vdd=1.8

vdd vdd 0 {vdd}
vss vss 0 0

* bench sources with their 50 ohm, ladder on from the start
vcm_source vcm_ideal 0 {vdd/2}
rcm vcm_ideal vcm 50
vref_source vref_ideal 0 {vdd/2+0.25}
rref vref_ideal vref 50
x1 vref vcm vdd t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss fine_ladder

* fine select from the kit inverters that buffer the sequencer, changing
* at the falling edges of clk at 65, 125 and 185 ns: taps 0, 1, 14, 15
vfsel0 fsel0_b 0 pwl(0n {vdd} 15.1n {vdd}
+ 15.2n {vdd} 25.1n {vdd}
+ 25.200000000000003n {vdd} 35.1n {vdd}
+ 35.2n {vdd} 45.1n {vdd}
+ 45.2n {vdd} 55.1n {vdd}
+ 55.2n {vdd} 65.1n {vdd}
+ 65.19999999999999n 0 75.1n 0
+ 75.19999999999999n 0 85.1n 0
+ 85.19999999999999n 0 95.1n 0
+ 95.19999999999999n 0 105.1n 0
+ 105.19999999999999n 0 115.1n 0
+ 115.19999999999999n 0 125.1n 0
+ 125.19999999999999n {vdd} 135.1n {vdd}
+ 135.2n {vdd} 145.1n {vdd}
+ 145.2n {vdd} 155.1n {vdd}
+ 155.2n {vdd} 165.1n {vdd}
+ 165.2n {vdd} 175.1n {vdd}
+ 175.2n {vdd} 185.1n {vdd}
+ 185.2n 0 195.1n 0
+ 195.2n 0 205.1n 0
+ 205.2n 0 215.1n 0
+ 215.2n 0 225.1n 0
+ 225.2n 0 235.1n 0
+ 235.2n 0 245.1n 0)
vfsel1 fsel1_b 0 pwl(0n {vdd} 15.1n {vdd}
+ 15.2n {vdd} 25.1n {vdd}
+ 25.200000000000003n {vdd} 35.1n {vdd}
+ 35.2n {vdd} 45.1n {vdd}
+ 45.2n {vdd} 55.1n {vdd}
+ 55.2n {vdd} 65.1n {vdd}
+ 65.19999999999999n {vdd} 75.1n {vdd}
+ 75.19999999999999n {vdd} 85.1n {vdd}
+ 85.19999999999999n {vdd} 95.1n {vdd}
+ 95.19999999999999n {vdd} 105.1n {vdd}
+ 105.19999999999999n {vdd} 115.1n {vdd}
+ 115.19999999999999n {vdd} 125.1n {vdd}
+ 125.19999999999999n 0 135.1n 0
+ 135.2n 0 145.1n 0
+ 145.2n 0 155.1n 0
+ 155.2n 0 165.1n 0
+ 165.2n 0 175.1n 0
+ 175.2n 0 185.1n 0
+ 185.2n 0 195.1n 0
+ 195.2n 0 205.1n 0
+ 205.2n 0 215.1n 0
+ 215.2n 0 225.1n 0
+ 225.2n 0 235.1n 0
+ 235.2n 0 245.1n 0)
vfsel2 fsel2_b 0 pwl(0n {vdd} 15.1n {vdd}
+ 15.2n {vdd} 25.1n {vdd}
+ 25.200000000000003n {vdd} 35.1n {vdd}
+ 35.2n {vdd} 45.1n {vdd}
+ 45.2n {vdd} 55.1n {vdd}
+ 55.2n {vdd} 65.1n {vdd}
+ 65.19999999999999n {vdd} 75.1n {vdd}
+ 75.19999999999999n {vdd} 85.1n {vdd}
+ 85.19999999999999n {vdd} 95.1n {vdd}
+ 95.19999999999999n {vdd} 105.1n {vdd}
+ 105.19999999999999n {vdd} 115.1n {vdd}
+ 115.19999999999999n {vdd} 125.1n {vdd}
+ 125.19999999999999n 0 135.1n 0
+ 135.2n 0 145.1n 0
+ 145.2n 0 155.1n 0
+ 155.2n 0 165.1n 0
+ 165.2n 0 175.1n 0
+ 175.2n 0 185.1n 0
+ 185.2n 0 195.1n 0
+ 195.2n 0 205.1n 0
+ 205.2n 0 215.1n 0
+ 215.2n 0 225.1n 0
+ 225.2n 0 235.1n 0
+ 235.2n 0 245.1n 0)
vfsel3 fsel3_b 0 pwl(0n {vdd} 15.1n {vdd}
+ 15.2n {vdd} 25.1n {vdd}
+ 25.200000000000003n {vdd} 35.1n {vdd}
+ 35.2n {vdd} 45.1n {vdd}
+ 45.2n {vdd} 55.1n {vdd}
+ 55.2n {vdd} 65.1n {vdd}
+ 65.19999999999999n {vdd} 75.1n {vdd}
+ 75.19999999999999n {vdd} 85.1n {vdd}
+ 85.19999999999999n {vdd} 95.1n {vdd}
+ 95.19999999999999n {vdd} 105.1n {vdd}
+ 105.19999999999999n {vdd} 115.1n {vdd}
+ 115.19999999999999n {vdd} 125.1n {vdd}
+ 125.19999999999999n 0 135.1n 0
+ 135.2n 0 145.1n 0
+ 145.2n 0 155.1n 0
+ 155.2n 0 165.1n 0
+ 165.2n 0 175.1n 0
+ 175.2n 0 185.1n 0
+ 185.2n 0 195.1n 0
+ 195.2n 0 205.1n 0
+ 205.2n 0 215.1n 0
+ 215.2n 0 225.1n 0
+ 225.2n 0 235.1n 0
+ 235.2n 0 245.1n 0)
xbuffer0 fsel0_b vss vss vdd vdd fsel0 sky130_fd_sc_hd__inv_1
xbuffer1 fsel1_b vss vss vdd vdd fsel1 sky130_fd_sc_hd__inv_1
xbuffer2 fsel2_b vss vss vdd vdd fsel2 sky130_fd_sc_hd__inv_1
xbuffer3 fsel3_b vss vss vdd vdd fsel3 sky130_fd_sc_hd__inv_1
x2 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 fsel0 fsel1 fsel2 fsel3 fine vdd vss fine_mux
cwire_fine fine vss 20f

* phases as clock_gen makes them: clk high from 0.4 ns into each 10 ns cycle
vclk_s clock_s 0 pulse(0 {vdd} 0.4n 100p 100p 4.7n 10n)
vclk_r clock_r 0 pulse(0 {vdd} 0.4n 100p 100p 4.5n 10n)
vclk_f clock_f 0 pulse(0 {vdd} 6n 100p 100p 4.1n 10n)
xbuffer_s clock_s vss vss vdd vdd phi_s sky130_fd_sc_hd__clkbuf_4
xinverter_s phi_s vss vss vdd vdd phi_sb sky130_fd_sc_hd__clkinv_4
xbuffer_r clock_r vss vss vdd vdd phi_r sky130_fd_sc_hd__clkbuf_4
xinverter_r phi_r vss vss vdd vdd phi_rb sky130_fd_sc_hd__clkinv_4
xbuffer_f clock_f vss vss vdd vdd phi_f sky130_fd_sc_hd__clkbuf_4
xinverter_f phi_f vss vss vdd vdd phi_fb sky130_fd_sc_hd__clkinv_4

* reference sampling switch onto Cs1, then the fold onto the bus, which the
* reset switch returns to vcm while clk is high; Cs1 starts each tracking
* phase about 10% of its distance from vcm off its tap
xsample fine cs1 phi_s phi_sb vdd vss sample_switch
xcs1 cs1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xfold cs1 bus phi_f phi_fb vdd vss fold_switch
xreset bus vcm phi_r phi_rb vdd vss reset_switch
* estimate: fifteen comparator gates, the other switches and the bus wire, from g of 0.87 to 0.90
cbus bus vss 130f

.control
set num_threads=1
set ngbehavior=hsa
* the kit's small bins warn about their own parameters at ss and ff
set ng_nomodcheck
tran 10p 240n 0 10p
meas tran supply find v(vdd) at=1n
let mid = supply/2
* samples 8 and 12 are the first and the last on tap 1 after one tracking
* phase, 20 and 24 on tap 15
foreach edge 8 12 20 24
  meas tran instant when v(phi_s)=$&mid fall=$edge
  let after = instant+0.2n
  meas tran held find v(cs1) at=$&after
  set held{$edge} = "$&held"
end
meas tran tap1 find v(t1) at=119n
meas tran tap15 find v(t15) at=239n
let first_error_tap1_mv = 1000*abs($held8 - $held12)
let first_error_tap15_mv = 1000*abs($held20 - $held24)
let first_sample_error_mv = max(first_error_tap1_mv, first_error_tap15_mv)
let held_error_tap1_mv = 1000*($held12 - tap1)
let held_error_tap15_mv = 1000*($held24 - tap15)
print first_error_tap1_mv first_error_tap15_mv first_sample_error_mv
print held_error_tap1_mv held_error_tap15_mv
rusage all
.endc
.end
