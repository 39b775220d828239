* woomix balun: lattice balun and match from the 50 ohm port to the transconductor gates

.subckt balun rf rfp rfn vbrf vss

* The lattice returns to node bias rather than vss, so both gates reach vbrf through inductors.
* That shorts the termination's IF noise away from the gates and lets the bias settle within a microsecond.

* input match
xcport lattice rf sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.47 pF series arm of the match and port DC block, plate on rf
lshunt lattice shunt_loss 15n $ shunt arm of the match and the DC path of rfp
rshunt shunt_loss bias 15.33 $ Q = 15 at 2.44 GHz

* lattice
lp lattice p_loss 10n $ low-pass arm, 153 ohm at 2.44 GHz
rlp p_loss rfp 10.22 $ Q = 15
xcn rfn lattice sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.46 pF high-pass arm, 142 ohm
xcp rfp vss sky130_fd_pr__cap_mim_m3_1 w=10.9 l=10.9 $ 0.24 pF plus the gates, trimmed for phase balance
ln rfn n_loss 6.8n $ short of 10 nH to tune out the gate capacitance on rfn
rln n_loss bias 6.95 $ Q = 15

* termination, 400 ohm differential
xrtp rfp bias vss sky130_fd_pr__res_high_po w=6 l=2.42 $ 200 ohm, centre tap at RF ground for balance
xrtn rfn bias vss sky130_fd_pr__res_high_po w=6 l=2.42 $ 200 ohm

* gate bias
xrfeed vbrf bias vss sky130_fd_pr__res_high_po w=2 l=2.5 $ about 500 ohm, keeps the RF return off vbrf and settles in 5 ns
xcbypass bias vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ 3 pF RF ground of the lattice, 22 ohm at 2.44 GHz; kept small so vbrf rises within the supply ramp

* estimated wire loads
cwrf rf vss 30f $ estimated wire load, pad to balun
cwlattice lattice vss 20f $ estimated wire load
cwrfp rfp vss 40f $ estimated wire load, balun to the gates in the core
cwrfn rfn vss 40f $ estimated wire load, balun to the gates in the core
cwbias bias vss 30f $ estimated wire load

* bottom plates to substrate
cprf rf vss 21f $ estimated, metal3 plate of xcport
cplattice lattice vss 5f $ estimated, metal3 plate of xcn

.ends balun
