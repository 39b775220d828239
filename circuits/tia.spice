* tia: transimpedance amplifier with summing-node common-mode servo
.subckt tia sum_p sum_n if_p if_n vbp vocm vsum vbn vdd vss

* inverting from sum_p to if_p
xota sum_n sum_p out_p out_n vocm vbn vdd vss ota

* Loop-break probes for the tia testbench (zero volts in normal use).
vbreak_p if_p out_p dc 0
vbreak_n if_n out_n dc 0

* feedback: Rf about 2.5 kohm, Cf 1.6 pF for a 40 MHz pole at tt
xrf_p if_p sum_p vss sky130_fd_pr__res_high_po w=2 l=14.6
xrf_n if_n sum_n vss sky130_fd_pr__res_high_po w=2 l=14.6
xcf_p if_p sum_p sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcf_n if_n sum_n sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* summing-node filter for the 2.43 GHz common-mode current, 1 pF
xcs_p sum_p vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcs_n sum_n vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* summing-node common-mode servo: average of the summing nodes, 50 kohm each
xra_p sum_p average vss sky130_fd_pr__res_high_po w=0.5 l=75
xra_n sum_n average vss sky130_fd_pr__res_high_po w=0.5 l=75

* The bleeders are set in two parts. A 1/10 replica of a bleeder and its degeneration, fed
* from a fixed sink, presets vbp within nanoseconds of the supply ramp to a little above the
* branch current with the LO running. The servo then only trims that current down through xmo,
* and its integrator starts near the trim's turn-on point (von), so it has little to slew.
* An earlier servo built vbp from zero at power-up, and the OTA sat at a rail until 300 ns.

* first stage, about 55 uA. Two inversions, so vbp rises with the summing-node common mode.
* The wide pair, 5 kohm degeneration and wide mirror keep the tail and the mirror side of the
* pair saturated at ss_cold, where the PMOS mirror needs 1.26 V.
xms1 mirror vsum deg_ref vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
xms2 first average deg_sense vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
xrd_ref deg_ref stail vss sky130_fd_pr__res_high_po w=1 l=15
xrd_sense deg_sense stail vss sky130_fd_pr__res_high_po w=1 l=15
xms3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
xms4 first mirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
xms5 stail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=6 ad=1.45 as=1.45 pd=10.58 ps=10.58

* bleeder replica, 90 uA for up to about 0.9 mA a bleeder
xrep vbp vbp rep_s vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=63.48 ps=84.64
xrrep vdd rep_s vss sky130_fd_pr__res_high_po w=3 l=16.5
xml vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=1 m=5 ad=2.61 as=2.61 pd=18.58 ps=18.58

* trim, up to 42 uA at ss_cold and 61 uA at ss_hot
* With the LO running the whole circuit needs up to 33 uA at ss_cold and 42 uA at ss_hot. At
* 24/0.5 the trim ran out at ss_cold with the 90 uA preset. An idle LO would need the trim to
* take the whole preset, so the summing nodes then rest on the PMOS clamps.
xmo vbp first trim_s vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=52.64 ps=65.8
xrmo vdd trim_s vss sky130_fd_pr__res_high_po w=1 l=12

* integrator, 4 pF
* With 6 pF the servo's last approach after a late LO start at ff_hot had a time constant
* near 35 ns, and 200 ns after the LO start the summing nodes still moved 3 mV in 100 ns.
* 4 pF keeps 53 degrees of servo margin at tt.
xccs first von sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

* trim start point, the gate voltage of xmo at 10 uA from five copies at 50 uA
* The integrator returns to von, which a diode-connected copy can only pull up. With one copy at
* 5 uA a rising first lifted von with it, the integrator lost its capacitance and the servo rang
* for hundreds of ns after a late LO start. The 50 uA sink keeps von within 0.2 V.
xmon von von von_s vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=8 m=5 ad=6.96 as=8.7 pd=52.64 ps=65.8
xrmon vdd von_s vss sky130_fd_pr__res_high_po w=5 l=12
xmsn von vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcvon von vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* summing-node clamps
* At power-up the mixer current arrives within tens of ns, faster than the servo can follow,
* and the summing nodes would run to a rail and drag the OTA out of its input range.
* The NMOS clamps copy a 1 uA replica whose source sits on vocm, so they start to conduct
* when a summing node falls to about vocm whatever the corner, and carry well under 1 uA
* at vsum. The PMOS clamps (gate at 0.35 vdd) catch the upward run when the bleeders
* come up before the mixer.
* The NMOS clamps are 20/0.15 because at ss_cold a low-railed OTA output draws about 0.26 mA
* through each R_f, more than the bleeders can add, and with 10/0.15 clamps the operating
* point settled there (summing nodes at 0.76 V, IF at 20 mV).
xrcr vdd vcn vss sky130_fd_pr__res_high_po w=0.35 l=430
xcr vcn vcn vocm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc2 vdd vcp vss sky130_fd_pr__res_high_po w=0.5 l=215
xrc3 vcp vss vss sky130_fd_pr__res_high_po w=0.5 l=115
xcln_p vdd vcn sum_p vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xcln_n vdd vcn sum_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xclp_p vss vcp sum_p vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xclp_n vss vcp sum_n vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* estimated wire loads
cw_sum_p sum_p vss 10f
cw_sum_n sum_n vss 10f
cw_vbp vbp vss 20f
cw_average average vss 5f
cw_vcn vcn vss 3f
cw_vcp vcp vss 3f
cw_mirror mirror vss 3f
cw_stail stail vss 3f
cw_first first vss 3f
cw_von von vss 3f
cw_rep rep_s vss 3f
.ends tia
