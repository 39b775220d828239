* woomix mixer core, I and Q paths with the last LO inverters
.subckt mixer_core rfp rfn lo0b lo45b lo180b lo225b sum_ip sum_in sum_qp sum_qn vbpair vbp_i vbp_q vdd vss
* I doubles 0/180 to 0, Q doubles 45/225 to 90
xi rfp rfn lo0b lo180b sum_ip sum_in vbpair vbp_i vdd vss mixer_path
xq rfp rfn lo45b lo225b sum_qp sum_qn vbpair vbp_q vdd vss mixer_path
.ends

* one path: transconductor pair under two gate-pumped pairs
.subckt mixer_path rfp rfn lob_a lob_b sum_p sum_n vbpair vbp vdd vss

* last LO inverters, weak on purpose
* The load is mostly the coupling MIM, so a weak inverter gives the slow, nearly
* triangular edges that let node x dip into triode at each LO crossing. The long
* channel gives the same drive with much more gate area, so threshold mismatch moves
* the I and Q edges apart far less than in 0.15 um devices.
xpa la lob_a vdd vdd sky130_fd_pr__pfet_01v8 w=8.3 l=0.5 nf=2 ad=1.2 as=2.41 pd=8.88 ps=17.76
xna la lob_a vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 nf=2 ad=0.51 as=1.02 pd=4.08 ps=8.16
xpb lb lob_b vdd vdd sky130_fd_pr__pfet_01v8 w=8.3 l=0.5 nf=2 ad=1.2 as=2.41 pd=8.88 ps=17.76
xnb lb lob_b vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 nf=2 ad=0.51 as=1.02 pd=4.08 ps=8.16

* coupling caps, about 740 fF against about 130 fF of pair gates
xcca la ga sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xccb lb gb sky130_fd_pr__cap_mim_m3_1 w=19 l=19

* gate bias from the replica, R_b(C_c + C_g) about 6 ns
xrba vbpair ga vss sky130_fd_pr__res_high_po w=0.35 l=7.5
xrbb vbpair gb vss sky130_fd_pr__res_high_po w=0.35 l=7.5

* RF transconductors
* Width at L = 0.5 sets G_c and the flicker noise per unit of G_c. Vgs stays at the
* replica's density, so the overdrive at ss_cold keeps its margin over the -20 dBm gate peak.
xgp xp rfp vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=12.8 as=13.57 pd=89.2 ps=96.5
xgn xn rfn vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=12.8 as=13.57 pd=89.2 ps=96.5

* gate-pumped pairs, x follows the higher gate
* 27/0.2 has 1.8 times the gate area of 20/0.15 against the pairs' flicker noise,
* which reaches the IF through the transconductor whenever it is in triode.
xpap sum_p ga xp vss sky130_fd_pr__nfet_01v8 w=27 l=0.2 nf=6 ad=3.92 as=5.22 pd=28.7 ps=38.3
xpbp sum_p gb xp vss sky130_fd_pr__nfet_01v8 w=27 l=0.2 nf=6 ad=3.92 as=5.22 pd=28.7 ps=38.3
xpan sum_n ga xn vss sky130_fd_pr__nfet_01v8 w=27 l=0.2 nf=6 ad=3.92 as=5.22 pd=28.7 ps=38.3
xpbn sum_n gb xn vss sky130_fd_pr__nfet_01v8 w=27 l=0.2 nf=6 ad=3.92 as=5.22 pd=28.7 ps=38.3

* PMOS bleeders with degeneration, gates from the TIA servo
* 300 um2 and about 190 ohm leave vbp near 0.3 V at ss_cold, so the servo's preset sink
* stays saturated. Scaled from the 400/0.5 device, sigma(dI) is about 1.7 uA at 0.65 mA.
xbp sum_p vbp bsp vdd sky130_fd_pr__pfet_01v8 w=600 l=0.5 nf=60 ad=87 as=95.7 pd=630 ps=690
xbn sum_n vbp bsn vdd sky130_fd_pr__pfet_01v8 w=600 l=0.5 nf=60 ad=87 as=95.7 pd=630 ps=690
xrdp vdd bsp vss sky130_fd_pr__res_high_po w=30 l=16.5
xrdn vdd bsn vss sky130_fd_pr__res_high_po w=30 l=16.5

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
