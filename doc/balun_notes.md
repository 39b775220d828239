# Balun and input match

The balun (`circuits/balun.spice`) drives the gates of the four RF transconductors (`rfp` and `rfn`, each
with one I and one Q device) from the single-ended 50 ohm port `rf` between 2.40 and 2.48 GHz. It is a
lumped lattice with an L-match in front of it and a centre-tapped 466 ohm termination at the gates. The
gates take their bias from `vbrf` through inductors. Inductors are ideal L with a series R for Q = 15 at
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
rfp) drives rfp, which lags the port by about 90 degrees, and the high-pass arm (`xcn` in series, `ln` to
the return) drives rfn, which leads it by about 90 degrees, so the gates are in antiphase. Each arm has a
reactance of about 150 ohm, and `xcport` (series) with `lshunt` (shunt) matches what is left to 50 ohm.

An arm gives exactly 90 degrees when its series and shunt reactances are equal, so balance is lost when
one of them moves. The gates alone are more capacitance than the low-pass arm can take, so `lgate`
resonates them on rfp and the arm's shunt C is `xcp` alone. Both arms then hang on one MIM each (`xcp`
and `xcn`), which move together over the cap corners, and the phase error stays within 4 degrees there.
On rfn, `ln` resonates the gates and leaves the arm's shunt L.

The termination is two 233 ohm resistors from each gate to a centre tap at RF ground. The centre tap
loads the gate common mode, which keeps rfp and rfn in antiphase at the cap corners.

The return is the unusual part. The ground ends of `lshunt`, `lgate`, `ln` and the termination go to
node `bias`, not to vss, and `bias` is fed from vbrf through about 600 ohm (`xrfeed`). Every gate
therefore reaches vbrf through inductors, so at 10 MHz the termination's noise is shorted away from the
gates, and the only resistor between vbrf and the gates feeds both alike, so its noise arrives as common
mode. The bias block must charge `bias` within the supply ramp, so its bypass is only 3 pF. A 3 pF
capacitor is 22 ohm at 2.44 GHz, and as a common impedance in every return it cost 23 degrees of phase
balance and most of the common-mode rejection described below. `lbypass` makes the bypass
series-resonant at 2.44 GHz (1.45 ohm of loss) and leaves the 3 pF at low frequency.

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
| this balun | first cut, extra load as 80/0.5 | 0.63 mV | 3.4 mV | 0.59 mV |
| first cut, 3 pF return | core candidate with 80/0.5 | 37.5 mV | 40.0 mV | 6.6 mV |
| this balun | core candidate with 80/0.5 | -0.37 mV | 9.7 mV | 1.05 mV |

The runs are scratch copies of the noise deck's netlist at tt (`signoff sim signoff/woomix.toml noise
--corner tt` writes it), with `prf_dbm` at -200, the main transient cut at 200 ns, and the offset taken
as the mean of `v(if_ip) - v(if_in)` (and of Q). It reads the same from 60 to 130 ns and from 130 to
200 ns. With the first-cut balun and core the differential gate voltage lies 16 degrees from x of the
I path and 113 degrees from x of Q, which is why I takes most of it. The last two rows run the core
candidate (commit a79d389 of the core's branch, with its bias block) in place of the first-cut core.
Its 80/0.5 transconductors have twice the Cgd, so the first-cut balun gives it about 40 mV on both
paths. With this balun the differential gate voltage is 6 times smaller and lies 31 degrees from x of
Q, which is why Q keeps 9.7 mV. The 1.2 mV left with the symmetric stand-in is common to both paths and comes from
the rest of the chain. The figure that `balun_ac.sp` prints for this is `common_to_differential_ohm`,
the differential gate voltage for 1 A of common-mode current into each gate at 2.43 GHz: 48 ohm for
the first-cut balun (34 ohm with the 80/0.5 gates) and 5.7 ohm for this one at tt.

## Values

| Element | Value | Reason |
|---|---|---|
| xcport | w = l = 34.46 um, 2.40 pF | series arm of the match, port DC block (metal3 plate on rf) |
| lshunt, rshunt | 16.25 nH, 16.61 ohm | shunt arm of the match |
| lp, rlp | 9.14 nH, 9.34 ohm | low-pass arm |
| xcp | w = l = 17.05 um, 0.59 pF | shunt C of the low-pass arm |
| lgate, rgate | 7.34 nH, 7.50 ohm | resonates the rfp gates and wire |
| xcn | w = l = 15.15 um, 0.47 pF | high-pass arm |
| ln, rln | 4.56 nH, 4.66 ohm | resonates the rfn gates, shunt L of the high-pass arm |
| xrtp, xrtn | w = 6 um, l = 3.025 um, 233 ohm each | 466 ohm differential, 0.67 dB more step-up than 400 ohm |
| xrfeed | w = 2 um, l = 2.5 um, 606 ohm | keeps the RF return off vbrf |
| lbypass, rbypass | 1.42 nH, 1.45 ohm | series resonance with xcbypass at 2.44 GHz |
| xcbypass | w = l = 38 um, 2.91 pF | RF ground of the returns |
| cw* | 10 to 40 fF | estimated wire loads (40 fF on rfp and rfn for the run into the core) |
| cprf, cplattice | 21 fF, 5 fF | estimated metal3 plate to substrate of xcport and xcn |

The passive values are from an op and a 2.44 GHz ac run of each device alone at tt. The MIM bottom
plate (metal3) is the second terminal of `cap_mim_m3_1`, so plates sit on rf, lattice and vss and never
on a gate. The element values come from a Nelder-Mead search (a scratch script around this kind of deck)
over the seven values of the two arms and the match, with S11, balance, A_b and the common-mode
conversion at tt and S11 and balance at the res and cap corners in the cost.

## Results

`benches/balun_ac.sp` drives `rf` from a 0 V source with `ac 1` through a noiseless 50 ohm, holds vbrf
at 0.83 V, and loads each gate with two 80/0.5 transconductors with their drains at 0.15 V (the running
mean of x is 0.16 V) plus 15 fF of wire. S11 is `db(2*v(rf) - 1)`, A_b is
`mag(v(rfp) - v(rfn)) / mag(v(rf))`, the amplitude balance is `db(v(rfp)/v(rfn))` and the phase error is
`cph(-v(rfp)/v(rfn))`, from `ac lin 9 2.40e9 2.48e9`, and the ranges are over those nine frequencies.
The gate noise is `v(rfp,rfn)` at 10 MHz. The deck runs from `benches/` with `ngspice -b balun_ac.sp`
at tt. The res and cap corners come from the kit's hh and ll sections, with the command in the deck's
header (for example `sed 's/ tt$/ hh/; s/^\.temp 27/.temp 85/' balun_ac.sp | ngspice -b`). Those sections
keep the tt transistors, whose gate capacitance is within 1% of ss and ff.

| Corner | S11 max | A_b | rfp/rfn amplitude | Phase error | Common to differential | Gate noise at 10 MHz |
|---|---|---|---|---|---|---|
| tt, 27 C | -20.8 dB | 2.77 to 2.81 (8.9 dB) | -0.27 to +0.25 dB | +0.1 to +1.5 deg | 5.7 ohm | 0.41 nV/sqrt(Hz) |
| hh, 85 C | -14.7 dB | 3.14 to 3.25 (10.0 to 10.2 dB) | -1.19 to -0.71 dB | +2.4 to +3.8 deg | 11.3 ohm | 0.45 |
| hh, -40 C | -15.8 dB | 3.06 to 3.14 (9.7 to 9.9 dB) | -1.19 to -0.70 dB | +2.5 to +3.9 deg | 11.1 ohm | 0.36 |
| ll, 85 C | -18.9 dB | 2.37 to 2.45 (7.5 to 7.8 dB) | +0.72 to +1.21 dB | -2.1 to -0.9 deg | 3.2 ohm | 0.45 |
| ll, -40 C | -18.2 dB | 2.28 to 2.36 (7.2 to 7.5 dB) | +0.74 to +1.22 dB | -2.0 to -0.9 deg | 2.9 ohm | 0.36 |

For comparison, the first-cut balun with its 3 pF return gave -18.7 dB, 2.42 to 2.45, +1.6 to +2.3 dB and
-23 to -21 degrees at tt with the 40/0.5 gates it was tuned for, and -13.0 dB, 2.10 to 2.23, +0.3 to
+0.9 dB and -26 to -23 degrees with the 80/0.5 gates (same deck). A_b of this balun is 0.7 dB over the
2.58 that the first cut had with a 20 pF return, 400 ohm and half the gate capacitance. With the
40/0.5 gates this balun is mistuned (S11 -8.3 dB, A_b 2.05 to 2.24 at tt), so it belongs with the
80/0.5 core.

## Open problems

- The amplitude balance at the cap corners is 1.2 dB, over the 0.5 dB aim, as it was in the first cut.
  The phase stays within 4 degrees. The search could not remove it with fixed inductors.
- S11 at hh, 85 C is -14.7 dB. A shunt MIM at rf (30 fF) moved it by 0.4 dB in the search and was left
  out.
- A_b runs from 7.2 dB (ll, -40 C) to 10.2 dB (hh, 85 C), because the lattice's step-up grows with the
  termination and the MIM.
- Most of the gate noise at the IF is the series R of the inductor model, which is noisy at 10 MHz too.
  A real spiral has less resistance at 10 MHz than at 2.44 GHz, so the figure is pessimistic.
- rf has no DC path on chip. Pad and ESD capacitance is not in the block beyond the 30 fF wire estimate.
- Not run in balun_ac.sp: large-signal drive and mismatch. The whole chain runs in the system,
  compression and noise benches.
