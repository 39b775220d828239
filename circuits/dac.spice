* woomix offset DAC: 6-bit binary-weighted NMOS current steering

.subckt dac d0 d1 d2 d3 d4 d5 sum_p sum_n vbdac vdd vss

* switch drivers
* dn_k drives the sum_n switch and dp_k the sum_p switch, one inverter apart, so both
* switches overlap briefly at a code change and the sink node never collapses.
xdn0n dn0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn0p dn0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdp0n dp0 dn0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp0p dp0 dn0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn1n dn1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn1p dn1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdp1n dp1 dn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp1p dp1 dn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn2n dn2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn2p dn2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdp2n dp2 dn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp2p dp2 dn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn3n dn3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn3p dn3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdp3n dp3 dn3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp3p dp3 dn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn4n dn4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn4p dn4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdp4n dp4 dn4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp4p dp4 dn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn5n dn5 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn5p dn5 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdp5n dp5 dn5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp5p dp5 dn5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* driver outputs, estimated wire load
cwdn0 dn0 vss 3f
cwdp0 dp0 vss 3f
cwdn1 dn1 vss 3f
cwdp1 dp1 vss 3f
cwdn2 dn2 vss 3f
cwdp2 dp2 vss 3f
cwdn3 dn3 vss 3f
cwdp3 dp3 vss 3f
cwdn4 dn4 vss 3f
cwdp4 dp4 vss 3f
cwdn5 dn5 vss 3f
cwdp5 dp5 vss 3f

* steering switches
* One size for every bit. The on switch runs saturated as a cascode on the sink node.
xsp0 sum_p dp0 nb0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn0 sum_n dn0 nb0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp1 sum_p dp1 nb1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn1 sum_n dn1 nb1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp2 sum_p dp2 nb2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn2 sum_n dn2 nb2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp3 sum_p dp3 nb3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn3 sum_n dn3 nb3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp4 sum_p dp4 nb4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn4 sum_n dn4 nb4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp5 sum_p dp5 nb5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn5 sum_n dn5 nb5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink nodes, estimated wire load growing with the bit's unit count
cwnb0 nb0 vss 2f
cwnb1 nb1 vss 3f
cwnb2 nb2 vss 4f
cwnb3 nb3 vss 6f
cwnb4 nb4 vss 10f
cwnb5 nb5 vss 18f

* unit sinks
* One instance a bit, m = 2^k units. The kit scales the mismatch draw by
* 1/sqrt(w l mult), and ngspice does not pass m into mult, so every instance sets
* both: the bit's current error is then that of its 2^k units. nf would not do:
* 32 fingers of 0.5 um carry 9% more than 32 separate units.
* 0.5/16 keeps the unit at about 0.2 V overdrive for matching (8 um2) and output resistance.
xu0 nb0 vbdac vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 m=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xu1 nb1 vbdac vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xu2 nb2 vbdac vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xu3 nb3 vbdac vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xu4 nb4 vbdac vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xu5 nb5 vbdac vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 m=32 mult=32 ad=0.145 as=0.145 pd=1.58 ps=1.58

* estimated wire load
cwvbdac vbdac vss 20f
cwsump sum_p vss 10f
cwsumn sum_n vss 10f

.ends dac
