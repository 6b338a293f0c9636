fine_ladder operating point, taps against vcm
* typical corner as written; signoff's header replaces the models, vdd and
* temperature for ss (res and cap high) and ff (res and cap low)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/fine_ladder.spice
.param vdd=1.8

* bench sources with their 50 ohm
vdd vdd 0 {vdd}
vss vss 0 0
vcm_source vcm_ideal 0 {vdd/2}
rcm vcm_ideal vcm 50
vref_source vref_ideal 0 {vdd/2+0.25}
rref vref_ideal vref 50
von on 0 {vdd}

x1 vref vcm on t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss fine_ladder

.control
set num_threads=1
* the kit's small bins warn about their own parameters at ss and ff
set ng_nomodcheck
op
let ladder_ua = -1e6*i(vref_source)
let vcm_pin_on_ua = -1e6*i(vcm_source)
let unit_mv = 1000*(v(x1.ladder_top)-v(vcm))/80
let switch_ohm = (v(vref)-v(x1.ladder_top))/(ladder_ua*1e-6)
let return_switch_ohm = v(x1.return_bottom)/(ladder_ua*1e-6)
let scale_error_pct = 100*(unit_mv/3.125-1)
let tap0_mv = 1000*(v(t0)-v(vcm))
print ladder_ua vcm_pin_on_ua unit_mv scale_error_pct switch_ohm return_switch_ohm tap0_mv
let k = 1
while k le 15
  let tap = 1000*(v(t{$&k})-v(vcm))
  echo "tap{$&k}_mv = $&tap"
  let k = k+1
end
alter von dc=0
op
let vcm_pin_off_ua = -1e6*i(vcm_source)
let ladder_off_ua = -1e6*i(vref_source)
let spread = abs(v(t0)-v(vcm))
let k = 1
while k le 15
  let spread = max(spread, abs(v(t{$&k})-v(vcm)))
  let k = k+1
end
let tap_off_uv = 1e6*spread
print vcm_pin_off_ua ladder_off_ua tap_off_uv
.endc
.end
