* ota: fully differential two-stage Miller OTA with resistive CMFB
.subckt ota inp inn outp outn vocm vbn vdd vss

* input pair, 24 um2 each for offset, 50 uA each
xm1 stage_p inp tail vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=6.96 as=6.96 pd=26.32 ps=38.32
xm2 stage_n inn tail vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=6.96 as=6.96 pd=26.32 ps=38.32

* tail, 100 uA (10x the bias diode)
xm5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 nf=10 ad=14.5 as=14.5 pd=55.8 ps=65.8

* First-stage loads: 30 uA fixed and 20 uA from the CMFB, which can move each load between
* 30 and 70 uA. The CMFB needs that much authority to pull the OTA out of overload at power-up,
* where with a 10 uA share the outputs sat at the rail for 100 ns at ss_cold.
xm3 stage_p cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xm4 stage_n cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xm3b stage_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=1 nf=2 ad=3.92 as=3.92 pd=15.16 ps=29.16
xm4b stage_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=1 nf=2 ad=3.92 as=3.92 pd=15.16 ps=29.16

* NMOS second stage, so that the first-stage outputs sit one NMOS Vgs up and the input pair
* keeps its drain headroom at ss_cold. Each also sinks the DC current of its feedback resistor.
xm6 outp stage_p vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32
xm7 outn stage_n vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32

* second-stage loads, about 130 uA (15x the PMOS bias diode)
xm8 outp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=6 ad=17.4 as=17.4 pd=63.48 ps=83.48
xm9 outn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=6 ad=17.4 as=17.4 pd=63.48 ps=83.48

* PMOS bias, 10 uA
xm15 pbias vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm16 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller compensation: Rz about 1.5 kohm, Cc 0.5 pF
xrz_p stage_p zero_p vss sky130_fd_pr__res_high_po w=1 l=3.44
xrz_n stage_n zero_n vss sky130_fd_pr__res_high_po w=1 l=3.44
xcc_p zero_p outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcc_n zero_n outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* output common-mode sense, 25 kohm each
xrcm_p outp sense vss sky130_fd_pr__res_high_po w=0.5 l=37.4
xrcm_n outn sense vss sky130_fd_pr__res_high_po w=0.5 l=37.4

* CMFB amplifier, 20 uA. The wide pair keeps ctail above Vdsat at ss_cold (vocm 0.85 V).
xm10 cref vocm ctail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=22.32 ps=32.32
xm11 cmfb sense ctail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=22.32 ps=32.32
xm12 cref cref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm13 cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm14 ctail vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=11.16 ps=21.16

* estimated wire loads
cw_outp outp vss 10f
cw_outn outn vss 10f
cw_stage_p stage_p vss 5f
cw_stage_n stage_n vss 5f
cw_tail tail vss 5f
cw_sense sense vss 5f
cw_cmfb cmfb vss 5f
cw_ctail ctail vss 3f
cw_pbias pbias vss 5f
.ends ota
