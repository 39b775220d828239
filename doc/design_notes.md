# Design notes

## How the mixer converts

Each path has two RF transconductors (nfet_01v8 40/0.5, 20 um2 each), one on rfp and one on rfn. On the
drain of each (node x) sits a gate-pumped pair: two nfet_01v8 10/0.15 with common source and drain, whose
gates take antiphase half-rate LO phases (I: 0 and 180 degrees, Q: 45 and 225). The pair follows the
higher of its two gates, so x is a full-wave rectified copy of the LO at 2.43 GHz. When x falls below the
transconductor's saturation edge, the drain current becomes beta (Vgs - Vt - Vds/2) Vds, and the product
of the RF gate voltage with the 2.43 GHz swing of x is the IF current.

The pair gates are driven by weak last inverters (1.2/0.5 um) through 250 fF MIMs and biased through
20 kohm from vbpair, a diode copy of the pair device at its crossing density. The gate edges are then 150
to 300 ps long, and at each LO crossing both gates sit near vbpair, the pair turns off and the
transconductor pulls x down to its source. vbrf comes from a 16/0.5 diode copy of the transconductor, so
both biases track Vt over the corners.

We measured one path with `python3 -m woomix.characterize CORNER` (bench `benches/path_char.sp`: real LO
drivers from 50 ohm bench sources, mixer core, bias block, RF at exactly twice the LO so the IF is DC, and
G_c taken from the DC currents at four RF phases). The summing nodes are held at 1.1 V by bench sources in
this run and the bleeders are off, so the TIA is not in it. The system and compression benches cover the
whole chain.

| Corner | G_c I / Q (mS) | Branch DC current (mA) | x range (V) | Transconductor Vdsat (V) | vbrf, vbpair (V) |
|---|---|---|---|---|---|
| tt | 0.933 / 0.928 | 0.362 | 0.024 to 0.481 | 0.178 | 0.829, 0.580 |
| ss_cold | 0.996 / 0.989 | 0.351 | 0.026 to 0.448 | 0.138 | 0.860, 0.674 |
| ss_hot | 0.660 / 0.649 | 0.344 | 0.041 to 0.385 | 0.215 | 0.838, 0.581 |
| ff_hot | 0.905 / 0.902 | 0.363 | 0.020 to 0.495 | 0.211 | 0.803, 0.499 |

At every corner x swings from above the saturation edge (Vdsat from an operating point of the device at
vbrf) down to within 41 mV of the source. The I and Q conversion angles differ by 89.2 to 91.8 degrees.
ss_hot is the weak corner, because beta at 85 C is about half of its value at -40 C. The waveforms are in `doc/figures/x_waveform.png` (made by `python3 -m woomix.plots` from the
same runs).

## Budgets on the measured G_c

Gain is A_b G_c R_f. With A_b from the balun's ac runs (2.59 at tt, 2.9 at ss_cold and ss_hot, 2.2 at
ff_hot) and R_f of about 4 kohm (3.4 kohm at res low, 4.6 kohm at res high), the estimate is 19.7 dB at
tt, 22.5 dB at ss_cold, 18.9 dB at ss_hot and 16.7 dB at ff_hot, against the 12 dB row. The whole
circuit reads lower at ss_hot (see the results table), so the estimate misses a loss there that the
characterization run, with its summing nodes held by ideal sources, does not show.

The noise budget moved. In the noise bench at tt, 84% of the frozen output noise at 10 MHz came from the
two I transconductors, more than half of it their flicker noise, which the plan's budget had not counted
at 10 MHz. That run gave 24.0 dB at tt and 31.0 dB at ss_hot (with an earlier bias block and balun), so
the nf row is not met. Larger transconductor area is the first thing to try.

The offset budget keeps its terms. The transconductors are 20 um2, the bleeders 200 um2 each with 290 ohm
of degeneration (sigma(dI) of 1.36 uA over 75 scratch seeds), and the OTA inputs 24 um2. TIA and bleeders
gave 5.6 mV sigma at the IF output in 30 scratch seeds.

## Design failures on the way

**Pair gates biased too high.** The first exploratory path had the pair gates at 0.95 V. x then stayed
between 0.37 and 0.62 V, the transconductor never left saturation, and G_c was 0.05 to 0.2 mS. Biasing
the gates where the pair turns off at the crossing (about 0.55 V at tt) brought x down to the source and
G_c to 0.9 mS. vbpair is now a replica diode of the pair device at that density.

**Stacked vbpair replica.** The first bias block made vbpair from a pair diode stacked on a
transconductor diode, 1.52 V at tt. The pair never turned off and the mixer barely converted (G_emf of
0.28 in the noise bench). A single diode of the pair device fixed it.

**Half the gain at ss_hot.** With 150 fF coupling caps the pair gates swung 1.26 V at 1.7 V, and at
85 C x rose only 50 mV above the transconductor's saturation edge. G_c fell to 0.49 mS and the whole
circuit read 10.9 dB at ss_hot in the compression bench. A lower vbrf did not help (0.50 and 0.41 mS for
1.5 and 2 times the replica width), nor did a wider pair. 250 fF coupling caps give 1.34 V of gate
swing there and 0.66 mS, and more than that gave nothing (0.65 mS at 350 fF).

**Gate bias RC of 10 ns.** With 50 kohm gate resistors the coupling caps had not settled after 12 ns and
the gates swung from 0.1 to 1.75 V. 20 kohm gives 4 ns, which is still far below the LO frequency.

**Slow vbrf after power-up.** vbrf came from a 20 uA diode and charged the balun's 20 pF RF ground through
2 kohm, and its PMOS mirror loaded the bias reference with 3.6 pF. The mixer stayed off for 300 ns after
the supply ramp and the system bench read -39 dB of gain. vbrf now has its own 200 uA branch with a small
PMOS diode, and the balun's RF ground is 3 pF through 500 ohm, so vbrf settles within the supply ramp.

**Summing nodes at the rails during power-up.** The first servo slewed at about 1 V/us and its NMOS output
stage could not raise vbp far enough to turn the bleeders off. When the mixer current arrived, the
summing nodes fell to 0.05 V, the OTA input pair switched off, and the IF outputs sat at a rail for more
than 200 ns. The servo now has a PMOS output stage that reaches from 0.1 to 1.5 V and a 60 uA first stage
(12 V/us into 5 pF), and clamps hold the summing nodes between about vocm and 1.3 V while the servo
catches up. The IF outputs are back at vocm 140 ns after the start of the supply ramp at tt.

**Clamps that conducted at ff_hot.** The first clamp gates came from a resistive divider of vdd. At
ff_hot the NMOS clamp conducted at vsum and cut the TIA bandwidth from 58 to 13 MHz. The NMOS clamps now
copy a replica diode whose source sits on vocm, so their threshold follows Vt, and the bandwidth is
45 MHz at ff_hot.

**Slow DAC reference.** The two DACs put about 8 pF of sink gates on vbdac, which a 4.9 uA master charged
with a 250 ns time constant, longer than the time before the search. The master now takes eight times
the reference current (128 units), and vbdac settles 43 ns after a 1 us supply ramp at tt.

**DAC bits with nf.** Drawing an MSB as one device with 32 fingers of 0.5 um gave 9% more current than 32
separate units. The bits are now units with m = 2^k, and the kit's mult = 2^k scales their mismatch draw
by the bit's area.

**Simulation time.** The first whole-circuit run took about 2 s of CPU per ns. The 63 separate DAC unit
instances took more than half of it, and the 5 ps step cap most of the rest. One instance a bit and a
10 ps cap brought it to under 1 s per ns.

**A second transient after reset hangs d_cosim.** The first inject deck ran its two searches as two
transients with `alterparam` and `reset` between them. The first transient finished (2.4 mV of residual),
and the second one never advanced: ngspice sat in a futex wait with the Icarus process, and sign-off
would have timed the bench out. The deck now runs one transient in which reset is asserted again at
490 ns while the injected current changes sign, and released at 560 ns for the second search.

**Differential measures in the control block.** `meas ... v(a,b)` finds no vector when only v(a) and v(b)
are saved, so the first system run measured no offset. The decks now build the difference with `let`.

## Open failures

**Residual offset at the slow corners.** At ss_cold and ss_hot the search ends 30 and 33 mV away from
zero, although the offset before the search is only 1 to 3 mV there. The IF output drifts for about
100 ns after each DAC step at those corners, so later decisions see the tail of earlier steps. The cause
is not yet found; the TIA's slower settling, the DAC reference and the comparator's kickback at 1.7 V are
the candidates.

**I/Q phase under mismatch.** Three of eight mismatch seeds give 3.2 to 4.6 degrees. The last LO
inverters are small (0.5/0.15 NMOS), and on 200 ps edges their threshold mismatch becomes skew between
the phases (10 mV on 6.5 mV/ps is 1.5 ps, 1.3 degrees at 2.43 GHz). Larger last inverters at the same
drive are the planned fix.
