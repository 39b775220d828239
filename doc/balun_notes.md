# Balun and input match

The balun (`circuits/balun.spice`) drives the gates of the four RF transconductors (`rfp` and `rfn`, each
with one I and one Q device) from the single-ended 50 ohm port `rf` between 2.40 and 2.48 GHz. It is a
lumped lattice with an L-match in front of it and a centre-tapped 400 ohm termination at the gates. The gates
take their bias from `vbrf` through the inductors. Inductors are ideal L with a series R for Q = 15 at
2.44 GHz and are placed outside the drawn core. Capacitors are MIM (`cap_mim_m3_1`) and resistors are
`res_high_po`.

| Port | Meaning |
|---|---|
| rf | 50 ohm RF input, DC blocked on chip |
| rfp, rfn | transconductor gates, at vbrf for DC |
| vbrf | gate bias from the bias block (about 0.85 V), no DC current |
| vss | ground |

## Topology

The lattice has two arms from the internal node `lattice`. The low-pass arm (`lp` in series, `xcp` to vss)
drives rfp, which lags the port by about 90 degrees, and the high-pass arm (`xcn` in series, `ln` to ground)
drives rfn, which leads it by about 90 degrees, so the gates are in antiphase. Both arms have an impedance
of about 145 ohm, which would turn 400 ohm differential into 50 ohm. The gates add 290 fF on each side (two
nfet_01v8 W=40 L=0.5 nf=8, with drains at 0.15 V). On rfp this is taken out of `xcp` (0.24 pF instead of 0.46 pF) and on rfn `ln` is shortened to
6.8 nH so that it also resonates the gate capacitance. What is left of the gate capacitance shows up at
`lattice` as an inductive part, and `xcport` (series) with `lshunt` (shunt) matches the rest to 50 ohm.

The termination is two 200 ohm resistors from each gate to a centre tap at RF ground. The centre tap loads
the gate common mode, which is what keeps rfp and rfn in antiphase at the cap corners. With a floating
400 ohm resistor the common mode sees only the gate capacitance. A nodal model of the network (Python,
scratch), reoptimized that way, gave 5.7 degrees at tt and up to 1.5 dB and 10 degrees at the corners.

The unusual part is the return. The ground ends of `ln`, `lshunt` and the termination go to node `bias`,
not to vss, and `bias` is held at RF and IF by 20 pF (`xcbypass`) and fed from vbrf through 2 kohm
(`xrfeed`). Every gate therefore reaches vbrf through inductors (rfp through `lp` and `lshunt`, rfn
through `ln`). At 10 MHz the two gates are tied together through about 33 ohm of inductor loss resistance,
so the noise of each 200 ohm half of the termination reaches its gate divided by about eight. The only
resistor between vbrf and the gates is `xrfeed`, and it feeds both gates alike, so its noise arrives as
common mode, which the pseudo-differential transconductors and the TIA reject. The DC blocks are `xcport` at
the port and `xcbypass` at the return.

We also simulated the usual arrangement, with the termination on the port side of 10 pF DC blocks and a
200 kohm res_high_po feed to each gate, bypassed at the vbrf end. A resistor feed puts
sqrt(4kTR)/(2 pi f tau) on its gate above its corner, where tau is the time constant of the feed, so low IF
noise needs a long tau. That variant gave 0.82 nV/sqrt(Hz) differential at 10 MHz, and its gates settled to
1 mV about 15 us after the bias ramp, against the 2000 ns startup limit. The inductor return gives less
noise and settles in 0.5 to 0.7 us.

## Values

| Element | Value | Reason |
|---|---|---|
| xcport | w = l = 35 um, 2.47 pF | series arm of the match, port DC block (metal3 plate on rf) |
| lshunt, rshunt | 15 nH, 15.33 ohm | shunt arm of the match and the DC path of rfp. A larger value lowers the RF loss but adds IF noise |
| lp, rlp | 10 nH, 10.22 ohm | low-pass arm, 153 ohm at 2.44 GHz |
| xcn | w = l = 15 um, 0.46 pF | high-pass arm, 142 ohm |
| xcp | w = l = 10.9 um, 0.24 pF | low-pass shunt less the gate capacitance. 0.1 um of side moves the phase balance by about 0.6 degree |
| ln, rln | 6.8 nH, 6.95 ohm | high-pass shunt, shortened to resonate the gate capacitance on rfn |
| xrtp, xrtn | w = 6 um, l = 2.42 um, 200 ohm each | 400 ohm differential, so A_b is about sqrt(400/50) |
| xrfeed | w = 1 um, l = 5 um, 2.0 kohm | keeps the RF return off vbrf and filters the bias block's noise (pole 4 MHz with xcbypass alone) |
| xcbypass | w = l = 100 um, 20 pF | RF ground of the lattice, 3.3 ohm at 2.44 GHz |
| cw* | 20 to 40 fF | estimated wire loads (40 fF on rfp and rfn for the run into the core) |
| cprf, cplattice | 21 fF, 5 fF | estimated metal3 plate to substrate of xcport and xcn |

The MIM bottom plate (metal3) is the second terminal of `cap_mim_m3_1`, so plates sit on rf, lattice and
vss and never on a gate. The passive values below come from a 2.44 GHz ac run of each device alone.

| Device | tt | ss (res high, cap high), 85 C | ff (res low, cap low), 85 C |
|---|---|---|---|
| xcport | 2.47 pF | 2.77 pF | 2.19 pF |
| xcn | 459 fF | 518 fF | 403 fF |
| xcp | 244 fF | 277 fF | 214 fF |
| xcbypass | 20.1 pF | 22.4 pF | 17.8 pF |
| xrtp, xrtn | 200 ohm | 233 ohm (222 at -40 C) | 177 ohm (169 at -40 C) |
| xrfeed | 2.00 kohm | 2.32 kohm | 1.78 kohm |

## Results

The testbench drives `rf` from a 0 V source with `ac 1` through 50 ohm and loads each gate with the two
transconductors, drains held at 0.15 V:

```
xmi d g vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9
xmq d g vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9
```

vbrf is an ideal 0.85 V source in the ac runs, and 0.85 V behind 3 kohm and 1.8 pF (a stand-in for the
bias block) in the noise and settling runs. S11 is `db(2*v(rf) - 1)`. A_b is
`mag(v(rfp) - v(rfn)) / mag(v(rf))`, the amplitude balance is `db(v(rfp)/v(rfn))` and the phase error is
`cph(-v(rfp)/v(rfn))`, all from `ac lin 9 2.40e9 2.48e9`. tt uses the kit's `.lib ... tt`. The other
corners include the kit's `continuous/` files by hand with `parameters_res_high` and `parameters_cap_high`
(ss) or the low ones (ff). Ranges are over the nine frequencies. The decks were scratch decks outside the
repository, and the lines above are enough to rebuild them.

| Corner | S11 max | A_b | rfp/rfn amplitude | Phase error |
|---|---|---|---|---|
| tt, 27 C | -28.7 dB | 2.58 to 2.59 (8.25 dB) | -0.32 to +0.18 dB | -0.9 to +0.8 deg |
| ss_hot, 85 C | -19.1 dB | 3.01 to 3.05 (9.6 to 9.7 dB) | -1.07 to -0.64 dB | +2.6 to +4.1 deg |
| ss_cold, -40 C | -20.8 dB | 2.91 to 2.94 (9.3 to 9.4 dB) | -1.08 to -0.64 dB | +2.7 to +4.2 deg |
| ff_hot, 85 C | -20.5 dB | 2.23 to 2.24 (7.0 dB) | +0.62 to +1.18 dB | -4.3 to -2.6 deg |
| ff_cold, -40 C | -19.2 dB | 2.15 (6.6 dB) | +0.63 to +1.19 dB | -4.1 to -2.5 deg |

At tt the transducer gain (differential gate power into 400 ohm over the available power) is -0.78 dB, and
-0.03 dB with the inductor resistors set to zero, so the inductors cost 0.75 dB. With the drains held at
0.02 V or 0.3 V instead of 0.15 V, tt stays below -23 dB for S11, between 8.15 and 8.30 dB for A_b, and
within 0.35 dB and 1.1 degrees for balance. A pad capacitance of 200 fF on rf moves S11 at tt to -19.1 dB
and leaves A_b unchanged.

### Gate noise at the IF and bias settling

The noise runs use `noise v(rfp,rfn) vsrc lin 1 10e6 10e6 1` with the 50 ohm source and the bias stand-in
noiseless. The differential density is flat from 100 kHz to 10 MHz. The settling run ramps the bias
source from 0 to 0.85 V in 1 us and measures when both gates are within 1 mV of 0.85 V.

| Corner | rfp - rfn at 10 MHz | rfp alone at 10 MHz | Gates within 1 mV, after the ramp ends |
|---|---|---|---|
| tt | 0.70 nV/sqrt(Hz) | 0.97 nV/sqrt(Hz) | 0.56 us |
| ss_hot | 0.77 | 1.00 | 0.68 us |
| ss_cold | 0.62 | 0.81 | 0.67 us |
| ff_hot | 0.76 | 1.12 | 0.47 us |
| ff_cold | 0.61 | 0.90 | 0.46 us |

At tt the differential 0.70 nV/sqrt(Hz) is made of rshunt 0.45, rlp 0.37, rln 0.33, xrtp 0.21, xrtn 0.06
and xrfeed 0.002 (nV/sqrt(Hz), added in power). The termination's share is small, so it matters little
whether the noise bench silences the termination at the IF. The single-ended figure is mostly the common-mode noise of
`xrfeed` and the stand-in's 3 kohm, through a pole at 1/(2 pi (2 kohm + 3 kohm) 20 pF) = 1.6 MHz. For
scale, one transconductor device (gate 0.85 V, drain 0.6 V, 0.56 mA) has 4.9 nV/sqrt(Hz) input-referred at
10 MHz at tt in the same kind of run, so the pair has about 7 nV/sqrt(Hz) differential and the balun adds
about 1% to that noise power. During the ramp rfp - rfn stays within 42 uV.

## Open problems

- The amplitude balance at the cap corners is 1.1 to 1.2 dB, over the 0.5 dB aim (phase stays within
  4.3 degrees). To first order the ratio rfp/rfn is 1/(w^2 L C), with L fixed and the MIM moving 12% either
  way, so no choice of lattice values removes it. Holding it would need a trimmed capacitor in one arm.
- A_b runs from 6.6 dB (ff_cold) to 9.7 dB (ss_hot). The lattice acts as an impedance inverter, so A_b grows
  with the termination and with the MIM value, and both move the same way at ss and ff. The nodal model
  found a version with extra shunt MIMs at rf and lattice that holds A_b within about 1.1 dB at 0.4 dB more
  loss. It has not been run in ngspice.
- Most of the gate noise at the IF is the series R of the inductor model, which is noisy at 10 MHz too. A
  real spiral has less resistance at 10 MHz than at 2.44 GHz, so the figure is pessimistic.
- The 2 kohm feed and 20 pF load vbrf. Here the bias block was a 3 kohm and 1.8 pF stand-in, so the settling
  with the real bias block is left to the startup bench.
- rf has no DC path on chip. Pad and ESD capacitance is not in the block beyond the 30 fF wire estimate.
- Not run: large-signal drive, the whole chain, and mismatch.
