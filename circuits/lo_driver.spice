* woomix LO drivers, all but the last inverter of each chain
.subckt lo_driver lo0 lo45 lo180 lo225 lo0b lo45b lo180b lo225b vdd vss
xc0 lo0 lo0b vdd vss lo_chain
xc45 lo45 lo45b vdd vss lo_chain
xc180 lo180 lo180b vdd vss lo_chain
xc225 lo225 lo225b vdd vss lo_chain
.ends

* three inverters, output inverted
.subckt lo_chain in out vdd vss
* input stage
* The threshold mismatch of stages 1 and 2 sets most of the I/Q phase spread, and the
* first stage's PMOS most of all. Both are at L = 0.25, since 0.225 and 0.3 moved the
* chain's duty cycle and cost G_c at ss_hot. Stage 1 is four times and stage 2 twice the
* earlier width, which halves stage 1's spread and sharpens the edge that stage 2 sees.
* The input is still under 40 fF on the synthesizer line.
xp1 a in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=4 ad=1.45 as=2.18 pd=11.16 ps=16.74
xn1 a in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* P/N of 2.5 keeps the crossings centred at 1.215 GHz
xp2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.25 nf=8 ad=2.18 as=2.72 pd=17.32 ps=21.65
xn2 b a vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 nf=4 ad=0.87 as=1.31 pd=7.16 ps=10.74
* drives the wire to the core and the last inverter there
xp3 out b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xn3 out b vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=4 ad=0.7 as=1.04 pd=5.96 ps=8.94
* estimated wire loads
ca a vss 2f
cb b vss 4f
cout out vss 25f
.ends
