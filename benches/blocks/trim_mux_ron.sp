trim_mux on-resistance and settling after a select change
* typical corner as written; signoff's header replaces the models, vdd and
* temperature for ss (res and cap high) and ff (res and cap low)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/trim_mux.spice
.param vdd=1.8
.param vtap=0.45 code=0 iout=0
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0
.param start=0 finish=31
.param from0={floor(start/1)-2*floor(start/2)} to0={floor(finish/1)-2*floor(finish/2)}
.param from1={floor(start/2)-2*floor(start/4)} to1={floor(finish/2)-2*floor(finish/4)}
.param from2={floor(start/4)-2*floor(start/8)} to2={floor(finish/4)-2*floor(finish/8)}
.param from3={floor(start/8)-2*floor(start/16)} to3={floor(finish/8)-2*floor(finish/16)}
.param from4={floor(start/16)-2*floor(start/32)} to4={floor(finish/16)-2*floor(finish/32)}

vdd vdd 0 {vdd}
vss vss 0 0

* on-resistance: every tap at vtap, all selects equal (code 0 or 31)
vtaps tap 0 {vtap}
vselect all_selects 0 {code*vdd}
iout alone 0 {iout}
x1 tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap
+ tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap
+ all_selects all_selects all_selects all_selects all_selects alone vdd vss trim_mux

* selection and settling: taps evenly over the window, each select from a kit
* inverter as at the top level, 5 fF on vcal. Settling counts from the edge at
* the kit inverters' inputs. The dc values set the code of an
* operating point, the transient steps from code start to finish at 2 ns and back at 22 ns.
.param bottom=0.45 top=1.1
vt0 t0 0 {bottom}
vt1 t1 0 {bottom+1*(top-bottom)/31}
vt2 t2 0 {bottom+2*(top-bottom)/31}
vt3 t3 0 {bottom+3*(top-bottom)/31}
vt4 t4 0 {bottom+4*(top-bottom)/31}
vt5 t5 0 {bottom+5*(top-bottom)/31}
vt6 t6 0 {bottom+6*(top-bottom)/31}
vt7 t7 0 {bottom+7*(top-bottom)/31}
vt8 t8 0 {bottom+8*(top-bottom)/31}
vt9 t9 0 {bottom+9*(top-bottom)/31}
vt10 t10 0 {bottom+10*(top-bottom)/31}
vt11 t11 0 {bottom+11*(top-bottom)/31}
vt12 t12 0 {bottom+12*(top-bottom)/31}
vt13 t13 0 {bottom+13*(top-bottom)/31}
vt14 t14 0 {bottom+14*(top-bottom)/31}
vt15 t15 0 {bottom+15*(top-bottom)/31}
vt16 t16 0 {bottom+16*(top-bottom)/31}
vt17 t17 0 {bottom+17*(top-bottom)/31}
vt18 t18 0 {bottom+18*(top-bottom)/31}
vt19 t19 0 {bottom+19*(top-bottom)/31}
vt20 t20 0 {bottom+20*(top-bottom)/31}
vt21 t21 0 {bottom+21*(top-bottom)/31}
vt22 t22 0 {bottom+22*(top-bottom)/31}
vt23 t23 0 {bottom+23*(top-bottom)/31}
vt24 t24 0 {bottom+24*(top-bottom)/31}
vt25 t25 0 {bottom+25*(top-bottom)/31}
vt26 t26 0 {bottom+26*(top-bottom)/31}
vt27 t27 0 {bottom+27*(top-bottom)/31}
vt28 t28 0 {bottom+28*(top-bottom)/31}
vt29 t29 0 {bottom+29*(top-bottom)/31}
vt30 t30 0 {bottom+30*(top-bottom)/31}
vt31 t31 0 {top}
vcode0 code0_n 0 dc {vdd*(1-bit0)} pwl(0 {vdd*(1-from0)} 2n {vdd*(1-from0)} 2.1n {vdd*(1-to0)} 22n {vdd*(1-to0)} 22.1n {vdd*(1-from0)})
vcode1 code1_n 0 dc {vdd*(1-bit1)} pwl(0 {vdd*(1-from1)} 2n {vdd*(1-from1)} 2.1n {vdd*(1-to1)} 22n {vdd*(1-to1)} 22.1n {vdd*(1-from1)})
vcode2 code2_n 0 dc {vdd*(1-bit2)} pwl(0 {vdd*(1-from2)} 2n {vdd*(1-from2)} 2.1n {vdd*(1-to2)} 22n {vdd*(1-to2)} 22.1n {vdd*(1-from2)})
vcode3 code3_n 0 dc {vdd*(1-bit3)} pwl(0 {vdd*(1-from3)} 2n {vdd*(1-from3)} 2.1n {vdd*(1-to3)} 22n {vdd*(1-to3)} 22.1n {vdd*(1-from3)})
vcode4 code4_n 0 dc {vdd*(1-bit4)} pwl(0 {vdd*(1-from4)} 2n {vdd*(1-from4)} 2.1n {vdd*(1-to4)} 22n {vdd*(1-to4)} 22.1n {vdd*(1-from4)})
xb0 code0_n vss vss vdd vdd s0 sky130_fd_sc_hd__inv_1
xb1 code1_n vss vss vdd vdd s1 sky130_fd_sc_hd__inv_1
xb2 code2_n vss vss vdd vdd s2 sky130_fd_sc_hd__inv_1
xb3 code3_n vss vss vdd vdd s3 sky130_fd_sc_hd__inv_1
xb4 code4_n vss vss vdd vdd s4 sky130_fd_sc_hd__inv_1
x2 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ s0 s1 s2 s3 s4 vcal vdd vss trim_mux
cload vcal 0 5f

.control
set num_threads=1
* the kit's small bins warn about their own parameters at ss and ff
set ng_nomodcheck
* every code reaches its own tap
let errors = 0
let k = 0
while k le 31
  let b0 = k-2*floor(k/2)
  let b1 = floor(k/2)-2*floor(k/4)
  let b2 = floor(k/4)-2*floor(k/8)
  let b3 = floor(k/8)-2*floor(k/16)
  let b4 = floor(k/16)
  alterparam bit0=$&b0
  alterparam bit1=$&b1
  alterparam bit2=$&b2
  alterparam bit3=$&b3
  alterparam bit4=$&b4
  reset
  op
  if abs(v(vcal)-v(t{$&k})) > 10u
    let errors = errors+1
  end
  let k = k+1
end
let select_errors = errors
print select_errors
alterparam bit0=0
alterparam bit1=0
alterparam bit2=0
alterparam bit3=0
alterparam bit4=0
foreach level 0.45 0.75 1.1
  foreach select 0 31
    alterparam vtap=$level
    alterparam code=$select/31
    alterparam iout=0
    reset
    op
    set alone0 = "$&v(alone)"
    alterparam iout=1u
    reset
    op
    let ron = ($alone0 - v(alone))/1u
    echo "ron_ohm_{$level}v_code{$select} = $&ron"
  end
end
alterparam iout=0
* full scale, then into the middle of the window where both devices are weakest
alterparam start=0
alterparam finish=31
reset
tran 5p 42n 0 5p
meas tran select_there when v(code0_n)='vdd/2' cross=1
meas tran select_back when v(code0_n)='vdd/2' cross=2
meas tran start_level find v(vcal) at=1.9n
meas tran final_there find v(vcal) at=21.9n
meas tran final_back find v(vcal) at=41.9n
let error_there = abs(v(vcal)-final_there)
let error_back = abs(v(vcal)-final_back)
meas tran settled_there when error_there=1e-4 fall=last from=2n to=21.9n
meas tran settled_back when error_back=1e-4 fall=last from=22n to=41.9n
let settle_0_to_31_ns = (settled_there-select_there)*1e9
let settle_31_to_0_ns = (settled_back-select_back)*1e9
print settle_0_to_31_ns settle_31_to_0_ns
alterparam start=31
alterparam finish=16
reset
tran 5p 42n 0 5p
meas tran select_there when v(code0_n)='vdd/2' cross=1
meas tran select_back when v(code0_n)='vdd/2' cross=2
meas tran start_level find v(vcal) at=1.9n
meas tran final_there find v(vcal) at=21.9n
meas tran final_back find v(vcal) at=41.9n
let error_there = abs(v(vcal)-final_there)
let error_back = abs(v(vcal)-final_back)
meas tran settled_there when error_there=1e-4 fall=last from=2n to=21.9n
meas tran settled_back when error_back=1e-4 fall=last from=22n to=41.9n
let settle_31_to_16_ns = (settled_there-select_there)*1e9
let settle_16_to_31_ns = (settled_back-select_back)*1e9
print settle_31_to_16_ns settle_16_to_31_ns
.endc
.end
