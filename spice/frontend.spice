.subckt sample_switch in out phi phib vdd vss
* 145 ohm at ss cold, path within 250 ohm
xnmos in boost out vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* top of range, 2.8 kohm at tt
xpmos in phib out vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* 133 fF nominal, boost is 0.83 vdd
xcapacitor top bottom sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* refills the top plate while clk is low
xcharge vdd boost top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* empties the bottom plate while clk is low
xground bottom hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* small, limits the pull on the input at turn-off
xinput in boost bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* weaker than the discharge path, and wide enough that boost reaches 1.2 V within
* 0.6 ns of phi at ss cold
xconnect top control boost top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* opens xconnect as the gate falls
xrelease top boost control top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* outpulls xrelease at turn-on
xenable control phi bottom vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum, holds xconnect gate at the bottom plate
xfollow control boost bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeps xdischarge within vdd
xcascode boost vdd middle vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* boost down 47 ps after phib
xdischarge middle phib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The bottom plate stays at vss until boost is up, or it would swing below vss at turn-on.
* xground turns on again at turn-off on phi falling or phib rising, whichever comes first.
* Take phib from phi through one inverter: if phib leads, the top plate stays high while
* boost falls, and xcharge, xconnect and xrelease see more than vdd.
* grounds the bottom plate on phi falling
xhold_p hold phi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* frees the bottom plate once boost is up; at minimum width it held the plate near vss
* for 2 ns of the 4.5 ns phase at ss cold on the drawn array
xhold_n hold middle vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* grounds the bottom plate on phib rising
xhold_f vdd phib hold vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The nmos channel leaves about 6 mV on 1 pF at turn-off, since its gate swings by
* the input plus 0.83 vdd, and that charge follows 0.83 vdd less the nmos threshold.
* A step through xcompensate returns it three gate delays after phib rises, once boost
* has opened the switch. The step is pulled up by an nmos of the switch's own type, so
* that it rises to vdd less that threshold and tracks the channel over the corners.
* minimum, delays phib
xdelay_p delayed_b phib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay_n delayed_b phib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, gate of the follower
xlift_p lift delayed_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlift_n lift delayed_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, follower: the step stops one nmos threshold below vdd
xstep_p vdd lift step vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, holds the step low while the switch tracks
xstep_n step delayed_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 6.0 fF against the tracking step, returns the turn-off charge of xnmos
xcompensate out step sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
.ends sample_switch

* b is the bus side, the shared drain of two fingers
.subckt fold_switch a b on onb vdd vss
* 2.5 kohm with xpmos at vcm, ss cold: the drawn bus carries about 105 fF and must
* settle before the fine slices' preset releases
xnmos b on a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* 1.8 kohm with xnmos at vcm + 0.25 V, ss cold
xpmos b onb a vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
.ends fold_switch

* a is the bus side, the shared drain of two fingers
.subckt reset_switch a b on onb vdd vss
* 2.9 kohm with xpmos at vcm, ss cold, drawn with the fold switches' nmos so that
* the three cells' pins line up
xnmos a on b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* pulls the bus down from vcm + 0.25 V
xpmos a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends reset_switch
