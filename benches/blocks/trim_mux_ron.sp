trim_mux on-resistance and settling after a select change
* typical corner as written; for ss and ff swap the corner files, vdd and
* temperature as in signoff's header
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/trim_mux.spice
.param vdd=1.8
.param vtap=0.6 code=0 iout=0
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0

vdd vdd 0 {vdd}
vss vss 0 0

* on-resistance: every tap at vtap, all selects equal (code 0 or 31)
vtaps tap 0 {vtap}
vselect all_selects 0 {code*vdd}
iout alone 0 {iout}
x1 tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap
+ tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap
+ all_selects all_selects all_selects all_selects all_selects alone vdd vss trim_mux

* selection: ideal taps evenly over the Vcal window
.param bottom=0.6 top=1.3
vi0 ideal0 0 {bottom+0*(top-bottom)/31}
vi1 ideal1 0 {bottom+1*(top-bottom)/31}
vi2 ideal2 0 {bottom+2*(top-bottom)/31}
vi3 ideal3 0 {bottom+3*(top-bottom)/31}
vi4 ideal4 0 {bottom+4*(top-bottom)/31}
vi5 ideal5 0 {bottom+5*(top-bottom)/31}
vi6 ideal6 0 {bottom+6*(top-bottom)/31}
vi7 ideal7 0 {bottom+7*(top-bottom)/31}
vi8 ideal8 0 {bottom+8*(top-bottom)/31}
vi9 ideal9 0 {bottom+9*(top-bottom)/31}
vi10 ideal10 0 {bottom+10*(top-bottom)/31}
vi11 ideal11 0 {bottom+11*(top-bottom)/31}
vi12 ideal12 0 {bottom+12*(top-bottom)/31}
vi13 ideal13 0 {bottom+13*(top-bottom)/31}
vi14 ideal14 0 {bottom+14*(top-bottom)/31}
vi15 ideal15 0 {bottom+15*(top-bottom)/31}
vi16 ideal16 0 {bottom+16*(top-bottom)/31}
vi17 ideal17 0 {bottom+17*(top-bottom)/31}
vi18 ideal18 0 {bottom+18*(top-bottom)/31}
vi19 ideal19 0 {bottom+19*(top-bottom)/31}
vi20 ideal20 0 {bottom+20*(top-bottom)/31}
vi21 ideal21 0 {bottom+21*(top-bottom)/31}
vi22 ideal22 0 {bottom+22*(top-bottom)/31}
vi23 ideal23 0 {bottom+23*(top-bottom)/31}
vi24 ideal24 0 {bottom+24*(top-bottom)/31}
vi25 ideal25 0 {bottom+25*(top-bottom)/31}
vi26 ideal26 0 {bottom+26*(top-bottom)/31}
vi27 ideal27 0 {bottom+27*(top-bottom)/31}
vi28 ideal28 0 {bottom+28*(top-bottom)/31}
vi29 ideal29 0 {bottom+29*(top-bottom)/31}
vi30 ideal30 0 {bottom+30*(top-bottom)/31}
vi31 ideal31 0 {bottom+31*(top-bottom)/31}
vbit0 b0 0 {bit0*vdd}
vbit1 b1 0 {bit1*vdd}
vbit2 b2 0 {bit2*vdd}
vbit3 b3 0 {bit3*vdd}
vbit4 b4 0 {bit4*vdd}
x2 ideal0 ideal1 ideal2 ideal3 ideal4 ideal5 ideal6 ideal7 ideal8 ideal9 ideal10 ideal11 ideal12 ideal13 ideal14 ideal15
+ ideal16 ideal17 ideal18 ideal19 ideal20 ideal21 ideal22 ideal23 ideal24 ideal25 ideal26 ideal27 ideal28 ideal29 ideal30 ideal31
+ b0 b1 b2 b3 b4 selected vdd vss trim_mux

* settling: taps of 2 kohm, as the coarse ladder's worst at ss cold, loaded by
* all sixteen muxes, each select from a kit inverter as at the top level, and
* 5 fF of trim gate on vcal. The codes step through search trials, 12 ns
* each, and settling counts from the edge at the kit inverters' inputs.
vt0 source0 0 {bottom+0*(top-bottom)/31}
rt0 source0 t0 2k
vt1 source1 0 {bottom+1*(top-bottom)/31}
rt1 source1 t1 2k
vt2 source2 0 {bottom+2*(top-bottom)/31}
rt2 source2 t2 2k
vt3 source3 0 {bottom+3*(top-bottom)/31}
rt3 source3 t3 2k
vt4 source4 0 {bottom+4*(top-bottom)/31}
rt4 source4 t4 2k
vt5 source5 0 {bottom+5*(top-bottom)/31}
rt5 source5 t5 2k
vt6 source6 0 {bottom+6*(top-bottom)/31}
rt6 source6 t6 2k
vt7 source7 0 {bottom+7*(top-bottom)/31}
rt7 source7 t7 2k
vt8 source8 0 {bottom+8*(top-bottom)/31}
rt8 source8 t8 2k
vt9 source9 0 {bottom+9*(top-bottom)/31}
rt9 source9 t9 2k
vt10 source10 0 {bottom+10*(top-bottom)/31}
rt10 source10 t10 2k
vt11 source11 0 {bottom+11*(top-bottom)/31}
rt11 source11 t11 2k
vt12 source12 0 {bottom+12*(top-bottom)/31}
rt12 source12 t12 2k
vt13 source13 0 {bottom+13*(top-bottom)/31}
rt13 source13 t13 2k
vt14 source14 0 {bottom+14*(top-bottom)/31}
rt14 source14 t14 2k
vt15 source15 0 {bottom+15*(top-bottom)/31}
rt15 source15 t15 2k
vt16 source16 0 {bottom+16*(top-bottom)/31}
rt16 source16 t16 2k
vt17 source17 0 {bottom+17*(top-bottom)/31}
rt17 source17 t17 2k
vt18 source18 0 {bottom+18*(top-bottom)/31}
rt18 source18 t18 2k
vt19 source19 0 {bottom+19*(top-bottom)/31}
rt19 source19 t19 2k
vt20 source20 0 {bottom+20*(top-bottom)/31}
rt20 source20 t20 2k
vt21 source21 0 {bottom+21*(top-bottom)/31}
rt21 source21 t21 2k
vt22 source22 0 {bottom+22*(top-bottom)/31}
rt22 source22 t22 2k
vt23 source23 0 {bottom+23*(top-bottom)/31}
rt23 source23 t23 2k
vt24 source24 0 {bottom+24*(top-bottom)/31}
rt24 source24 t24 2k
vt25 source25 0 {bottom+25*(top-bottom)/31}
rt25 source25 t25 2k
vt26 source26 0 {bottom+26*(top-bottom)/31}
rt26 source26 t26 2k
vt27 source27 0 {bottom+27*(top-bottom)/31}
rt27 source27 t27 2k
vt28 source28 0 {bottom+28*(top-bottom)/31}
rt28 source28 t28 2k
vt29 source29 0 {bottom+29*(top-bottom)/31}
rt29 source29 t29 2k
vt30 source30 0 {bottom+30*(top-bottom)/31}
rt30 source30 t30 2k
vt31 source31 0 {bottom+31*(top-bottom)/31}
rt31 source31 t31 2k
vcode0 code0_n 0 pwl(0n 0 12n 0
+ 12.1n {vdd} 24n {vdd}
+ 24.1n {vdd} 36n {vdd}
+ 36.1n {vdd} 48n {vdd}
+ 48.1n {vdd} 60n {vdd}
+ 60.1n 0 72n 0
+ 72.1n {vdd} 84n {vdd}
+ 84.1n {vdd} 96n {vdd}
+ 96.1n {vdd} 108n {vdd}
+ 108.1n {vdd} 120n {vdd}
+ 120.1n 0 132n 0
+ 132.1n 0 144n 0
+ 144.1n {vdd} 156n {vdd}
+ 156.1n 0 168n 0)
vcode1 code1_n 0 pwl(0n 0 12n 0
+ 12.1n {vdd} 24n {vdd}
+ 24.1n {vdd} 36n {vdd}
+ 36.1n {vdd} 48n {vdd}
+ 48.1n 0 60n 0
+ 60.1n {vdd} 72n {vdd}
+ 72.1n {vdd} 84n {vdd}
+ 84.1n {vdd} 96n {vdd}
+ 96.1n {vdd} 108n {vdd}
+ 108.1n 0 120n 0
+ 120.1n {vdd} 132n {vdd}
+ 132.1n 0 144n 0
+ 144.1n {vdd} 156n {vdd}
+ 156.1n 0 168n 0)
vcode2 code2_n 0 pwl(0n 0 12n 0
+ 12.1n {vdd} 24n {vdd}
+ 24.1n {vdd} 36n {vdd}
+ 36.1n 0 48n 0
+ 48.1n {vdd} 60n {vdd}
+ 60.1n {vdd} 72n {vdd}
+ 72.1n {vdd} 84n {vdd}
+ 84.1n {vdd} 96n {vdd}
+ 96.1n 0 108n 0
+ 108.1n 0 120n 0
+ 120.1n 0 132n 0
+ 132.1n 0 144n 0
+ 144.1n {vdd} 156n {vdd}
+ 156.1n 0 168n 0)
vcode3 code3_n 0 pwl(0n 0 12n 0
+ 12.1n {vdd} 24n {vdd}
+ 24.1n 0 36n 0
+ 36.1n 0 48n 0
+ 48.1n 0 60n 0
+ 60.1n 0 72n 0
+ 72.1n {vdd} 84n {vdd}
+ 84.1n 0 96n 0
+ 96.1n 0 108n 0
+ 108.1n 0 120n 0
+ 120.1n 0 132n 0
+ 132.1n 0 144n 0
+ 144.1n {vdd} 156n {vdd}
+ 156.1n 0 168n 0)
vcode4 code4_n 0 pwl(0n 0 12n 0
+ 12.1n 0 24n 0
+ 24.1n {vdd} 36n {vdd}
+ 36.1n {vdd} 48n {vdd}
+ 48.1n {vdd} 60n {vdd}
+ 60.1n {vdd} 72n {vdd}
+ 72.1n 0 84n 0
+ 84.1n 0 96n 0
+ 96.1n 0 108n 0
+ 108.1n 0 120n 0
+ 120.1n 0 132n 0
+ 132.1n 0 144n 0
+ 144.1n 0 156n 0
+ 156.1n 0 168n 0)
xb0 code0_n vss vss vdd vdd s0 sky130_fd_sc_hd__inv_1
xb1 code1_n vss vss vdd vdd s1 sky130_fd_sc_hd__inv_1
xb2 code2_n vss vss vdd vdd s2 sky130_fd_sc_hd__inv_1
xb3 code3_n vss vss vdd vdd s3 sky130_fd_sc_hd__inv_1
xb4 code4_n vss vss vdd vdd s4 sky130_fd_sc_hd__inv_1
x3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ s0 s1 s2 s3 s4 vcal vdd vss trim_mux
cload vcal 0 5f
* the other fifteen muxes on the same taps
xload0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ vdd vdd vss vss vss vcal_load0 vdd vss trim_mux
cload0 vcal_load0 0 5f
xload1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ vss vdd vss vdd vss vcal_load1 vdd vss trim_mux
cload1 vcal_load1 0 5f
xload2 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ vdd vss vss vss vdd vcal_load2 vdd vss trim_mux
cload2 vcal_load2 0 5f
xload3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ vss vss vss vdd vdd vcal_load3 vdd vss trim_mux
cload3 vcal_load3 0 5f
xload4 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ vdd vdd vdd vdd vdd vcal_load4 vdd vss trim_mux
cload4 vcal_load4 0 5f
xload5 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ vss vdd vdd vss vss vcal_load5 vdd vss trim_mux
cload5 vcal_load5 0 5f
xload6 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ vdd vss vdd vdd vss vcal_load6 vdd vss trim_mux
cload6 vcal_load6 0 5f
xload7 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ vss vss vdd vss vdd vcal_load7 vdd vss trim_mux
cload7 vcal_load7 0 5f
xload8 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ vdd vdd vss vdd vdd vcal_load8 vdd vss trim_mux
cload8 vcal_load8 0 5f
xload9 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ vss vdd vss vss vss vcal_load9 vdd vss trim_mux
cload9 vcal_load9 0 5f
xload10 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ vdd vss vss vdd vss vcal_load10 vdd vss trim_mux
cload10 vcal_load10 0 5f
xload11 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ vss vss vss vss vdd vcal_load11 vdd vss trim_mux
cload11 vcal_load11 0 5f
xload12 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ vdd vdd vdd vss vdd vcal_load12 vdd vss trim_mux
cload12 vcal_load12 0 5f
xload13 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ vss vdd vdd vdd vdd vcal_load13 vdd vss trim_mux
cload13 vcal_load13 0 5f
xload14 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ vdd vss vdd vss vss vcal_load14 vdd vss trim_mux
cload14 vcal_load14 0 5f

.control
set num_threads=1
set ngbehavior=hsa
* the kit's small bins warn about their own parameters at ss and ff
set ng_nomodcheck
* every code reaches its own tap
let errors = 0
let largest = 0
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
  let miss = abs(v(selected)-v(ideal{$&k}))
  let largest = max(largest, miss)
  if miss > 10u
    let errors = errors+1
  end
  let k = k+1
end
let select_errors = errors
let select_error_uv = 1e6*largest
print select_errors select_error_uv
foreach level 0.6 0.95 1.3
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
reset
tran 5p 168n 0 10p
meas tran final1 find v(vcal) at=23.9n
let error1 = abs(v(vcal)-final1)
meas tran settled1 when error1=1e-4 fall=last from=12n to=23.9n
let settle_31_to_16_ns = (settled1-12.05n)*1e9
meas tran final2 find v(vcal) at=35.9n
let error2 = abs(v(vcal)-final2)
meas tran settled2 when error2=1e-4 fall=last from=24n to=35.9n
let settle_16_to_8_ns = (settled2-24.05n)*1e9
meas tran final3 find v(vcal) at=47.9n
let error3 = abs(v(vcal)-final3)
meas tran settled3 when error3=1e-4 fall=last from=36n to=47.9n
let settle_8_to_12_ns = (settled3-36.05n)*1e9
meas tran final4 find v(vcal) at=59.9n
let error4 = abs(v(vcal)-final4)
meas tran settled4 when error4=1e-4 fall=last from=48n to=59.9n
let settle_12_to_10_ns = (settled4-48.05n)*1e9
meas tran final5 find v(vcal) at=71.9n
let error5 = abs(v(vcal)-final5)
meas tran settled5 when error5=1e-4 fall=last from=60n to=71.9n
let settle_10_to_9_ns = (settled5-60.05n)*1e9
meas tran final6 find v(vcal) at=83.9n
let error6 = abs(v(vcal)-final6)
meas tran settled6 when error6=1e-4 fall=last from=72n to=83.9n
let settle_9_to_16_ns = (settled6-72.05n)*1e9
meas tran final7 find v(vcal) at=95.9n
let error7 = abs(v(vcal)-final7)
meas tran settled7 when error7=1e-4 fall=last from=84n to=95.9n
let settle_16_to_24_ns = (settled7-84.05n)*1e9
meas tran final8 find v(vcal) at=107.9n
let error8 = abs(v(vcal)-final8)
meas tran settled8 when error8=1e-4 fall=last from=96n to=107.9n
let settle_24_to_28_ns = (settled8-96.05n)*1e9
meas tran final9 find v(vcal) at=119.9n
let error9 = abs(v(vcal)-final9)
meas tran settled9 when error9=1e-4 fall=last from=108n to=119.9n
let settle_28_to_30_ns = (settled9-108.05n)*1e9
meas tran final10 find v(vcal) at=131.9n
let error10 = abs(v(vcal)-final10)
meas tran settled10 when error10=1e-4 fall=last from=120n to=131.9n
let settle_30_to_29_ns = (settled10-120.05n)*1e9
meas tran final11 find v(vcal) at=143.9n
let error11 = abs(v(vcal)-final11)
meas tran settled11 when error11=1e-4 fall=last from=132n to=143.9n
let settle_29_to_31_ns = (settled11-132.05n)*1e9
meas tran final12 find v(vcal) at=155.9n
let error12 = abs(v(vcal)-final12)
meas tran settled12 when error12=1e-4 fall=last from=144n to=155.9n
let settle_31_to_16_ns = (settled12-144.05n)*1e9
meas tran final13 find v(vcal) at=167.9n
let error13 = abs(v(vcal)-final13)
meas tran settled13 when error13=1e-4 fall=last from=156n to=167.9n
let settle_16_to_31_ns = (settled13-156.05n)*1e9
print settle_31_to_16_ns settle_16_to_8_ns settle_8_to_12_ns settle_12_to_10_ns settle_10_to_9_ns settle_9_to_16_ns settle_16_to_24_ns settle_24_to_28_ns settle_28_to_30_ns settle_30_to_29_ns settle_29_to_31_ns settle_31_to_16_ns settle_16_to_31_ns
let settle_worst_ns = max(settle_31_to_16_ns, max(settle_16_to_8_ns, max(settle_8_to_12_ns, max(settle_12_to_10_ns, max(settle_10_to_9_ns, max(settle_9_to_16_ns, max(settle_16_to_24_ns, max(settle_24_to_28_ns, max(settle_28_to_30_ns, max(settle_30_to_29_ns, max(settle_29_to_31_ns, max(settle_31_to_16_ns, settle_16_to_31_ns))))))))))))
print settle_worst_ns
rusage all
.endc
.end
