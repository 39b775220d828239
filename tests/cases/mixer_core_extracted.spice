* mixer_core as Magic extracts it, a few of its devices and wire caps
.subckt mixer_core rfp rfn lo0b lo45b lo180b lo225b sum_ip sum_in sum_qp sum_qn vbpair vbp_i vbp_q vdd vss
X0 vss lo0b la_i vss sky130_fd_pr__nfet_01v8 ad=0.5075 pd=4.08 as=0.25375 ps=2.04 w=1.75 l=0.5
X1 bsp_q vbp_q sum_qp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X2 xp_i rfp vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X3 xn_i rfn vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X5 xp_i ga_i sum_ip vss sky130_fd_pr__nfet_01v8 ad=0.6525 pd=4.79 as=0.6525 ps=4.79 w=4.5 l=0.2
X8 vdd bsn_q vss sky130_fd_pr__res_high_po_5p73 l=15.75
X14 sum_in ga_i xn_i vss sky130_fd_pr__nfet_01v8 ad=1.305 pd=9.58 as=0.6525 ps=4.79 w=4.5 l=0.2
X16 bsn_i vbp_i sum_in vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X18 sum_qn ga_q xn_q vss sky130_fd_pr__nfet_01v8 ad=1.305 pd=9.58 as=0.6525 ps=4.79 w=4.5 l=0.2
X20 vss rfn xn_i vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X23 bsp_i vbp_i sum_ip vdd sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.5
X74 sum_qn gb_q xn_q vss sky130_fd_pr__nfet_01v8 ad=0.6525 pd=4.79 as=1.305 ps=9.58 w=4.5 l=0.2
X78 vbpair ga_q vss sky130_fd_pr__res_high_po_0p35 l=7.5
X93 gb_i vbpair vss sky130_fd_pr__res_high_po_0p35 l=7.5
X119 ga_q la_q sky130_fd_pr__cap_mim_m3_1 l=19 w=19
X182 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.305 pd=9.58 as=72.5 ps=532.47998 w=4.5 l=0.2
Cw0 bsn_i bsn_q 8.57065e-15
Cw1 bsn_i bsp_i 1.13143e-15
Cw2 bsn_i bsp_q 4.9196e-16
.ends mixer_core
