v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -212.5 -97.5 -207.5 {name=t0 dir=in sim_pinnumber=1}
B 5 -102.5 -192.5 -97.5 -187.5 {name=t1 dir=in sim_pinnumber=2}
B 5 -102.5 -172.5 -97.5 -167.5 {name=t2 dir=in sim_pinnumber=3}
B 5 -102.5 -152.5 -97.5 -147.5 {name=t3 dir=in sim_pinnumber=4}
B 5 -102.5 -132.5 -97.5 -127.5 {name=t4 dir=in sim_pinnumber=5}
B 5 -102.5 -112.5 -97.5 -107.5 {name=t5 dir=in sim_pinnumber=6}
B 5 -102.5 -92.5 -97.5 -87.5 {name=t6 dir=in sim_pinnumber=7}
B 5 -102.5 -72.5 -97.5 -67.5 {name=t7 dir=in sim_pinnumber=8}
B 5 -102.5 -52.5 -97.5 -47.5 {name=t8 dir=in sim_pinnumber=9}
B 5 -102.5 -32.5 -97.5 -27.5 {name=t9 dir=in sim_pinnumber=10}
B 5 -102.5 -12.5 -97.5 -7.5 {name=t10 dir=in sim_pinnumber=11}
B 5 -102.5 7.5 -97.5 12.5 {name=t11 dir=in sim_pinnumber=12}
B 5 -102.5 27.5 -97.5 32.5 {name=t12 dir=in sim_pinnumber=13}
B 5 -102.5 47.5 -97.5 52.5 {name=t13 dir=in sim_pinnumber=14}
B 5 -102.5 67.5 -97.5 72.5 {name=t14 dir=in sim_pinnumber=15}
B 5 -102.5 87.5 -97.5 92.5 {name=t15 dir=in sim_pinnumber=16}
B 5 -102.5 107.5 -97.5 112.5 {name=s0 dir=in sim_pinnumber=17}
B 5 -102.5 127.5 -97.5 132.5 {name=s1 dir=in sim_pinnumber=18}
B 5 -102.5 147.5 -97.5 152.5 {name=s2 dir=in sim_pinnumber=19}
B 5 -102.5 167.5 -97.5 172.5 {name=s3 dir=in sim_pinnumber=20}
B 5 97.5 -212.5 102.5 -207.5 {name=out dir=out sim_pinnumber=21}
B 5 -102.5 187.5 -97.5 192.5 {name=vdd dir=inout sim_pinnumber=22}
B 5 -102.5 207.5 -97.5 212.5 {name=vss dir=inout sim_pinnumber=23}
L 4 -80 -240 80 -240 {}
L 4 -80 240 80 240 {}
L 4 -80 -240 -80 240 {}
L 4 80 -240 80 240 {}
L 4 -100 -210 -80 -210 {}
T {t0} -75 -216 0 0 0.2 0.2 {}
L 4 -100 -190 -80 -190 {}
T {t1} -75 -196 0 0 0.2 0.2 {}
L 4 -100 -170 -80 -170 {}
T {t2} -75 -176 0 0 0.2 0.2 {}
L 4 -100 -150 -80 -150 {}
T {t3} -75 -156 0 0 0.2 0.2 {}
L 4 -100 -130 -80 -130 {}
T {t4} -75 -136 0 0 0.2 0.2 {}
L 4 -100 -110 -80 -110 {}
T {t5} -75 -116 0 0 0.2 0.2 {}
L 4 -100 -90 -80 -90 {}
T {t6} -75 -96 0 0 0.2 0.2 {}
L 4 -100 -70 -80 -70 {}
T {t7} -75 -76 0 0 0.2 0.2 {}
L 4 -100 -50 -80 -50 {}
T {t8} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {t9} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {t10} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {t11} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {t12} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {t13} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
T {t14} -75 64 0 0 0.2 0.2 {}
L 4 -100 90 -80 90 {}
T {t15} -75 84 0 0 0.2 0.2 {}
L 4 -100 110 -80 110 {}
T {s0} -75 104 0 0 0.2 0.2 {}
L 4 -100 130 -80 130 {}
T {s1} -75 124 0 0 0.2 0.2 {}
L 4 -100 150 -80 150 {}
T {s2} -75 144 0 0 0.2 0.2 {}
L 4 -100 170 -80 170 {}
T {s3} -75 164 0 0 0.2 0.2 {}
L 4 80 -210 100 -210 {}
T {out} 75 -216 0 1 0.2 0.2 {}
L 4 -100 190 -80 190 {}
T {vdd} -75 184 0 0 0.2 0.2 {}
L 4 -100 210 -80 210 {}
T {vss} -75 204 0 0 0.2 0.2 {}
T {@symname} 0 -265 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 245 0 0 0.25 0.25 {hcenter=true}
