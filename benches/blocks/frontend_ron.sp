frontend switch on-resistance

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/frontend.spice

.param vdd=1.8
.param vcm={vdd/2}
* half of a 1 mV step each way about the level
.param half=0.5m

vdd vdd 0 {vdd}
vphi phi 0 pwl(0 0 1n 0 1.1n {vdd})
vphib phib 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
von on 0 {vdd}
vonb onb 0 0

* the step comes after the bootstrap has charged, and each switch sees it alone
vsample_minus sample_minus 0 {vcm-0.25}
vsample_mid sample_mid 0 {vcm}
vsample_plus sample_plus 0 {vcm+0.25}
vstep_sample_minus held_minus sample_minus pwl(0 {-half} 3n {-half} 3.1n {half})
vstep_sample_mid held_mid sample_mid pwl(0 {-half} 3n {-half} 3.1n {half})
vstep_sample_plus held_plus sample_plus pwl(0 {-half} 3n {-half} 3.1n {half})
xsample_minus sample_minus held_minus phi phib vdd 0 sample_switch
xsample_mid sample_mid held_mid phi phib vdd 0 sample_switch
xsample_plus sample_plus held_plus phi phib vdd 0 sample_switch

vfold_mid fold_mid 0 {vcm}
vfold_plus fold_plus 0 {vcm+0.25}
vstep_fold_mid bus_fold_mid fold_mid pwl(0 {-half} 3n {-half} 3.1n {half})
vstep_fold_plus bus_fold_plus fold_plus pwl(0 {-half} 3n {-half} 3.1n {half})
xfold_mid fold_mid bus_fold_mid on onb vdd 0 fold_switch
xfold_plus fold_plus bus_fold_plus on onb vdd 0 fold_switch

vreset_mid reset_mid 0 {vcm}
vreset_plus reset_plus 0 {vcm+0.25}
vstep_reset_mid bus_reset_mid reset_mid pwl(0 {-half} 3n {-half} 3.1n {half})
vstep_reset_plus bus_reset_plus reset_plus pwl(0 {-half} 3n {-half} 3.1n {half})
xreset_mid bus_reset_mid reset_mid on onb vdd 0 reset_switch
xreset_plus bus_reset_plus reset_plus on onb vdd 0 reset_switch

.control
set num_threads=1
tran 10p 5.5n
* 2.9 ns is before the step, 5.4 ns is near the end of a 4.5 ns track phase
foreach name sample_minus sample_mid sample_plus fold_mid fold_plus reset_mid reset_plus
  meas tran before_$name find i(vstep_$name) at=2.9n
  meas tran after_$name find i(vstep_$name) at=5.4n
end
let sample_ron_minus = 1m / abs(after_sample_minus - before_sample_minus)
let sample_ron_mid = 1m / abs(after_sample_mid - before_sample_mid)
let sample_ron_plus = 1m / abs(after_sample_plus - before_sample_plus)
let fold_ron_mid = 1m / abs(after_fold_mid - before_fold_mid)
let fold_ron_plus = 1m / abs(after_fold_plus - before_fold_plus)
let reset_ron_mid = 1m / abs(after_reset_mid - before_reset_mid)
let reset_ron_plus = 1m / abs(after_reset_plus - before_reset_plus)
* the budget is 250 ohm for the 50 ohm source and the switch
let sample_path_ohm = 50 + max(vecmax(sample_ron_minus), max(vecmax(sample_ron_mid), vecmax(sample_ron_plus)))
print sample_ron_minus sample_ron_mid sample_ron_plus sample_path_ohm
print fold_ron_mid fold_ron_plus reset_ron_mid reset_ron_plus
.endc

.end
