v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=clk dir=in sim_pinnumber=1}
B 5 -102.5 -72.5 -97.5 -67.5 {name=en dir=in sim_pinnumber=2}
B 5 -102.5 -52.5 -97.5 -47.5 {name=cal dir=in sim_pinnumber=3}
B 5 97.5 -92.5 102.5 -87.5 {name=clk_seq dir=out sim_pinnumber=4}
B 5 97.5 -72.5 102.5 -67.5 {name=phi_l dir=out sim_pinnumber=5}
B 5 97.5 -52.5 102.5 -47.5 {name=phi_m dir=out sim_pinnumber=6}
B 5 97.5 -32.5 102.5 -27.5 {name=phi_f dir=out sim_pinnumber=7}
B 5 97.5 -12.5 102.5 -7.5 {name=phi_r dir=out sim_pinnumber=8}
B 5 97.5 7.5 102.5 12.5 {name=phi_rb dir=out sim_pinnumber=9}
B 5 97.5 27.5 102.5 32.5 {name=phi_si dir=out sim_pinnumber=10}
B 5 97.5 47.5 102.5 52.5 {name=phi_sib dir=out sim_pinnumber=11}
B 5 97.5 67.5 102.5 72.5 {name=phi_sc dir=out sim_pinnumber=12}
B 5 97.5 87.5 102.5 92.5 {name=phi_scb dir=out sim_pinnumber=13}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vdd dir=inout sim_pinnumber=14}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vss dir=inout sim_pinnumber=15}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
L 4 -100 -90 -80 -90 {}
T {clk} -75 -96 0 0 0.2 0.2 {}
L 4 -100 -70 -80 -70 {}
T {en} -75 -76 0 0 0.2 0.2 {}
L 4 -100 -50 -80 -50 {}
T {cal} -75 -56 0 0 0.2 0.2 {}
L 4 80 -90 100 -90 {}
T {clk_seq} 75 -96 0 1 0.2 0.2 {}
L 4 80 -70 100 -70 {}
T {phi_l} 75 -76 0 1 0.2 0.2 {}
L 4 80 -50 100 -50 {}
T {phi_m} 75 -56 0 1 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {phi_f} 75 -36 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {phi_r} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
T {phi_rb} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
T {phi_si} 75 24 0 1 0.2 0.2 {}
L 4 80 50 100 50 {}
T {phi_sib} 75 44 0 1 0.2 0.2 {}
L 4 80 70 100 70 {}
T {phi_sc} 75 64 0 1 0.2 0.2 {}
L 4 80 90 100 90 {}
T {phi_scb} 75 84 0 1 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {vdd} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {vss} -75 -16 0 0 0.2 0.2 {}
T {@symname} 0 -145 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 125 0 0 0.25 0.25 {hcenter=true}
