* woomix LO drivers, all but the last inverter of each chain
.subckt lo_driver lo0 lo45 lo180 lo225 lo0b lo45b lo180b lo225b vdd vss
xc0 lo0 lo0b vdd vss lo_chain
xc45 lo45 lo45b vdd vss lo_chain
xc180 lo180 lo180b vdd vss lo_chain
xc225 lo225 lo225b vdd vss lo_chain
.ends

* three inverters, fanout about 3 a stage, output inverted
.subckt lo_chain in out vdd vss
* input stage, small so the synthesizer line sees little load
xp1 a in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn1 a in vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* P/N of 2.5 keeps the crossings centred at 1.215 GHz
xp2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=2 ad=0.65 as=1.3 pd=5.08 ps=10.16
xn2 b a vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=2 ad=0.26 as=0.52 pd=2.38 ps=4.76
* drives the wire to the core and the last inverter there
xp3 out b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xn3 out b vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=4 ad=0.7 as=1.04 pd=5.96 ps=8.94
* estimated wire loads
ca a vss 2f
cb b vss 4f
cout out vss 25f
.ends
