.include frontend.spice

.subckt cmp_array vinp vinn vcm fine phi_si phi_sib phi_sc phi_scb phi_r phi_rb phi_m phi_f phi_l
+ vcal0 vcal1 vcal2 vcal3 vcal4 vcal5 vcal6 vcal7 vcal8 vcal9 vcal10 vcal11 vcal12 vcal13 vcal14 vcal15
+ dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15 vdd vss

* sampling, twin switches per capacitor
xsample_inp vinp a1 phi_si phi_sib vdd vss sample_switch
xsample_ref fine a1 phi_sc phi_scb vdd vss sample_switch
xsample_inn vinn a2 phi_si phi_sib vdd vss sample_switch
xsample_vcm vcm a2 phi_sc phi_scb vdd vss sample_switch
* 1.0 pF each, about 2 fF/um2
xcs1 a1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcs2 a2 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* The msb tracks Cs1 without a reset, and its first stage slews too slowly to follow a
* near-Nyquist input in time for the early latch. Its x is therefore held at the gain
* stage's switching point through the tracking phase, from a delay buffer after the
* output latch has captured until phi_r opens at the sampling instant, and resolves
* the held sample from there. Low in power-down with phi_r.
xmsb_delay phi_l vss vss vdd vdd msb_delay sky130_fd_sc_hd__clkdlybuf4s50_1
xmsb_preset phi_r msb_delay vss vss vdd vdd msb_preset_logic sky130_fd_sc_hd__and2_1
* the msb's and the dummy's preset switches over 150 um of met4, which the and2 alone
* released 0.3 ns late
xmsb_preset_buffer msb_preset_logic vss vss vdd vdd msb_preset sky130_fd_sc_hd__buf_4
* msb comparator and its dummy on cs2, four fingers of a fine slice's M1 and M2 and eight
* of its M3: the early latch captures 0.7 ns after sampling, and the capacitor does not
* mind the load. M1 and M2 sized for first-stage current at ss cold, in fingers as wide
* as a fine slice's, M3 at 0.5 um for its resistance matching at low overdrive, and lp
* and w3 to keep the threshold in its trim window.
xmsb a1 vcal0 phi_l msb_preset dec0 amp0 vdd vss cmp_slice wp=3.36 lp=0.96 wn=4.0 l2=0.2 w3=21.20 l3=0.5 fingers=4 fingers3=8 wgn=1.0 wgp=2.0 lg=0.15
xdummy a2 vcal0 phi_l msb_preset dummy dummy_amp vdd vss cmp_slice wp=3.36 lp=0.96 wn=4.0 l2=0.2 w3=21.20 l3=0.5 fingers=4 fingers3=8 wgn=1.0 wgp=2.0 lg=0.15

* early msb latch for the fold only. The trim search reads dec0 from the rising-edge
* latch, because Vcal has had only 0.7 ns to settle when the early latch captures.
* The msb's preset leaves amp0 at its gain stage's switching point, not the early
* latch's, and amp0 did not cross the latch's own in time (doc/failures.rst). The latch
* therefore reads amp0 through an inverter that switches where the gain stage does,
* and takes Q_N.
* as the msb's M4
xearly_p early_d amp0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as the msb's M5
xearly_n early_d amp0 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xearly phi_m early_d vss vss vdd vdd early_q msb_early sky130_fd_sc_hd__dfxbp_1

* fold select from the early msb decision, each select and its inverse from its own gate
* so that neither waits on the other, driving 95 um of wire to the fold switches
xfold1 phi_f msb_early vss vss vdd vdd s1 sky130_fd_sc_hd__and2_4
xfold1b phi_f msb_early vss vss vdd vdd s1b sky130_fd_sc_hd__nand2_2
xfold2 msb_early phi_f vss vss vdd vdd s2 sky130_fd_sc_hd__and2b_4
xfold2b msb_early phi_f vss vss vdd vdd s2b sky130_fd_sc_hd__nand2b_2
xs1 a1 bus s1 s1b vdd vss fold_switch
xs2 a2 bus s2 s2b vdd vss fold_switch
xreset bus vcm phi_r phi_rb vdd vss reset_switch

* Each fine slice's x is held at its gain stage's switching point from phi_m until
* the folded bus has settled, so that the slice resolves from there and not from
* where the bus reset left it. phi_m and phi_f are low in power-down.
* releases the preset a buffer delay after the fold, once the bus has nearly settled
xrelease phi_f vss vss vdd vdd release sky130_fd_sc_hd__clkdlybuf4s50_1
* fifteen preset switches and 130 um of rail, which a minimum gate held to a slow ramp
xpreset release phi_m vss vss vdd vdd preset sky130_fd_sc_hd__and2b_4

* fine comparators: M1 and M2 sized for first-stage current at ss cold, M3 at 0.5 um for
* its resistance matching at low overdrive, lp and w3 per slice to keep each threshold
* in its trim window. c15 is wider, its pmos at the kit's minimum length of 0.35 um.
* The gain stage is 0.15 um long, since at 0.5 um it had not left the preset's kick
* behind by the latch clock at ss cold, and its pmos at 0.63 um sits between the
* flop's switching point at tt and at ss.
xc1 bus vcal1 phi_l preset dec1 amp1 vdd vss cmp_slice wp=0.84 lp=0.91 wn=1.0 l2=0.2 w3=5.41 l3=0.5 fingers3=2 wgn=0.42 wgp=0.63 lg=0.15
xc2 bus vcal2 phi_l preset dec2 amp2 vdd vss cmp_slice wp=0.84 lp=0.85 wn=1.0 l2=0.2 w3=5.50 l3=0.5 fingers3=2 wgn=0.42 wgp=0.63 lg=0.15
xc3 bus vcal3 phi_l preset dec3 amp3 vdd vss cmp_slice wp=0.84 lp=0.8 wn=1.0 l2=0.2 w3=5.64 l3=0.5 fingers3=2 wgn=0.42 wgp=0.63 lg=0.15
xc4 bus vcal4 phi_l preset dec4 amp4 vdd vss cmp_slice wp=0.84 lp=0.69 wn=1.0 l2=0.2 w3=4.01 l3=0.5 fingers3=2 wgn=0.42 wgp=0.63 lg=0.15
xc5 bus vcal5 phi_l preset dec5 amp5 vdd vss cmp_slice wp=0.84 lp=0.63 wn=1.0 l2=0.2 w3=4.27 l3=0.5 fingers3=2 wgn=0.42 wgp=0.63 lg=0.15
xc6 bus vcal6 phi_l preset dec6 amp6 vdd vss cmp_slice wp=0.84 lp=0.58 wn=1.0 l2=0.2 w3=4.51 l3=0.5 fingers3=2 wgn=0.42 wgp=0.63 lg=0.15
xc7 bus vcal7 phi_l preset dec7 amp7 vdd vss cmp_slice wp=0.84 lp=0.54 wn=1.0 l2=0.2 w3=4.74 l3=0.5 fingers3=2 wgn=0.42 wgp=0.63 lg=0.15
xc8 bus vcal8 phi_l preset dec8 amp8 vdd vss cmp_slice wp=0.84 lp=0.5 wn=1.0 l2=0.2 w3=5.00 l3=0.5 fingers3=2 wgn=0.42 wgp=0.63 lg=0.15
xc9 bus vcal9 phi_l preset dec9 amp9 vdd vss cmp_slice wp=0.84 lp=0.47 wn=1.0 l2=0.2 w3=5.20 l3=0.5 fingers3=2 wgn=0.42 wgp=0.63 lg=0.15
xc10 bus vcal10 phi_l preset dec10 amp10 vdd vss cmp_slice wp=0.84 lp=0.44 wn=1.0 l2=0.2 w3=5.51 l3=0.5 fingers3=2 wgn=0.42 wgp=0.63 lg=0.15
xc11 bus vcal11 phi_l preset dec11 amp11 vdd vss cmp_slice wp=0.84 lp=0.43 wn=1.0 l2=0.2 w3=5.40 l3=0.5 fingers3=2 wgn=0.42 wgp=0.63 lg=0.15
xc12 bus vcal12 phi_l preset dec12 amp12 vdd vss cmp_slice wp=0.84 lp=0.4 wn=1.0 l2=0.2 w3=5.83 l3=0.5 fingers3=2 wgn=0.42 wgp=0.63 lg=0.15
xc13 bus vcal13 phi_l preset dec13 amp13 vdd vss cmp_slice wp=0.84 lp=0.38 wn=1.0 l2=0.2 w3=6.09 l3=0.5 fingers3=2 wgn=0.42 wgp=0.63 lg=0.15
xc14 bus vcal14 phi_l preset dec14 amp14 vdd vss cmp_slice wp=0.84 lp=0.36 wn=1.0 l2=0.2 w3=6.34 l3=0.5 fingers3=2 wgn=0.42 wgp=0.63 lg=0.15
xc15 bus vcal15 phi_l preset dec15 amp15 vdd vss cmp_slice wp=0.91 lp=0.35 wn=1.0 l2=0.2 w3=6.75 l3=0.5 fingers3=2 wgn=0.42 wgp=0.63 lg=0.15

.ends cmp_array
