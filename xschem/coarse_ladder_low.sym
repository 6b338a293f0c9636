v {xschem version=3.4.0 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 340 {}
L 4 60 340 -60 340 {}
L 4 -60 340 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=onb dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=vcm dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=vref dir=in}
B 5 77.5 7.5 82.5 12.5 {name=t0 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=t1 dir=out}
B 5 77.5 27.5 82.5 32.5 {name=t2 dir=out}
B 5 77.5 37.5 82.5 42.5 {name=t3 dir=out}
B 5 77.5 47.5 82.5 52.5 {name=t4 dir=out}
B 5 77.5 57.5 82.5 62.5 {name=t5 dir=out}
B 5 77.5 67.5 82.5 72.5 {name=t6 dir=out}
B 5 77.5 77.5 82.5 82.5 {name=t7 dir=out}
B 5 77.5 87.5 82.5 92.5 {name=t8 dir=out}
B 5 77.5 97.5 82.5 102.5 {name=t9 dir=out}
B 5 77.5 107.5 82.5 112.5 {name=t10 dir=out}
B 5 77.5 117.5 82.5 122.5 {name=t11 dir=out}
B 5 77.5 127.5 82.5 132.5 {name=t12 dir=out}
B 5 77.5 137.5 82.5 142.5 {name=t13 dir=out}
B 5 77.5 147.5 82.5 152.5 {name=t14 dir=out}
B 5 77.5 157.5 82.5 162.5 {name=t15 dir=out}
B 5 77.5 167.5 82.5 172.5 {name=t16 dir=out}
B 5 77.5 177.5 82.5 182.5 {name=t17 dir=out}
B 5 77.5 187.5 82.5 192.5 {name=t18 dir=out}
B 5 77.5 197.5 82.5 202.5 {name=t19 dir=out}
B 5 77.5 207.5 82.5 212.5 {name=t20 dir=out}
B 5 77.5 217.5 82.5 222.5 {name=t21 dir=out}
B 5 77.5 227.5 82.5 232.5 {name=t22 dir=out}
B 5 77.5 237.5 82.5 242.5 {name=t23 dir=out}
B 5 77.5 247.5 82.5 252.5 {name=t24 dir=out}
B 5 77.5 257.5 82.5 262.5 {name=t25 dir=out}
B 5 77.5 267.5 82.5 272.5 {name=t26 dir=out}
B 5 77.5 277.5 82.5 282.5 {name=t27 dir=out}
B 5 77.5 287.5 82.5 292.5 {name=t28 dir=out}
B 5 77.5 297.5 82.5 302.5 {name=t29 dir=out}
B 5 77.5 307.5 82.5 312.5 {name=t30 dir=out}
B 5 77.5 317.5 82.5 322.5 {name=t31 dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=vdd dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=vss dir=inout}
T {@symname} -40 -40 0 0 0.2 0.2 {}
