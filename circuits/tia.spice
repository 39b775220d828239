* tia: transimpedance amplifier with summing-node common-mode servo
.subckt tia sum_p sum_n if_p if_n vbp vocm vsum vbn vdd vss

* inverting from sum_p to if_p
xota sum_n sum_p out_p out_n vocm vbn vdd vss ota

* Loop-break probes for the tia testbench (zero volts in normal use).
vbreak_p if_p out_p dc 0
vbreak_n if_n out_n dc 0

* feedback: Rf about 4 kohm, Cf 1 pF for a 40 MHz pole at tt
xrf_p if_p sum_p vss sky130_fd_pr__res_high_po w=2 l=23.4
xrf_n if_n sum_n vss sky130_fd_pr__res_high_po w=2 l=23.4
xcf_p if_p sum_p sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcf_n if_n sum_n sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* summing-node filter for the 2.43 GHz common-mode current, 1 pF
xcs_p sum_p vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcs_n sum_n vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* summing-node common-mode servo: average of the summing nodes, 50 kohm each
xra_p sum_p average vss sky130_fd_pr__res_high_po w=0.5 l=75
xra_n sum_n average vss sky130_fd_pr__res_high_po w=0.5 l=75

* Two stages, because the bleeder gates sit as low as 0.15 V at ss_cold (PMOS Vt near 1 V) and
* only a common-source NMOS output reaches there. The 50 kohm degeneration and the 4 pF Miller
* capacitor put the loop crossover near 2.5 MHz, below the summing-node pole (Rf with Cs + Cf).

* first stage, 3.7 uA. Two inversions, so vbp rises with the summing-node common mode.
xms1 mirror vsum deg_ref vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms2 first average deg_sense vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrd_ref deg_ref stail vss sky130_fd_pr__res_high_po w=0.5 l=76
xrd_sense deg_sense stail vss sky130_fd_pr__res_high_po w=0.5 l=76
xms3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16
xms4 first mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16
xms5 stail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage, about 17 uA
xmo vbp first vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16
xml vbp sbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16
xmsb sbias sbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsn sbias vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Miller compensation: 3.6 kohm, 4 pF
xrzs first szero vss sky130_fd_pr__res_high_po w=1 l=10
xccs szero vbp sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6

* estimated wire loads
cw_sum_p sum_p vss 10f
cw_sum_n sum_n vss 10f
cw_vbp vbp vss 20f
cw_average average vss 5f
cw_mirror mirror vss 3f
cw_stail stail vss 3f
cw_first first vss 3f
cw_sbias sbias vss 3f
.ends tia
