* woomix mixer core, I and Q paths with the last LO inverters
.subckt mixer_core rfp rfn lo0b lo45b lo180b lo225b sum_ip sum_in sum_qp sum_qn vbpair vbp_i vbp_q vdd vss
* I doubles 0/180 to 0, Q doubles 45/225 to 90
xi rfp rfn lo0b lo180b sum_ip sum_in vbpair vbp_i vdd vss mixer_path
xq rfp rfn lo45b lo225b sum_qp sum_qn vbpair vbp_q vdd vss mixer_path
.ends

* one path: transconductor pair under two gate-pumped pairs
.subckt mixer_path rfp rfn lob_a lob_b sum_p sum_n vbpair vbp vdd vss

* last LO inverters, weak on purpose
* The load is mostly the coupling MIM, so a 1.2/0.5 um inverter gives the
* 150 to 200 ps nearly triangular edges that let node x dip into triode.
xpa la lob_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xna la lob_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb lb lob_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnb lb lob_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* coupling caps, 250 fF against about 45 fF of pair gates
* Less swing leaves x short of the saturation edge at ss_hot, where beta is lowest.
xcca la ga sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xccb lb gb sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* gate bias from the replica, RC of 4 ns settles within the reset time
xrba vbpair ga vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xrbb vbpair gb vss sky130_fd_pr__res_high_po w=0.35 l=21.5

* RF transconductors, 20 um2 each for offset
xgp xp rfp vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=6.4 as=7.54 pd=44.6 ps=53.6
xgn xn rfn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=6.4 as=7.54 pd=44.6 ps=53.6

* gate-pumped pairs, x follows the higher gate
xpap sum_p ga xp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xpbp sum_p gb xp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xpan sum_n ga xn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xpbn sum_n gb xn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* PMOS bleeders with degeneration, gates from the TIA servo
* 200 um2 and 290 ohm keep sigma(dI) near 1.4 uA at 0.6 mA
xbp sum_p vbp bsp vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=40 ad=58 as=63.8 pd=420 ps=460
xbn sum_n vbp bsn vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=40 ad=58 as=63.8 pd=420 ps=460
xrdp vdd bsp vss sky130_fd_pr__res_high_po w=20 l=16.5
xrdn vdd bsn vss sky130_fd_pr__res_high_po w=20 l=16.5

* estimated wire loads
cwla la vss 5f
cwlb lb vss 5f
cwga ga vss 8f
cwgb gb vss 8f
cwxp xp vss 5f
cwxn xn vss 5f
cwsp sum_p vss 15f
cwsn sum_n vss 15f
.ends
