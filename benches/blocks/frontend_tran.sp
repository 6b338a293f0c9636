frontend sampling, fold and reset transient

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/frontend.spice

.param vdd=1.8
.param vcm={vdd/2}

vdd vdd 0 {vdd}

* phases as clock_gen makes them, first track phase from 10.4 ns
vclk_s clock_s 0 pulse(0 {vdd} 10.4n 100p 100p 4.7n 10n)
vclk_r clock_r 0 pulse(0 {vdd} 10.4n 100p 100p 4.5n 10n)
vclk_f clock_f 0 pulse(0 {vdd} 16n 100p 100p 4.1n 10n)
xbuffer_s clock_s 0 0 vdd vdd phi_s sky130_fd_sc_hd__clkbuf_4
xinverter_s phi_s 0 0 vdd vdd phi_sb sky130_fd_sc_hd__clkinv_4
* a second pair, so that each pair drives two sampling switches as in the array
xbuffer_c clock_s 0 0 vdd vdd phi_c sky130_fd_sc_hd__clkbuf_4
xinverter_c phi_c 0 0 vdd vdd phi_cb sky130_fd_sc_hd__clkinv_4
xbuffer_r clock_r 0 0 vdd vdd phi_r sky130_fd_sc_hd__clkbuf_4
xinverter_r phi_r 0 0 vdd vdd phi_rb sky130_fd_sc_hd__clkinv_4
xbuffer_f clock_f 0 0 vdd vdd phi_f sky130_fd_sc_hd__clkbuf_4
xinverter_f phi_f 0 0 vdd vdd phi_fb sky130_fd_sc_hd__clkinv_4

* 46.875 MHz is 15 cycles in 32 samples
vsine sine 0 sin({vcm} 0.25 46.875meg)
rsine sine input 50
xsample input held phi_s phi_sb vdd 0 sample_switch
xcs held 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

vcm vcm_source 0 {vcm}
rcm_mid vcm_source vcm_mid 50
rcm_near vcm_source vcm_near 50
rcm_plus vcm_source vcm_plus 50

* buses with Cs at vcm, vcm + 0.1 V and vcm + 0.25 V, the fold switch being weakest near the second
vlevel_mid level_mid 0 {vcm}
vlevel_near level_near 0 {vcm+0.1}
vlevel_plus level_plus 0 {vcm+0.25}
rlevel_mid level_mid input_mid 50
rlevel_near level_near input_near 50
rlevel_plus level_plus input_plus 50
xsample_mid input_mid cs_mid phi_s phi_sb vdd 0 sample_switch
xsample_near input_near cs_near phi_c phi_cb vdd 0 sample_switch
xsample_plus input_plus cs_plus phi_c phi_cb vdd 0 sample_switch
xcs_mid cs_mid 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcs_near cs_near 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcs_plus cs_plus 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xfold_mid cs_mid bus_mid phi_f phi_fb vdd 0 fold_switch
xfold_near cs_near bus_near phi_f phi_fb vdd 0 fold_switch
xfold_plus cs_plus bus_plus phi_f phi_fb vdd 0 fold_switch
* the other capacitor's fold switch, open
xother_mid vcm_mid bus_mid 0 vdd vdd 0 fold_switch
xother_near vcm_near bus_near 0 vdd vdd 0 fold_switch
xother_plus vcm_plus bus_plus 0 vdd vdd 0 fold_switch
xreset_mid bus_mid vcm_mid phi_r phi_rb vdd 0 reset_switch
xreset_near bus_near vcm_near phi_r phi_rb vdd 0 reset_switch
xreset_plus bus_plus vcm_plus phi_r phi_rb vdd 0 reset_switch
* estimate: fifteen comparator gates and the bus wire
cbus_mid bus_mid 0 50f
cbus_near bus_near 0 50f
cbus_plus bus_plus 0 50f

.control
set num_threads=1
tran 5p 200n 0 5p
meas tran supply find v(vdd) at=1n
let mid = supply / 2
let cs = @c.xcs.c1[capacitance]
let cs_pf = 1e12 * cs
print cs_pf

* tracking error at the falling edges of phi_s 3 to 18
let error = vector(16)
let slope = vector(16)
let k = 0
while k < 16
  let edge = k + 3
  meas tran instant when v(phi_s)=$&mid fall=$&edge
  let later = instant + 2n
  meas tran source_value find v(sine) at=$&instant
  meas tran held_value find v(held) at=$&later
  let error[k] = held_value - source_value
  let slope[k] = 0.25 * 2 * pi * 46.875e6 * cos(2 * pi * 46.875e6 * instant)
  let millivolts = 1000 * error[k]
  echo sample $&edge held minus source $&millivolts mV
  let k = k + 1
end
let sample_error_max = vecmax(abs(error))
* a fixed pedestal calibrates out through the twin switch, and a fixed delay only moves the sampling instant
let slope_mean = mean(slope)
let error_mean = mean(error)
let delay = -mean((slope - slope_mean) * (error - error_mean)) / mean((slope - slope_mean) ^ 2)
let pedestal = error_mean + delay * slope_mean
let residual = error - pedestal + delay * slope
let sample_delay_ps = 1e12 * delay
let sample_pedestal_mv = 1000 * pedestal
let sample_residual_max = vecmax(abs(residual))
print sample_error_max sample_delay_ps sample_pedestal_mv sample_residual_max

* largest voltage on each bootstrap device, among drain, gate and source and from each to the body
define pair(a, b) vecmax(abs(a - b))
define channel(d, g, s) max(max(pair(d, g), pair(g, s)), pair(d, s))
define body(d, g, s, b) max(max(pair(d, b), pair(g, b)), pair(s, b))
let ground = 0
let boost = v(xsample.boost)
let top = v(xsample.top)
let bottom = v(xsample.bottom)
let control = v(xsample.control)
let middle = v(xsample.middle)
let hold = v(xsample.hold)
let plates_capacitor = pair(top, bottom)
let channel_nmos = channel(v(input), boost, v(held))
let channel_pmos = channel(v(input), v(phi_sb), v(held))
let channel_charge = channel(v(vdd), boost, top)
let channel_ground = channel(bottom, hold, ground)
let channel_input = channel(v(input), boost, bottom)
let channel_connect = channel(top, control, boost)
let channel_release = channel(top, boost, control)
let channel_enable = channel(control, v(phi_s), bottom)
let channel_follow = channel(control, boost, bottom)
let channel_cascode = channel(boost, v(vdd), middle)
let channel_discharge = channel(middle, v(phi_sb), ground)
let channel_hold_p = channel(hold, v(phi_s), v(vdd))
let channel_hold_n = channel(hold, middle, ground)
let channel_hold_f = channel(v(vdd), v(phi_sb), hold)
let body_nmos = body(v(input), boost, v(held), ground)
let body_pmos = body(v(input), v(phi_sb), v(held), v(vdd))
let body_charge = body(v(vdd), boost, top, top)
let body_ground = body(bottom, hold, ground, ground)
let body_input = body(v(input), boost, bottom, ground)
let body_connect = body(top, control, boost, top)
let body_release = body(top, boost, control, top)
let body_enable = body(control, v(phi_s), bottom, ground)
let body_follow = body(control, boost, bottom, ground)
let body_cascode = body(boost, v(vdd), middle, ground)
let body_discharge = body(middle, v(phi_sb), ground, ground)
let body_hold_p = body(hold, v(phi_s), v(vdd), v(vdd))
let body_hold_n = body(hold, middle, ground, ground)
let body_hold_f = body(v(vdd), v(phi_sb), hold, ground)
print plates_capacitor channel_nmos channel_pmos channel_charge channel_ground channel_input channel_connect
print channel_release channel_enable channel_follow channel_cascode channel_discharge channel_hold_p channel_hold_n channel_hold_f
print body_nmos body_pmos body_charge body_ground body_input body_connect body_release
print body_enable body_follow body_cascode body_discharge body_hold_p body_hold_n body_hold_f
let channel_max = plates_capacitor
let body_max = 0
foreach device nmos pmos charge ground input connect release enable follow cascode discharge hold_p hold_n hold_f
  let channel_max = max(channel_max, channel_$device)
  let body_max = max(body_max, body_$device)
end
print channel_max body_max

* fold settling in the cycle whose clock falls at 105 ns, then the bus reset at 110 ns
meas tran fold_on when v(phi_f)=$&mid rise=10
meas tran fold_off when v(phi_f)=$&mid fall=10
meas tran reset_on when v(phi_r)=$&mid rise=11
let before_off = fold_off - 300p
meas tran shared_mid find v(bus_mid) at=$&before_off
meas tran shared_near find v(bus_near) at=$&before_off
meas tran shared_plus find v(bus_plus) at=$&before_off
meas tran sampled_mid find v(cs_mid) at=$&fold_on
meas tran sampled_plus find v(cs_plus) at=$&fold_on
let band_mid = abs(v(bus_mid) - shared_mid)
let band_near = abs(v(bus_near) - shared_near)
let band_plus = abs(v(bus_plus) - shared_plus)
meas tran settled_mid when band_mid=0.1m fall=last from=$&fold_on to=$&before_off
meas tran settled_near when band_near=0.1m fall=last from=$&fold_on to=$&before_off
meas tran settled_plus when band_plus=0.1m fall=last from=$&fold_on to=$&before_off
let fold_settle_ns_mid = 1e9 * (settled_mid - fold_on)
let fold_settle_ns_near = 1e9 * (settled_near - fold_on)
let fold_settle_ns_plus = 1e9 * (settled_plus - fold_on)
let charge_sharing_gain = (shared_plus - shared_mid) / (sampled_plus - sampled_mid)
* everything on the bus but Cs, the switches included
let bus_ff = 1e15 * cs * (1 / charge_sharing_gain - 1)
* less the 50 fF estimate
let switches_ff = bus_ff - 50
print fold_settle_ns_mid fold_settle_ns_near fold_settle_ns_plus charge_sharing_gain bus_ff switches_ff
let reset_end = reset_on + 4.4n
let reset_band_mid = abs(v(bus_mid) - v(vcm_mid))
let reset_band_near = abs(v(bus_near) - v(vcm_near))
let reset_band_plus = abs(v(bus_plus) - v(vcm_plus))
meas tran cleared_mid when reset_band_mid=0.1m fall=last from=$&reset_on to=$&reset_end
meas tran cleared_near when reset_band_near=0.1m fall=last from=$&reset_on to=$&reset_end
meas tran cleared_plus when reset_band_plus=0.1m fall=last from=$&reset_on to=$&reset_end
let reset_settle_ns_mid = 1e9 * (cleared_mid - reset_on)
let reset_settle_ns_near = 1e9 * (cleared_near - reset_on)
let reset_settle_ns_plus = 1e9 * (cleared_plus - reset_on)
print reset_settle_ns_mid reset_settle_ns_near reset_settle_ns_plus
.endc

.end
