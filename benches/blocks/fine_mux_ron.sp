fine_mux on-resistance, tree alone and from the ladder's bench sources
* typical corner as written; signoff's header replaces the models, vdd and
* temperature for ss (res and cap high) and ff (res and cap low)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/fine_ladder.spice
.include build/xschem/fine_mux.spice
.param vdd=1.8
.param vtap=0.85 code=0 iout=0
.param bit0=0 bit1=0 bit2=0 bit3=1

vdd vdd 0 {vdd}
vss vss 0 0

* tree alone: every tap at vtap, all selects equal (code 0 or 15)
vtaps tap 0 {vtap}
vselect all_selects 0 {code*vdd}
ialone alone 0 {iout}
x1 tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap
+ all_selects all_selects all_selects all_selects alone vdd vss fine_mux

* whole path: bench sources with their 50 ohm, ladder on, tap 8 (39 units above vcm) by default
vcm_source vcm_ideal 0 {vdd/2}
rcm vcm_ideal vcm 50
vref_source vref_ideal 0 {vdd/2+0.25}
rref vref_ideal vref 50
x2 vref vcm vdd t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss fine_ladder
vs0 s0 0 {bit0*vdd}
vs1 s1 0 {bit1*vdd}
vs2 s2 0 {bit2*vdd}
vs3 s3 0 {bit3*vdd}
ipath path 0 {iout}
x3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 s0 s1 s2 s3 path vdd vss fine_mux

.control
set num_threads=1
* the kit's small bins warn about their own parameters at ss and ff
set ng_nomodcheck
* every code reaches its own tap
let errors = 0
let k = 0
while k le 15
  let b0 = k-2*floor(k/2)
  let b1 = floor(k/2)-2*floor(k/4)
  let b2 = floor(k/4)-2*floor(k/8)
  let b3 = floor(k/8)
  alterparam bit0=$&b0
  alterparam bit1=$&b1
  alterparam bit2=$&b2
  alterparam bit3=$&b3
  reset
  op
  if abs(v(path)-v(t{$&k})) > 10u
    let errors = errors+1
  end
  let k = k+1
end
let select_errors = errors
print select_errors
alterparam bit0=0
alterparam bit1=0
alterparam bit2=0
alterparam bit3=1
foreach level 0.85 0.95 1.05 1.15
  foreach select 0 15
    alterparam vtap=$level
    alterparam code=$select/15
    alterparam iout=0
    reset
    op
    set alone0 = "$&v(alone)"
    set path0 = "$&v(path)"
    set tap0 = "$&v(t8)"
    alterparam iout=1u
    reset
    op
    let tree_ohm = ($alone0 - v(alone))/1u
    echo "tree_ohm_{$level}v_code{$select} = $&tree_ohm"
    if $level = 0.85
      if $select = 0
        let tap_ohm = ($tap0 - v(t8))/1u
        let path_ohm = ($path0 - v(path))/1u
        * into the 1 pF sampling capacitor, a 0.25 V step to 0.1 mV
        let tau_ns = path_ohm*1e-12*1e9
        let settle_ns = tau_ns*ln(0.25/1e-4)
        echo "tap8_ohm = $&tap_ohm"
        echo "path_ohm = $&path_ohm"
        echo "path_tau_ns = $&tau_ns"
        echo "path_settle_ns = $&settle_ns"
      end
    end
  end
end
.endc
.end
