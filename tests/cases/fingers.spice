* three fingers of one device, one of another, a resistor and a capacitor
.subckt core a b g s vdd vss
X0 a g s vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as=0.25 ps=2 w=2 l=0.5
X1 s g a vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2 as=0.5 ps=4 w=2 l=0.5
X2 a g s vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as=0.25 ps=2 w=2 l=0.5
X3 b g vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=6 as=1 ps=6 w=4 l=0.5
X4 vdd b vss sky130_fd_pr__res_high_po_5p73 l=15.75
Cw0 a b 1.5e-15
.ends core
