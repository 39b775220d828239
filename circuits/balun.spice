* woomix balun: lattice balun and match from the 50 ohm port to the transconductor gates

.subckt balun rf rfp rfn vbrf vss

* The lattice returns to node bias rather than vss, so both gates reach vbrf through inductors.
* That shorts the termination's IF noise away from the gates and lets the bias settle within a microsecond.

* input match
xcport lattice rf sky130_fd_pr__cap_mim_m3_1 w=35.03 l=35.03 $ 2.5 pF series arm of the match and port DC block, plate on rf
lshunt lattice shunt_loss 16.25n $ shunt arm of the match
rshunt shunt_loss bias 16.61 $ Q = 15 at 2.44 GHz

* lattice, low-pass arm to rfp
lp lattice p_loss 9.14n
rlp p_loss rfp 9.34 $ Q = 15
xcp rfp vss sky130_fd_pr__cap_mim_m3_1 w=21.45 l=21.45 $ the arm's shunt C plus 0.35 pF that takes up the centre-tapped coil's extra L on rfp

* lattice, high-pass arm to rfn
xcn rfn lattice sky130_fd_pr__cap_mim_m3_1 w=15.15 l=15.15

* gate coil, centre-tapped at bias
* Each path's node x couples the doubled LO onto the gates as common mode through Cgd, and the
* transconductors' square law mixes that with the RF. The gates are shared, so each path also
* mixed in the other's LO phase (5.5 degrees of I/Q error at tt). One symmetric coil from rfp to
* rfn replaces the two coils to bias: the differential mode sees 4.61 nH a side, which resonates
* the rfn gates and leaves the high-pass arm's shunt L, while the common mode sees only the
* leakage of the two halves and about 16 ohm at 2.43 GHz. The coupling of 0.7 between the halves
* is assumed for a symmetric spiral; the loss gives Q = 15 in the differential mode.
lctp rfp ctp_loss 2.712n
rctp ctp_loss bias 4.71
lctn rfn ctn_loss 2.712n
rctn ctn_loss bias 4.71
kct lctp lctn -0.7

* termination, 532 ohm differential
xrtp rfp bias vss sky130_fd_pr__res_high_po w=6 l=3.454 $ 266 ohm, centre tap at RF ground
xrtn rfn bias vss sky130_fd_pr__res_high_po w=6 l=3.454 $ 266 ohm

* gate bias and RF ground
* The 3 pF bypass is series-resonant with lbypass at 2.44 GHz. Alone it is 22 ohm there, which
* turned the lattice's returns into an unbalanced common impedance (23 degrees of phase error).
xrfeed vbrf bias vss sky130_fd_pr__res_high_po w=2 l=2.5 $ about 600 ohm, keeps the RF return off vbrf
lbypass bias bypass_loss 1.42n
rbypass bypass_loss bypass 1.45 $ Q = 15
xcbypass bypass vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ 3 pF, kept small so vbrf rises within the supply ramp

* estimated wire loads
cwrf rf vss 30f $ estimated wire load, pad to balun
cwlattice lattice vss 20f $ estimated wire load
cwrfp rfp vss 40f $ estimated wire load, balun to the gates in the core
cwrfn rfn vss 40f $ estimated wire load, balun to the gates in the core
cwbias bias vss 30f $ estimated wire load
cwbypass bypass vss 10f $ estimated wire load

* bottom plates to substrate
cprf rf vss 21f $ estimated, metal3 plate of xcport
cplattice lattice vss 5f $ estimated, metal3 plate of xcn

.ends balun
