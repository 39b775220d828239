* woomix mixer core, I and Q paths with the last LO inverters, flat as drawn
* (layout/mixer_core.py). I doubles 0/180 to 0, Q doubles 45/225 to 90.
* Net names: la/lb inverter outputs, ga/gb pair gates, xp/xn transconductor drains,
* bsp/bsn bleeder sources; suffix _i or _q for the path.
.subckt mixer_core rfp rfn lo0b lo45b lo180b lo225b sum_ip sum_in sum_qp sum_qn vbpair vbp_i vbp_q vdd vss

* last LO inverters, weak on purpose
* The load is mostly the coupling MIM, so a weak inverter gives the slow, nearly
* triangular edges that let node x dip into triode at each LO crossing. The long
* channel gives the same drive with much more gate area, so threshold mismatch moves
* the I and Q edges apart far less than in 0.15 um devices. The drawn core's wiring adds
* about 30% to their load, and the edges are slew limited, so they are 1.5 times the
* first schematic's 8.3/3.5 to keep the gate swing.
xpa_i la_i lo0b vdd vdd sky130_fd_pr__pfet_01v8 w=12.4 l=0.5 nf=2 ad=1.8 as=3.6 pd=13 ps=26
xna_i la_i lo0b vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.5 nf=2 ad=0.75 as=1.5 pd=5.8 ps=11.6
xpb_i lb_i lo180b vdd vdd sky130_fd_pr__pfet_01v8 w=12.4 l=0.5 nf=2 ad=1.8 as=3.6 pd=13 ps=26
xnb_i lb_i lo180b vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.5 nf=2 ad=0.75 as=1.5 pd=5.8 ps=11.6
xpa_q la_q lo45b vdd vdd sky130_fd_pr__pfet_01v8 w=12.4 l=0.5 nf=2 ad=1.8 as=3.6 pd=13 ps=26
xna_q la_q lo45b vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.5 nf=2 ad=0.75 as=1.5 pd=5.8 ps=11.6
xpb_q lb_q lo225b vdd vdd sky130_fd_pr__pfet_01v8 w=12.4 l=0.5 nf=2 ad=1.8 as=3.6 pd=13 ps=26
xnb_q lb_q lo225b vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.5 nf=2 ad=0.75 as=1.5 pd=5.8 ps=11.6

* coupling caps, about 740 fF against about 130 fF of pair gates, upright for the cap row
* Top plate (first terminal) on the pair gate, so the bottom plate's substrate
* capacitance loads the inverter and not the gate.
xcca_i ga_i la_i sky130_fd_pr__cap_mim_m3_1 w=12 l=30
xccb_i gb_i lb_i sky130_fd_pr__cap_mim_m3_1 w=12 l=30
xcca_q ga_q la_q sky130_fd_pr__cap_mim_m3_1 w=12 l=30
xccb_q gb_q lb_q sky130_fd_pr__cap_mim_m3_1 w=12 l=30

* gate bias from the replica, R_b(C_c + C_g) about 6 ns
xrba_i vbpair ga_i vss sky130_fd_pr__res_high_po w=0.35 l=7.5
xrbb_i vbpair gb_i vss sky130_fd_pr__res_high_po w=0.35 l=7.5
xrba_q vbpair ga_q vss sky130_fd_pr__res_high_po w=0.35 l=7.5
xrbb_q vbpair gb_q vss sky130_fd_pr__res_high_po w=0.35 l=7.5

* RF transconductors
* Width at L = 0.5 sets G_c and the flicker noise per unit of G_c. Vgs stays at the
* replica's density, so the overdrive at ss_cold keeps its margin over the -20 dBm gate peak.
* Drawn as two 40/0.5 halves each, in a common-centroid quad of the four.
xgp_i xp_i rfp vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=12.8 as=13.57 pd=89.2 ps=96.5
xgn_i xn_i rfn vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=12.8 as=13.57 pd=89.2 ps=96.5
xgp_q xp_q rfp vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=12.8 as=13.57 pd=89.2 ps=96.5
xgn_q xn_q rfn vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=12.8 as=13.57 pd=89.2 ps=96.5

* gate-pumped pairs, x follows the higher gate
* 27/0.2 has 1.8 times the gate area of 20/0.15 against the pairs' flicker noise,
* which reaches the IF through the transconductor whenever it is in triode.
* Drawn as two 13.5/0.2 halves each, interleaved in one row per path.
xpap_i sum_ip ga_i xp_i vss sky130_fd_pr__nfet_01v8 w=27 l=0.2 nf=6 ad=3.92 as=5.22 pd=28.7 ps=38.3
xpbp_i sum_ip gb_i xp_i vss sky130_fd_pr__nfet_01v8 w=27 l=0.2 nf=6 ad=3.92 as=5.22 pd=28.7 ps=38.3
xpan_i sum_in ga_i xn_i vss sky130_fd_pr__nfet_01v8 w=27 l=0.2 nf=6 ad=3.92 as=5.22 pd=28.7 ps=38.3
xpbn_i sum_in gb_i xn_i vss sky130_fd_pr__nfet_01v8 w=27 l=0.2 nf=6 ad=3.92 as=5.22 pd=28.7 ps=38.3
xpap_q sum_qp ga_q xp_q vss sky130_fd_pr__nfet_01v8 w=27 l=0.2 nf=6 ad=3.92 as=5.22 pd=28.7 ps=38.3
xpbp_q sum_qp gb_q xp_q vss sky130_fd_pr__nfet_01v8 w=27 l=0.2 nf=6 ad=3.92 as=5.22 pd=28.7 ps=38.3
xpan_q sum_qn ga_q xn_q vss sky130_fd_pr__nfet_01v8 w=27 l=0.2 nf=6 ad=3.92 as=5.22 pd=28.7 ps=38.3
xpbn_q sum_qn gb_q xn_q vss sky130_fd_pr__nfet_01v8 w=27 l=0.2 nf=6 ad=3.92 as=5.22 pd=28.7 ps=38.3

* PMOS bleeders with degeneration, gates from the TIA servo
* 300 um2 and about 180 ohm leave vbp near 0.3 V at ss_cold, so the servo's preset sink
* stays saturated. Scaled from the 400/0.5 device, sigma(dI) is about 1.7 uA at 0.65 mA.
* Each degeneration resistor is five 5.73 um strips in parallel (0.55 square in all),
* the widest strip the kit's high-ohm poly offers.
xbp_i sum_ip vbp_i bsp_i vdd sky130_fd_pr__pfet_01v8 w=600 l=0.5 nf=30 ad=92.8 as=92.8 pd=649 ps=649
xbn_i sum_in vbp_i bsn_i vdd sky130_fd_pr__pfet_01v8 w=600 l=0.5 nf=30 ad=92.8 as=92.8 pd=649 ps=649
xrdp_i vdd bsp_i vss sky130_fd_pr__res_high_po w=5.73 l=15.75 m=5
xrdn_i vdd bsn_i vss sky130_fd_pr__res_high_po w=5.73 l=15.75 m=5
xbp_q sum_qp vbp_q bsp_q vdd sky130_fd_pr__pfet_01v8 w=600 l=0.5 nf=30 ad=92.8 as=92.8 pd=649 ps=649
xbn_q sum_qn vbp_q bsn_q vdd sky130_fd_pr__pfet_01v8 w=600 l=0.5 nf=30 ad=92.8 as=92.8 pd=649 ps=649
xrdp_q vdd bsp_q vss sky130_fd_pr__res_high_po w=5.73 l=15.75 m=5
xrdn_q vdd bsn_q vss sky130_fd_pr__res_high_po w=5.73 l=15.75 m=5
.ends
