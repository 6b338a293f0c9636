v {xschem version=3.4.0 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wp=@wp lp=@lp wn=@wn wgn=@wgn wgp=@wgp lg=@lg"
template="name=x1 wp=0.42 lp=1.0 wn=0.5 l2=0.3 w3=2.0 l3=1.0 fingers=1 fingers3=1 wgn=0.42 wgp=0.42 lg=0.5"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=in dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=vcal dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=clk dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=preset dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 77.5 27.5 82.5 32.5 {name=amp dir=out}
L 4 60 30 80 30 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
L 4 -80 -30 -60 -30 {}
L 4 -80 0 -60 0 {}
L 4 -80 30 -60 30 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 20 -70 0 0 0.2 0.2 {}
