v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -382.5 -97.5 -377.5 {name=t0 dir=in sim_pinnumber=1}
B 5 -102.5 -362.5 -97.5 -357.5 {name=t1 dir=in sim_pinnumber=2}
B 5 -102.5 -342.5 -97.5 -337.5 {name=t2 dir=in sim_pinnumber=3}
B 5 -102.5 -322.5 -97.5 -317.5 {name=t3 dir=in sim_pinnumber=4}
B 5 -102.5 -302.5 -97.5 -297.5 {name=t4 dir=in sim_pinnumber=5}
B 5 -102.5 -282.5 -97.5 -277.5 {name=t5 dir=in sim_pinnumber=6}
B 5 -102.5 -262.5 -97.5 -257.5 {name=t6 dir=in sim_pinnumber=7}
B 5 -102.5 -242.5 -97.5 -237.5 {name=t7 dir=in sim_pinnumber=8}
B 5 -102.5 -222.5 -97.5 -217.5 {name=t8 dir=in sim_pinnumber=9}
B 5 -102.5 -202.5 -97.5 -197.5 {name=t9 dir=in sim_pinnumber=10}
B 5 -102.5 -182.5 -97.5 -177.5 {name=t10 dir=in sim_pinnumber=11}
B 5 -102.5 -162.5 -97.5 -157.5 {name=t11 dir=in sim_pinnumber=12}
B 5 -102.5 -142.5 -97.5 -137.5 {name=t12 dir=in sim_pinnumber=13}
B 5 -102.5 -122.5 -97.5 -117.5 {name=t13 dir=in sim_pinnumber=14}
B 5 -102.5 -102.5 -97.5 -97.5 {name=t14 dir=in sim_pinnumber=15}
B 5 -102.5 -82.5 -97.5 -77.5 {name=t15 dir=in sim_pinnumber=16}
B 5 -102.5 -62.5 -97.5 -57.5 {name=t16 dir=in sim_pinnumber=17}
B 5 -102.5 -42.5 -97.5 -37.5 {name=t17 dir=in sim_pinnumber=18}
B 5 -102.5 -22.5 -97.5 -17.5 {name=t18 dir=in sim_pinnumber=19}
B 5 -102.5 -2.5 -97.5 2.5 {name=t19 dir=in sim_pinnumber=20}
B 5 -102.5 17.5 -97.5 22.5 {name=t20 dir=in sim_pinnumber=21}
B 5 -102.5 37.5 -97.5 42.5 {name=t21 dir=in sim_pinnumber=22}
B 5 -102.5 57.5 -97.5 62.5 {name=t22 dir=in sim_pinnumber=23}
B 5 -102.5 77.5 -97.5 82.5 {name=t23 dir=in sim_pinnumber=24}
B 5 -102.5 97.5 -97.5 102.5 {name=t24 dir=in sim_pinnumber=25}
B 5 -102.5 117.5 -97.5 122.5 {name=t25 dir=in sim_pinnumber=26}
B 5 -102.5 137.5 -97.5 142.5 {name=t26 dir=in sim_pinnumber=27}
B 5 -102.5 157.5 -97.5 162.5 {name=t27 dir=in sim_pinnumber=28}
B 5 -102.5 177.5 -97.5 182.5 {name=t28 dir=in sim_pinnumber=29}
B 5 -102.5 197.5 -97.5 202.5 {name=t29 dir=in sim_pinnumber=30}
B 5 -102.5 217.5 -97.5 222.5 {name=t30 dir=in sim_pinnumber=31}
B 5 -102.5 237.5 -97.5 242.5 {name=t31 dir=in sim_pinnumber=32}
B 5 -102.5 257.5 -97.5 262.5 {name=s0 dir=in sim_pinnumber=33}
B 5 -102.5 277.5 -97.5 282.5 {name=s1 dir=in sim_pinnumber=34}
B 5 -102.5 297.5 -97.5 302.5 {name=s2 dir=in sim_pinnumber=35}
B 5 -102.5 317.5 -97.5 322.5 {name=s3 dir=in sim_pinnumber=36}
B 5 -102.5 337.5 -97.5 342.5 {name=s4 dir=in sim_pinnumber=37}
B 5 97.5 -382.5 102.5 -377.5 {name=vcal dir=out sim_pinnumber=38}
B 5 -102.5 357.5 -97.5 362.5 {name=vdd dir=inout sim_pinnumber=39}
B 5 -102.5 377.5 -97.5 382.5 {name=vss dir=inout sim_pinnumber=40}
L 4 -80 -410 80 -410 {}
L 4 -80 410 80 410 {}
L 4 -80 -410 -80 410 {}
L 4 80 -410 80 410 {}
L 4 -100 -380 -80 -380 {}
T {t0} -75 -386 0 0 0.2 0.2 {}
L 4 -100 -360 -80 -360 {}
T {t1} -75 -366 0 0 0.2 0.2 {}
L 4 -100 -340 -80 -340 {}
T {t2} -75 -346 0 0 0.2 0.2 {}
L 4 -100 -320 -80 -320 {}
T {t3} -75 -326 0 0 0.2 0.2 {}
L 4 -100 -300 -80 -300 {}
T {t4} -75 -306 0 0 0.2 0.2 {}
L 4 -100 -280 -80 -280 {}
T {t5} -75 -286 0 0 0.2 0.2 {}
L 4 -100 -260 -80 -260 {}
T {t6} -75 -266 0 0 0.2 0.2 {}
L 4 -100 -240 -80 -240 {}
T {t7} -75 -246 0 0 0.2 0.2 {}
L 4 -100 -220 -80 -220 {}
T {t8} -75 -226 0 0 0.2 0.2 {}
L 4 -100 -200 -80 -200 {}
T {t9} -75 -206 0 0 0.2 0.2 {}
L 4 -100 -180 -80 -180 {}
T {t10} -75 -186 0 0 0.2 0.2 {}
L 4 -100 -160 -80 -160 {}
T {t11} -75 -166 0 0 0.2 0.2 {}
L 4 -100 -140 -80 -140 {}
T {t12} -75 -146 0 0 0.2 0.2 {}
L 4 -100 -120 -80 -120 {}
T {t13} -75 -126 0 0 0.2 0.2 {}
L 4 -100 -100 -80 -100 {}
T {t14} -75 -106 0 0 0.2 0.2 {}
L 4 -100 -80 -80 -80 {}
T {t15} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
T {t16} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
T {t17} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {t18} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {t19} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {t20} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {t21} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {t22} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
T {t23} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
T {t24} -75 94 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
T {t25} -75 114 0 0 0.2 0.2 {}
L 4 -100 140 -80 140 {}
T {t26} -75 134 0 0 0.2 0.2 {}
L 4 -100 160 -80 160 {}
T {t27} -75 154 0 0 0.2 0.2 {}
L 4 -100 180 -80 180 {}
T {t28} -75 174 0 0 0.2 0.2 {}
L 4 -100 200 -80 200 {}
T {t29} -75 194 0 0 0.2 0.2 {}
L 4 -100 220 -80 220 {}
T {t30} -75 214 0 0 0.2 0.2 {}
L 4 -100 240 -80 240 {}
T {t31} -75 234 0 0 0.2 0.2 {}
L 4 -100 260 -80 260 {}
T {s0} -75 254 0 0 0.2 0.2 {}
L 4 -100 280 -80 280 {}
T {s1} -75 274 0 0 0.2 0.2 {}
L 4 -100 300 -80 300 {}
T {s2} -75 294 0 0 0.2 0.2 {}
L 4 -100 320 -80 320 {}
T {s3} -75 314 0 0 0.2 0.2 {}
L 4 -100 340 -80 340 {}
T {s4} -75 334 0 0 0.2 0.2 {}
L 4 80 -380 100 -380 {}
T {vcal} 75 -386 0 1 0.2 0.2 {}
L 4 -100 360 -80 360 {}
T {vdd} -75 354 0 0 0.2 0.2 {}
L 4 -100 380 -80 380 {}
T {vss} -75 374 0 0 0.2 0.2 {}
T {@symname} 0 -435 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 415 0 0 0.25 0.25 {hcenter=true}
