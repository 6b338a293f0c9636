v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -152.5 -97.5 -147.5 {name=vref dir=in sim_pinnumber=1}
B 5 -102.5 -132.5 -97.5 -127.5 {name=vcm dir=in sim_pinnumber=2}
B 5 -102.5 -112.5 -97.5 -107.5 {name=on dir=in sim_pinnumber=3}
B 5 97.5 -152.5 102.5 -147.5 {name=t0 dir=out sim_pinnumber=4}
B 5 97.5 -132.5 102.5 -127.5 {name=t1 dir=out sim_pinnumber=5}
B 5 97.5 -112.5 102.5 -107.5 {name=t2 dir=out sim_pinnumber=6}
B 5 97.5 -92.5 102.5 -87.5 {name=t3 dir=out sim_pinnumber=7}
B 5 97.5 -72.5 102.5 -67.5 {name=t4 dir=out sim_pinnumber=8}
B 5 97.5 -52.5 102.5 -47.5 {name=t5 dir=out sim_pinnumber=9}
B 5 97.5 -32.5 102.5 -27.5 {name=t6 dir=out sim_pinnumber=10}
B 5 97.5 -12.5 102.5 -7.5 {name=t7 dir=out sim_pinnumber=11}
B 5 97.5 7.5 102.5 12.5 {name=t8 dir=out sim_pinnumber=12}
B 5 97.5 27.5 102.5 32.5 {name=t9 dir=out sim_pinnumber=13}
B 5 97.5 47.5 102.5 52.5 {name=t10 dir=out sim_pinnumber=14}
B 5 97.5 67.5 102.5 72.5 {name=t11 dir=out sim_pinnumber=15}
B 5 97.5 87.5 102.5 92.5 {name=t12 dir=out sim_pinnumber=16}
B 5 97.5 107.5 102.5 112.5 {name=t13 dir=out sim_pinnumber=17}
B 5 97.5 127.5 102.5 132.5 {name=t14 dir=out sim_pinnumber=18}
B 5 97.5 147.5 102.5 152.5 {name=t15 dir=out sim_pinnumber=19}
B 5 -102.5 -92.5 -97.5 -87.5 {name=vdd dir=inout sim_pinnumber=20}
B 5 -102.5 -72.5 -97.5 -67.5 {name=vss dir=inout sim_pinnumber=21}
L 4 -80 -180 80 -180 {}
L 4 -80 180 80 180 {}
L 4 -80 -180 -80 180 {}
L 4 80 -180 80 180 {}
L 4 -100 -150 -80 -150 {}
T {vref} -75 -156 0 0 0.2 0.2 {}
L 4 -100 -130 -80 -130 {}
T {vcm} -75 -136 0 0 0.2 0.2 {}
L 4 -100 -110 -80 -110 {}
T {on} -75 -116 0 0 0.2 0.2 {}
L 4 80 -150 100 -150 {}
T {t0} 75 -156 0 1 0.2 0.2 {}
L 4 80 -130 100 -130 {}
T {t1} 75 -136 0 1 0.2 0.2 {}
L 4 80 -110 100 -110 {}
T {t2} 75 -116 0 1 0.2 0.2 {}
L 4 80 -90 100 -90 {}
T {t3} 75 -96 0 1 0.2 0.2 {}
L 4 80 -70 100 -70 {}
T {t4} 75 -76 0 1 0.2 0.2 {}
L 4 80 -50 100 -50 {}
T {t5} 75 -56 0 1 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {t6} 75 -36 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {t7} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
T {t8} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
T {t9} 75 24 0 1 0.2 0.2 {}
L 4 80 50 100 50 {}
T {t10} 75 44 0 1 0.2 0.2 {}
L 4 80 70 100 70 {}
T {t11} 75 64 0 1 0.2 0.2 {}
L 4 80 90 100 90 {}
T {t12} 75 84 0 1 0.2 0.2 {}
L 4 80 110 100 110 {}
T {t13} 75 104 0 1 0.2 0.2 {}
L 4 80 130 100 130 {}
T {t14} 75 124 0 1 0.2 0.2 {}
L 4 80 150 100 150 {}
T {t15} 75 144 0 1 0.2 0.2 {}
L 4 -100 -90 -80 -90 {}
T {vdd} -75 -96 0 0 0.2 0.2 {}
L 4 -100 -70 -80 -70 {}
T {vss} -75 -76 0 0 0.2 0.2 {}
T {@symname} 0 -205 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 185 0 0 0.25 0.25 {hcenter=true}
