# Balun and input match

The balun (`circuits/balun.spice`) drives the gates of the four RF transconductors (`rfp` and `rfn`, each
with one I and one Q device) from the single-ended 50 ohm port `rf` between 2.40 and 2.48 GHz. It is a
lumped lattice with an L-match in front of it, a centre-tapped coil across the gates and a centre-tapped
termination of about 530 ohm. The gates take their bias from `vbrf` through the coil. Inductors are ideal L with a series R for Q = 15 at
2.44 GHz and are placed outside the drawn core. Capacitors are MIM (`cap_mim_m3_1`) and resistors are
`res_high_po`. The values are tuned for transconductors of 80/0.5 (nf = 16), two on each gate, which
with the wiring make about 0.63 pF a gate.

| Port | Meaning |
|---|---|
| rf | 50 ohm RF input, DC blocked on chip |
| rfp, rfn | transconductor gates, at vbrf for DC |
| vbrf | gate bias from the bias block (about 0.83 V), no DC current |
| vss | ground |

## Topology

The lattice has two arms from the internal node `lattice`. The low-pass arm (`lp` in series, shunt C at
rfp) drives rfp, which lags the port by about 90 degrees, and the high-pass arm (`xcn` in series, shunt L
at rfn) drives rfn, which leads it by about 90 degrees, so the gates are in antiphase. Each arm has a
reactance of about 150 ohm, and `xcport` (series) with `lshunt` (shunt) matches what is left to 50 ohm.

An arm gives exactly 90 degrees when its series and shunt reactances are equal, so balance is lost when
one of them moves. The gates alone are more capacitance than the low-pass arm can take, so they are
resonated on both sides by one symmetric coil from rfp to rfn (`lctp` and `lctn`, the two halves of a
centre-tapped spiral, coupled with k = 0.7) whose centre tap is the return. For the differential mode the
coil is 4.61 nH from each gate to the tap. On rfn that resonates the gates and leaves the high-pass arm's
shunt L. On rfp it is more inductance than the gates need, and `xcp` carries the low-pass arm's shunt C
plus 0.35 pF to take it up. Both arms then hang on one MIM each (`xcp` and `xcn`), which move together
over the cap corners.

For the common mode the two halves' fluxes cancel, and the coil is only its leakage inductance, about
16 ohm at 2.43 GHz with the gates. The earlier balun had a separate coil from each gate to the return,
which resonated the common mode as well (156 ohm at tt). Why the gate common mode must be a low
impedance is described below. The coupling of 0.7 is an assumption for a symmetric spiral, since the
block uses ideal inductors, and the loss of each half is set for Q = 15 in the differential mode.

The termination is two 266 ohm resistors from the gates to a centre tap at RF ground, 532 ohm
differential. The coil's loss is the same on both gates (about 1.06 kohm a side in the differential
mode), so each gate sees about 212 ohm. That is 1.2 dB more step-up than the 400 ohm of the first cut,
a little over the 1 dB aimed for, which the noise figure at tt needs (below). Compression at -20 dBm
holds at every corner (the README's results).

The return is the unusual part. The ground ends of `lshunt`, the coil and the termination go to node
`bias`, not to vss, and `bias` is fed from vbrf through about 600 ohm (`xrfeed`). Every gate therefore
reaches vbrf through inductors, so at 10 MHz the termination's noise is shorted away from the gates, and
the only resistor between vbrf and the gates feeds both alike, so its noise arrives as common mode. The
bias block must charge `bias` within the supply ramp, so its bypass is only 3 pF. A 3 pF capacitor is 22
ohm at 2.44 GHz, and as a common impedance in every return it cost 23 degrees of phase balance in the
first cut. `lbypass` makes the bypass series-resonant at 2.44 GHz (1.45 ohm of loss) and leaves the 3 pF
at low frequency.

## Gate common mode and the I/Q phase

Node x of each path carries the doubled LO at 2.43 GHz with about 150 mV of amplitude, and since the two
pairs of a path share their LO phases, x is the same on both transconductors of a path. It reaches the
gates through each transconductor's Cgd as a common-mode current. The transconductors' square law then
mixes a common-mode gate voltage at the doubled LO with the differential RF, and the product lands at
the IF. The gates are shared by I and Q, so the I path mixed in the doubled LO that Q had put on the
gates, and the other way round.

With the earlier coils (156 ohm of gate common-mode impedance) this gave 5.5 degrees of I/Q phase error
and 1.25 dB of I/Q gain error in the balun mode of the characterization at tt (`python3 -m
woomix.characterize tt --balun`), against 0.1 degrees and 0.13 dB with the gates driven by ideal
sources. A copy of the balun with an ideal common-mode short at the gates (two 100 nH coils coupled with
k = -0.999) gave 0.03 degrees and 0.10 dB, so the common mode alone was the cause. With the
centre-tapped coil the balun mode gives 0.41 degrees at tt and 0.05 degrees at ss_hot, and the system
bench at tt gave 0.48 degrees against 4.3 degrees before (`signoff sim signoff/woomix.toml system
--corner tt --samples 0`, the 466 ohm version of this balun).

## Common-mode rejection and the offset on I

Node x of each path carries the doubled LO at 2.43 GHz with about 150 mV of amplitude, and since the
two pairs of a path share their LO phases, x is the same on both transconductors of a path. It reaches
the gates through each transconductor's Cgd as a common-mode current. If the balun turns part of that
into a differential gate voltage, the transconductors mix it with x itself and the result is a DC
offset at the IF.

That was the 18.5 mV offset before calibration on I at tt. A copy of the noise deck with the RF tone
off, run to 200 ns at tt with the DAC at mid code, gave the following. The symmetric stand-in replaces
the balun with the same network on both gates (200 ohm, 10 nH and 0.24 pF to the return) and the port
open. The extra gate loads are two 40/0.5 devices on each gate, which give the gate capacitance of the
80/0.5 transconductors to the first-cut core.

| Balun | Core and gate load | Offset on I | Offset on Q | rfp - rfn at 2.43 GHz |
|---|---|---|---|---|
| first cut, 3 pF return | first cut | 20.8 mV | 4.6 mV | 5.2 mV |
| symmetric stand-in | first cut | 1.2 mV | 1.2 mV | |
| first cut, 3 pF return | first cut, extra load as 80/0.5 | 9.9 mV | 11.4 mV | 3.5 mV |
| separate gate coils | first cut, extra load as 80/0.5 | 0.63 mV | 3.4 mV | 0.59 mV |
| first cut, 3 pF return | core candidate with 80/0.5 | 37.5 mV | 40.0 mV | 6.6 mV |
| separate gate coils | core candidate with 80/0.5 | -0.37 mV | 9.7 mV | 1.05 mV |

The runs are scratch copies of the noise deck's netlist at tt (`signoff sim signoff/woomix.toml noise
--corner tt` writes it), with `prf_dbm` at -200, the main transient cut at 200 ns, and the offset taken
as the mean of `v(if_ip) - v(if_in)` (and of Q). It reads the same from 60 to 130 ns and from 130 to
200 ns. With the first-cut balun and core the differential gate voltage lies 16 degrees from x of the
I path and 113 degrees from x of Q, which is why I takes most of it. The last two rows run the core
candidate (commit a79d389 of the core's branch, with its bias block) in place of the first-cut core.
Its 80/0.5 transconductors have twice the Cgd, so the first-cut balun gives it about 40 mV on both
paths. With the balun that had separate gate coils the differential gate voltage is 6 times smaller and lies 31 degrees from x of
Q, which is why Q keeps 9.7 mV. The 1.2 mV left with the symmetric stand-in is common to both paths and comes from
the rest of the chain. The figure that `balun_ac.sp` prints for this is `common_to_differential_ohm`,
the differential gate voltage for 1 A of common-mode current into each gate at 2.43 GHz: 48 ohm for
the first-cut balun (34 ohm with the 80/0.5 gates), 5.7 ohm for the balun with separate gate coils and
0.9 ohm for this one at tt.

## Values

| Element | Value | Reason |
|---|---|---|
| xcport | w = l = 35.03 um, 2.5 pF | series arm of the match, port DC block (metal3 plate on rf) |
| lshunt, rshunt | 16.25 nH, 16.61 ohm | shunt arm of the match |
| lp, rlp | 9.14 nH, 9.34 ohm | low-pass arm |
| xcp | w = l = 21.45 um, 0.93 pF | shunt C of the low-pass arm and 0.35 pF against the coil on rfp |
| xcn | w = l = 15.15 um, 0.47 pF | high-pass arm |
| lctp, lctn, rctp, rctn | 2 x 2.712 nH, k = 0.7, 4.71 ohm each | centre-tapped gate coil, 4.61 nH a side differential, Q = 15 |
| xrtp, xrtn | w = 6 um, l = 3.454 um, 266 ohm each | termination, 532 ohm differential |
| xrfeed | w = 2 um, l = 2.5 um, 606 ohm | keeps the RF return off vbrf |
| lbypass, rbypass | 1.42 nH, 1.45 ohm | series resonance with xcbypass at 2.44 GHz |
| xcbypass | w = l = 38 um, 2.91 pF | RF ground of the returns |
| cw* | 10 to 40 fF | estimated wire loads (40 fF on rfp and rfn for the run into the core) |
| cprf, cplattice | 21 fF, 5 fF | estimated metal3 plate to substrate of xcport and xcn |

The coil and termination came from hand values (the old `ln` as the coil's differential inductance, the
old `lgate` taken up by `xcp`, the termination scaled for equal loads), and then a Nelder-Mead search (a
scratch script around `balun_ac.sp`, not kept) moved xcport, lshunt, lp, xcp, xcn and the coil with the
termination fixed (then 278 and 254 ohm, which the equal 266 ohm resistors replaced with the same A_b and
S11 at tt), weighing A_b at tt first and S11 at tt, hh 85 C and ll -40 C after it. It changed the
values by under 4%.

## Results

`benches/balun_ac.sp` drives `rf` from a 0 V source with `ac 1` through a noiseless 50 ohm, holds vbrf
at 0.83 V, and loads each gate with two 80/0.5 transconductors with their drains at 0.15 V (the running
mean of x is 0.16 V) plus 15 fF of wire. S11 is `db(2*v(rf) - 1)`, A_b is
`mag(v(rfp) - v(rfn)) / mag(v(rf))`, the amplitude balance is `db(v(rfp)/v(rfn))` and the phase error is
`cph(-v(rfp)/v(rfn))`, from `ac lin 9 2.40e9 2.48e9`, and the ranges are over those nine frequencies.
The common-mode figure is `mag(v(rfp) + v(rfn))/2` for 1 A into each gate at 2.43 GHz. The gate noise
is `v(rfp,rfn)` at 10 MHz. The deck runs from `benches/` with `ngspice -b balun_ac.sp` at tt. The res and
cap corners come from the kit's hh and ll sections, with the command in the deck's header (for example
`sed 's/ tt$/ hh/; s/^\.temp 27/.temp 85/' balun_ac.sp | ngspice -b`). Those sections keep the tt
transistors, whose gate capacitance is within 1% of ss and ff.

| Corner | S11 max | A_b | rfp/rfn amplitude | Phase error | Gate common mode | Common to differential | Gate noise at 10 MHz |
|---|---|---|---|---|---|---|---|
| tt, 27 C | -19.9 dB | 2.90 to 2.94 (9.2 to 9.4 dB) | -0.00 to +0.01 dB | -0.37 to -0.23 deg | 15.8 ohm | 1.1 ohm | 0.38 nV/sqrt(Hz) |
| hh, 85 C | -13.0 dB | 3.14 to 3.36 (9.9 to 10.5 dB) | +0.00 to +0.06 dB | -1.8 to -0.8 deg | 23.4 ohm | 2.6 ohm | 0.41 |
| hh, -40 C | -13.9 dB | 3.08 to 3.26 (9.8 to 10.3 dB) | +0.00 to +0.06 dB | -1.8 to -0.8 deg | 23.3 ohm | 2.5 ohm | 0.33 |
| ll, 85 C | -18.1 dB | 2.45 to 2.57 (7.8 to 8.2 dB) | +0.07 to +0.11 dB | -0.9 to -0.4 deg | 10.1 ohm | 3.0 ohm | 0.41 |
| ll, -40 C | -17.5 dB | 2.35 to 2.47 (7.4 to 7.8 dB) | +0.07 to +0.11 dB | -1.0 to -0.4 deg | 10.1 ohm | 3.0 ohm | 0.33 |

The balun with separate gate coils and a 466 ohm termination gave -20.8 dB, 2.77 to 2.81, -0.27 to +0.25
dB, +0.1 to +1.5 degrees and 156 ohm of gate common mode at tt, and 1.2 dB of amplitude imbalance at the
cap corners. The short common mode holds the gates in antiphase, so the imbalance at the cap corners is
now 0.11 dB. The match at hh, 85 C is 1.7 dB worse than before, and the 532 ohm termination gives 0.4 dB
more A_b at tt, which the noise figure at tt needs now that the I path no longer gains from the other
path's doubled LO.

## Open problems

- S11 at hh, 85 C is -13.0 dB.
- A_b runs from 7.4 dB (ll, -40 C) to 10.5 dB (hh, 85 C), because the lattice's step-up grows with the
  termination and the MIM.
- Most of the gate noise at the IF is the series R of the inductor model, which is noisy at 10 MHz too.
  A real spiral has less resistance at 10 MHz than at 2.44 GHz, so the figure is pessimistic.
- The coil's coupling of 0.7 is assumed. With k = 0.5 and the same differential inductance the gate
  common mode is 34 ohm at tt (`balun_ac.sp` on a copy), so a drawn coil must be checked for it.
- rf has no DC path on chip. Pad and ESD capacitance is not in the block beyond the 30 fF wire estimate.
- Not run in balun_ac.sp: large-signal drive and mismatch. The whole chain runs in the system,
  compression and noise benches.
