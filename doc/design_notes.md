# Design notes

## How the mixer converts

Each path has two RF transconductors (nfet_01v8 80/0.5, 16 fingers), one on rfp and one on rfn. On the
drain of each (node x) sits a gate-pumped pair: two nfet_01v8 27/0.2 with common source and drain, whose
gates take antiphase half-rate LO phases (I: 0 and 180 degrees, Q: 45 and 225). The pair follows the
higher of its two gates, so x is a full-wave rectified copy of the LO at 2.43 GHz. When x falls below the
transconductor's saturation edge, the drain current becomes beta (Vgs - Vt - Vds/2) Vds, and the product
of the RF gate voltage with the 2.43 GHz swing of x is the IF current. G_c is therefore a fraction of the
transconductor's gm, set by how much of each 2.43 GHz period x spends in triode.

The pair gates are driven by long-channel last inverters (NMOS 5.2/0.5, PMOS 12.4/0.5 in the drawn core,
3.5/0.5 and 8.3/0.5 in the schematic work below) through 740 fF
MIMs and biased through 7 kohm from vbpair, a diode copy of the pair device at its crossing density
(80 uA into four 80/0.15 diodes, so vbpair settles quickly after the LO starts). The inverters are weak
against the coupling cap, so the gate edges are slow and nearly triangular, and at each LO crossing both
gates sit near vbpair, the pair turns off and the transconductor pulls x down to its source. vbrf comes
from a 16/0.5 diode copy of the transconductor at 200 uA, the transconductor's own density, so both
biases track Vt over the corners and the overdrive at ss_cold stays where it was.

One path is measured with `python3 -m woomix.characterize CORNER --dbm -20` (bench
`benches/path_char.sp`: real LO drivers from 50 ohm bench sources, mixer core, bias block, RF at exactly
twice the LO so the IF is DC, G_c from the DC currents at three RF phases). The summing nodes are held at
1.1 V by bench sources and the bleeders are off, so the TIA is not in it. G_c is read over 85 to 95 LO
periods after the LO starts (70.0 to 78.2 ns) and the run fails when the window 12 periods earlier
(60.1 to 68.3 ns) differs by more than 1%. The -20 dBm run puts 88.5 mV peak differential on the gates,
which is 31.6 mV peak at a matched port through a balun step-up of 2.8. The LO supply current is that of
the four LO chains and the eight last inverters together.

| Corner | G_c I / Q (mS) | x range (V) | Transconductor Vdsat (V) | Branch DC current I / Q (mA) | G_c change at -20 dBm I / Q (dB) | LO supply (mA) |
|---|---|---|---|---|---|---|
| tt | 2.016 / 1.983 | 0.008 to 0.492 | 0.178 | 0.585 / 0.600 | -0.11 / -0.11 | 1.99 |
| ss_hot | 1.240 / 1.203 | 0.011 to 0.326 | 0.215 | 0.499 / 0.506 | -0.12 / -0.11 | 1.85 |
| ss_cold | 2.190 / 2.143 | 0.008 to 0.391 | 0.139 | 0.548 / 0.560 | -0.17 / -0.16 | 1.75 |
| ff_hot | 1.859 / 1.824 | 0.007 to 0.535 | 0.212 | 0.587 / 0.603 | -0.10 / -0.09 | 2.19 |

At every corner x peaks at 1.52 times the saturation edge or more, against the 1.3 that the design
needs (Vdsat from an operating point of the transconductor at vbrf), and falls to within 11 mV of the
source. The I and Q conversion angles differ by 90.0 to 91.5 degrees without mismatch. The table is
from the design with the widened LO chains (runs written to `/tmp/chm`, also the source of the figure). ss_hot stays the weak corner because beta at 85 C is about half of its
value at -40 C. The waveforms are in `doc/figures/x_waveform.png` (made by `python3 -m woomix.plots` from
the same runs).

The earlier table here (G_c of 0.93, 0.99, 0.66 and 0.91 mS at tt, ss_cold, ss_hot and ff_hot) was read
from 12.3 to 20.6 ns, while the AC-coupled gate bias was still settling with R_b(C_c + C_g) of about
6 ns and vbpair more slowly. Those figures, and the trials of a lower vbrf, a wider pair and 350 fF
coupling caps below, are start-up figures, not the circuit's. Read in steady state, the first cut gave
0.95 mS at tt and 0.31 mS at ss_hot, with x peaking at 0.16 V under a 0.215 V saturation edge there.

### Choosing the sizes

The noise figure decided between sizings, because G_c alone does not lower it. We ran a per-device
breakdown of the noise bench's frozen-phase output noise at tt (the same deck with `noise ... 1`, so that
ngspice reports each device's share). In the first cut 56% of N_dev came from the two I transconductors
(60% of that flicker), 26% from the four pair devices (94% flicker, reaching the IF through the
transconductor's drain conductance whenever it is in triode), 12% from the bleeders and their
degeneration and under 5% from the TIA. So each lever was judged by N_dev per unit of G_c.

| Trial (all steady state) | G_c ss_hot / tt (mS) | NF at tt (dB) |
|---|---|---|
| first cut: 40/0.5, pair 10/0.15, inverter 0.5/1.2 at 0.15, 250 fF | 0.31 (not settled) / 0.95 | 24.1 |
| 80/0.5 at half the density (vbrf replica widened), inverter 1.6 times stronger, 400 fF | 0.88 / 1.08 | 25.2 |
| 40/0.5, strong inverter and a 1.6 kohm series resistor setting the edge | 0.52 / 0.82 | not run |
| as above with 3.2 kohm | 0.34 / 0.87 | not run |
| 60/0.5 at two thirds of the density, pair 15/0.15, 1.6 kohm edge | 0.76 / 0.99 | not run |
| 80/0.5 at the replica's density, pair 20/0.15, inverter 1.0/2.4 at 0.15, 530 fF | 1.13 / 1.95 | 22.2 |
| as above, inverter 2.8/6.6 at 0.52 | 1.36 / not run | 20.8 |
| as above, inverter 3.5/8.3 at 0.52 | 1.56 / 2.17 | 20.8 |
| as above, inverter 4.2/10 at 0.52 | not run | 21.2 |
| as above, inverter 5.2/12.5 at 0.52 | 1.58 / 2.08 | 21.9 |
| pair 27/0.2, inverter 3.5/8.3 at 0.5, 740 fF (the design) | 1.23 / 1.98 | 20.4 |

The NF of the first cut, of the half-density trial and of the design come from `signoff sim
signoff/woomix.toml noise --corner tt`, the others from the breakdown deck, which reads within 0.2 dB of it on the same circuit. G_c figures are
steady-state characterization runs (70 to 78 ns). Widening the
transconductor at the same current lowers its overdrive, which at tt keeps x above the saturation edge
for more of each period. Flicker noise grows with that time while G_c gains little, so the half-density
80/0.5 was worse than the first cut. Widening at the same density raises gm and G_c together and cuts
N_dev per unit of G_c by about 2, at the cost of 1.8 times the branch current at tt and twice the RF gate
capacitance. Its ss_cold overdrive is unchanged, which keeps compression there small. Long-channel last
inverters gave more gate swing at 1.7 V than the 0.15 um ones at the same W/L, and the noise figure had a
broad optimum in their drive: weaker left x short at ss_hot, stronger kept x in saturation longer at tt.
An RC-set edge did not work, because at ss_hot (res and cap high) the slower edge cost more swing than
the strong inverter won. The longer pair gave the best figure, mostly by lowering x's peak at tt and with
it the transconductor's flicker, and the larger coupling cap keeps the gate swing against its gate
load. The 80/0.5 core with the first cut's 0.15 um last inverter scaled up was committed first, and
only the LO drive, the pairs and the caps moved after that.

The design's branch current is 0.57 mA at tt, 0.50 at ss_hot, 0.54 at ss_cold and 0.57 at ff_hot, which
the PMOS bleeders carried with about 1.5 uA of sigma(dI) at their first size (400/0.5, 290 ohm); they are now 600/0.5 over about 190 ohm (see the budgets below). That is a hand estimate from
the kit's mismatch figures (0.41 mV of Vt sigma on 2.6 mS of degenerated transconductance, and 0.1% of
resistor mismatch), not yet a mismatch run at the new current.

The LO chains still deliver full edges into the larger last inverters: lo0b swings rail to rail with
10 to 90% edges of 26 to 100 ps at every corner, and the last inverters' outputs swing 1.4 to 1.9 V.
The eight last inverters draw 0.48 to 0.65 mA of the LO supply current in the table.

## Budgets on the measured G_c

Gain is A_b G_c R_f. The retuned balun gives A_b of 2.8 at tt (3.1 to 3.25 with res and cap high, 2.4 with
them low, `benches/balun_ac.sp`), and G_c runs from 1.23 mS at ss_hot to 2.17 mS at ss_cold. R_f of
4 kohm, which suited the first cut, would give about 25 dB at tt and 3 sigma of IF noise at the
comparator of 3.1 mV, which the residual budget cannot carry. R_f is now about 2.5 kohm (res_high_po
w=2 l=14.6, C_f 1.6 pF for the same pole), and the R_ref segments of the DAC reference changed with it,
so the DAC span stays a resistor ratio. The compression bench gives 20.5 dB at tt, 17.1 dB at ss_hot,
21.8 dB at ss_cold and 17.9 dB at ff_hot, with 0.05 to 0.24 dB of gain change at -20 dBm
(`signoff sim signoff/woomix.toml compression --corner C`, before the LO chains' last change). The
bleeders are 600/0.5 over about 190 ohm for the 0.5 to 0.6 mA branch current plus the R_f and DAC
currents.

The noise figure is 19.7 dB at tt and 23.6 dB at ss_hot in the `signoff run` of `.ci/run` on a clean
clone of eae1883, and 19.6 and 24.4 dB in the design runs (`signoff sim signoff/woomix.toml noise --corner
C`, after the noise bench's frozen points were made to land on the running circuit, see below) whose
breakdown follows, before the LO chains' last change. At tt the
transconductors give 65% of N_dev (40% flicker), the pairs 15%, the bleeders 12% and the OTA 5%. At
ss_hot the shares are flatter: transconductor channel 23%, pair flicker 22%, transconductor flicker 19%,
bleeders 17% and OTA 9%, and G_emf is about half that of tt. `doc/noise_notes.md` has the attempts and
their breakdowns.

The offset budget keeps its terms. The transconductors are 40 um2, the bleeders 300 um2 each with about
190 ohm of degeneration (sigma(dI) of about 1.7 uA, scaled by hand from a 75-seed run of the 400/0.5
device), and the OTA inputs 24 um2. The systematic offset on I is gone with the retuned balun (below),
and the comparator inputs have four times their first area. The residual budget, with 3 sigma of IF noise
at the comparator, is in `doc/dac_comparator_bias_notes.md`.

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
circuit read 10.9 dB at ss_hot in the compression bench. A lower vbrf (0.50 and 0.41 mS for 1.5 and 2
times the replica width), a wider pair, and coupling caps of 250 fF (0.66 mS) and 350 fF (0.65 mS) were
then compared. All of these were read from 12.3 to 20.6 ns, before the gate bias had settled, so they are
start-up figures and do not rank the levers. In steady state the 250 fF first cut gave 0.31 mS at ss_hot.

**Characterization in the start-up window.** The first characterization read G_c from 12.3 to 20.6 ns
after the LO started. The AC-coupled gates settle with R_b(C_c + C_g) of about 6 ns and vbpair more
slowly, so at ss_hot the figure was 0.66 mS against 0.31 mS from 70 to 78 ns. The bench now reads two
windows of ten LO periods after 60 ns and the run fails when they differ by more than 1%.

**Slow vbpair.** With the first cut's bias, the window check failed at ss_hot (0.3156 against 0.3086 mS,
2.3%) because the pair gates' mean still fell by about 1.5 mV every 6.6 ns at 70 ns, a time constant of
about 15 ns set by the 20 uA vbpair diode. Four times the replica current with four times the diode
(80 uA, same density) settles vbpair itself. With 530 fF coupling caps on the 20 kohm gate resistors the
check failed again (3.1% at ss_hot), so the resistors were cut to 10 and then 7 kohm as the caps grew.

**Transconductor widened at the same current.** 80/0.5 with the vbrf replica widened to keep the
current (half the density), a 1.6 times stronger last inverter and 400 fF gave 0.89 mS at ss_hot and
1.07 mS at tt, but 25.2 dB of NF at tt against 24.1. The lower overdrive keeps x above the saturation
edge for more of each period at tt, which adds flicker noise and little G_c. Widening at the replica's
density (twice the current) gave 22.2 dB with the same LO drive.

**Edges set by a resistor.** A strong last inverter with a res_high_po in series with the coupling cap
gives an edge that depends on R C rather than on the inverter's drive. With 1.6 kohm and the 40/0.5
transconductor G_c was 0.52 mS at ss_hot and 0.82 mS at tt, and with 3.2 kohm 0.34 and 0.87 mS. The
slower edge cost more gate swing at ss_hot (res and cap high) than the full-rail inverter gave, so the
weak long-channel inverter was kept.

**Raised vbpair.** Four times the replica density (vbpair 68 mV higher) lifted x's peak at ss_hot from
0.25 to 0.30 V, but x's trough rose to 63 mV, beyond the 50 mV allowed, and G_c gained only 13%
(0.59 mS). vbpair stays at the pair's crossing density.

**Last inverter drive.** With the 80/0.5 core the NF at tt had a broad optimum in the last inverter's
drive: 22.2 dB with 1.0/2.4 um at 0.15 um, 20.8 dB with 2.8/6.6 and 3.5/8.3 at 0.52 um, 21.2 and 21.9 dB
with 4.2/10 and 5.2/12.5. A weak drive leaves x short at ss_hot, and a strong one keeps x in saturation
longer at tt, where the transconductor's flicker grows with that time. At the same W/L a 0.5 um device
drives much harder than a 0.15 um one, because the short device is velocity saturated.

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
486 ns while the injected current changes sign, and released at 520 ns for the second search (490 and
560 ns before the time cut described in "Simulation time" below).

**Differential measures in the control block.** `meas ... v(a,b)` finds no vector when only v(a) and v(b)
are saved, so the first system run measured no offset. The decks now build the difference with `let`.

**OTA held at a rail after power-up.** At ss_cold and ss_hot the search ended 30 and 33 mV off. With the
summing nodes, vbp, the codes and the comparator outputs saved, the cause was the servo output vbp, which
started from 0 V. The bleeders came up fully on, the summing nodes rose to 1.5 V and the IF outputs to
1.6 V, and when the servo caught up the OTA flipped to its low rail: the outputs sat at 0.01 to 0.03 V
from 130 to 230 ns at ss_hot, while the NMOS clamps held the summing nodes at 0.65 V. With its gates at
1.5 V the input pair and its tail collapse to about 0.13 V, and a CMFB share of only 10 uA left 4 uA to
recharge the Miller capacitor, about 100 ns. The OTA loads now have 30 uA fixed plus 20 uA from the CMFB
(30 to 70 uA), and vbp is preset from a replica of the bleeder (next paragraph). At ss_cold the IF
now moves by 0.065 mV during the first decision, against 17.3 mV with the bias fix alone, and the
residual fell from 28.4 to 1.6 mV (system bench at ss_cold, before the TIA was resized for the new core).

**Servo preset.** A 1/10 replica of the bleeder, fed from a fixed sink, sets vbp within nanoseconds of the
supply ramp, and the servo can only take current away from that point through a degenerated trim
device. A 50 uA sink put the tia bench's operating point in the OTA's low-rail state at ss_cold, and a
1.25 pF integrator gave 11.7 degrees of servo margin at tt (5 pF gives about 60). With the integrator
capacitor tied to vdd the trim started from zero and had to slew more than 1 V, so the common mode
stayed 0.2 to 0.35 V high for more than 300 ns. The integrator now returns to a copy of the trim device
at 5 uA, so it starts where the trim turns on.

**Late DAC reference.** vbdac came up 125 to 150 ns after the supply ramp at ss_hot and ss_cold. At
1.7 V the diode on nmir holds that node one |Vtp| below vdd with no current, so the start-up device
xmst could not lift vgref, and the 2.4 uA servo tail took 130 ns. A kick that pulled nmir down while a
copy of the mirror carried less than 2.5 uA oscillated with a period of about 50 ns at ss_cold, and an
inverter-driven follower stopped at about 0.75 V at every corner, short of the final value at ss_cold and
above it at ff_hot. The kick now lets go when a copy of xmref with its own degeneration carries 2 uA,
about half the final current, and the nmir mirrors are 8/0.5 instead of 16/1. The reference settles
within 100 to 130 ns at the slow corners and ff_hot.

**Balun phase error from a 3 pF return.** The 3 pF RF ground that lets vbrf settle within the supply ramp
is 22 ohm at 2.44 GHz, which put 23 degrees of phase error between the gates at tt and 48 ohm of
common-to-differential conversion. An inductor in series makes the bypass resonate at 2.44 GHz
(`benches/balun_ac.sp`, `doc/balun_notes.md`).

**Systematic offset on I.** The first cut had 18.5 mV on I before calibration at tt with no mismatch and
0.3 mV on Q. Node x carries the doubled LO identically on both transconductors of a path, their Cgd
couples it to the gates as common mode, and the unbalanced lattice turned part of it into a differential
gate voltage at 2.43 GHz (5.2 mV), which the transconductors mix with x down to DC. A symmetric stand-in
for the balun gave 1.2 mV, the 80/0.5 core on the first-cut balun 37.5 and 40.0 mV on I and Q, and on
the retuned balun -0.4 and 9.7 mV (noise-deck netlists with the tone off, tt, 200 ns,
`doc/balun_notes.md`). With 9.7 mV systematic, the raw offset sigma must stay at or below 13.6 mV for
systematic plus 4 sigma to stay inside the 64 mV span.

**Bleeders short of the branch current.** On the first merge of the resized core with the preset
servo, the 60 uA replica preset allowed at most 0.6 mA a bleeder, while the core needs 0.63 to 0.67 mA
with the R_f and DAC currents. The compression bench at ss_cold gave -28.6 dB of gain and 14.6 dB of gain
change, with the servo out of range and the IF at a rail. The preset sink is now 80 uA and the bleeders
600/0.5 over about 190 ohm, with a 60/0.5 replica, so vbp sits at 0.31 V at ss_cold and the sink keeps
0.21 V above its Vdsat.

**OTA latched low at ss_cold in the tia bench.** With R_f at 2.5 kohm and 10/0.15 NMOS clamps, the tia
bench's operating point at ss_cold had the summing nodes at 0.76 V and the IF at 21 mV (10.9 MHz, 19.4 mV
of span, no loop crossing). With the outputs low each R_f draws about 0.26 mA out of its summing node,
more than the bleeders and clamps could return. The NMOS clamps are now 20/0.15, which carry at most
0.5 uA at vsum. The trim resistor of the servo went from l=20 to l=12 so that the trim reaches 45 uA at
ss_cold.

**Noise bench frozen points.** On the merged design the noise bench failed its landing check (gates up
to 1.7 V off, the summing node about 300 mV off, N_dev near 1e-16 V^2/Hz). In 26 of 32 phases gmin and
source stepping failed and ngspice fell back to a transient operating point, which takes every source
from its value at time zero: the LO low, the gates at their precharge and the summing-node sinks on.
Every source in the phase loop is now constant at its frozen value. With that alone the gates landed,
but the summing node lay up to 290 mV (tt) and 427 mV (ss_hot) off, because the DC solve closes the
servo loop and opens the summing caps, and the figure read 20.7 and 22.3 dB. The bench now holds each
TIA's summing-node common mode and servo integrator at their running values through 1 ohm and 1 H, which
acts at DC only, and the summing node lands within 1.3 mV.

**I/Q phase spread from the LO chains.** A sensitivity run (`python3 benches/iq_sensitivity.py tt ...`,
a 10 mV source in series with one LO gate at a time) moves the I angle by 0.02 to 0.03 degrees per mV for
the devices that set ga's falling edge and by less than 0.007 for the others. The kit's NMOS threshold
draw is scaled up for small devices (3.2 times at 0.6/0.15), so the first stage's NMOS has about 35 mV of
sigma. Summed, each old chain gave 0.58 degrees sigma, 1.17 degrees for I against Q, with the first two
stages the largest terms and the last inverters only 0.06 to 0.09 degrees. Stages 1 and 2 are now drawn
at L = 0.25 with W scaled alike (2.8 times the area, the same drive). Mismatch sample 5 of the first
resized run fell from 4.17 to 2.73 degrees on the earlier TIA and balun. L = 0.3 cost 10% of G_c at
ss_hot and L = 0.225 cut it to 0.69 mS, because the P/N balance moves with the length and the weak last
inverter's swing follows its input's duty cycle.

**Systematic I/Q phase error.** The system bench with no mismatch gave 4.3 degrees at tt, 5.2 at
ss_hot, 5.6 at ff_hot and 0.8 at ss_cold in the `signoff run` of eae1883, and the eight mismatch samples
at tt gave 2.2 to 8.4 degrees. A diagnostic copy with one balun for each path gave 0.04 degrees, which
pointed at the shared gate nodes. The mechanism is the gate common mode. Node x of each path carries the
doubled LO, which reaches the gates through Cgd as common-mode current, and the balun's separate gate
coils resonated the common mode too (156 ohm at 2.43 GHz). The transconductors' square law mixes a
common-mode gate voltage with the differential RF, so each path took in the other path's doubled LO. An
ideal common-mode short at the gates took the error in the balun mode of the characterization
(`python3 -m woomix.characterize tt --balun`) from 5.5 to 0.03 degrees. The fix is one centre-tapped coil
across the gates in place of the two coils to the return, which gives the common mode about 16 ohm and
leaves the differential tuning as it was (`doc/balun_notes.md`). The system bench at tt then gave 0.30
degrees (`signoff sim signoff/woomix.toml system --corner tt --samples 8`, nominal run).

**I/Q phase spread under mismatch.** With the systematic error gone the eight samples still gave 0.03 to
4.47 degrees, 2 over 3 (same command, before the change below). A three-phase sensitivity run
(`python3 benches/iq_sensitivity.py tt ...`, which now covers every chain stage, the pairs and the
transconductors) times the kit's gate-referred spread of each device size (13 mV for the 1/0.25 NMOS,
6.7 mV for the 2.5/0.25 PMOS, 2 to 3 mV for the last inverters and pairs, from 120 seeds of an op deck)
gave 0.57 degrees a chain, mostly the first stage's PMOS (0.075 degrees per mV), and 0.19 degrees from
the last inverters of a path. Stage 1 is now four times and stage 2 twice as wide at the same lengths.
That halves the first stage's spread and sharpens its edge, so its PMOS is 0.041 degrees per mV, and a
chain comes to 0.18 degrees by the same estimate. The LO supply rose from 1.68 to 1.99 mA at tt. The
eight samples then gave 0.03 to 1.85 degrees (same command). The measured spread is about 1.5 times the
estimate, which leaves out the mismatch of the passives.

**Start-up at tt with the LO started late.** In the startup bench at tt, with the LO held low until
200 ns, the summing-node common mode still moved by 16 to 26 mV over the last 30 ns of the record, so
the bench gave no settling time there. The cause and the fix are in "TIA servo start-up" below.

**SAR path lowered by ngspice.** `benches/cal_logic.inc` handed d_cosim `$ROOT/build/rtl/woomix_cal.vvp`,
and ngspice lowers the case of every `.model` line. From a checkout whose path has capitals the SAR did not
load (`Unable to open input file`, then `mismatched XSPICE/co-simulator input counts: 4/0`), the codes sat at
000000 and ivlng deadlocked in 5 of 8 runs of the test deck. The include now loads the SAR by its bare name
from the run folder and copies it there from its own `.control` block, and the co-simulation test runs from a
copy of the project under a folder with capitals (`tests/test_cal_cosim.py`).

**Injected offset read before it had settled.** With about 21 uA into one summing node (about 50 mV at the
IF), the inject bench read only +10.4 mV over 140 to 160 ns and the first residual was 4.14 mV. A longer
diagnostic run showed the servo still pulling the summing nodes back at 150 ns (vbp falling from 1.63 to
0.54 V) and the IF reaching its offset only near 210 ns, then drifting about 3.7 mV on I during the search.
The injection is now 20 uA and the offset is read over the 20 ns before each first decision. The residuals of
`signoff sim signoff/woomix.toml inject --corner tt` were then 2.01 and 1.58 mV at -53.6 and +49.9 mV, with
the codes at 54 and 9, then 10 and 53. The first code read-out of that deck divided by v(vdd), which is zero
at time zero, and voided an 18-minute run, so it divides by the supply's maximum.

**strobe timed as a clock.** The first flow run of the SAR gave -16.2 ns of setup slack on `strobe`. strobe
is clk gated by two registers, so the timer sees the clock reaching a port, and an output delay timed its
falling-edge launch against the next rising edge. `flow/woomix_cal.sdc` bounds clk to strobe by a plain max
delay of 5 ns instead.

**Logic bench at time zero and on ties.** rst_n set low in its declaration at time zero gave the registers
no edge, so the outputs stayed unknown until the first clk edge (3 failures of a correct SAR). The bench
asserts rst_n at 1 ns and the reset test drives it low with `#0`. With a 4 ns first-order TIA the IF never
landed exactly on its target, so an offset exactly on a decision threshold was decided by the previous
trial's residue (18 failures). The behavioural TIA has a 1 ns pole and snaps onto its target within 1 uV, and
the tie rule (an IF of exactly zero reads 0) is stated in the bench.

## RF during the search

`make rf_during_search` runs the system bench at tt with a second 2.44 GHz tone at the port (10 MHz IF with
the 1.215 GHz LO doubled), on from the release of reset at 160 ns to 445 ns, 5 ns after the last comparator
decision. It is off before the residual is read from 465 ns, because a 10 MHz tone would not average out in
20 ns. The port carried 99.6 and 316 uV of tone during the search at -70 and -60 dBm, and under 5 uV after it.

| Tone during the search | Residual offset |
|---|---|
| none | 1.54 mV |
| -70 dBm | 1.54 mV |
| -60 dBm | 3.61 mV |

At -70 dBm the IF in the residual window moved by less than 2 uV. At -60 dBm the tone is about 3.5 mV peak at
the IF, and it flipped the last Q decision, which was taken at -1.45 mV, so Q ended one step (2.07 mV) away. A
tone of IF amplitude A can flip any decision whose input lies within A of zero, and the search can then end up
to A plus one step from the right code, about 3.4 mV at -70 dBm and 5.8 mV at -60 dBm at tt before the
comparator offset, the extra gain at ss_cold and mismatch. One run shows one tone phase only. So the rule
stands: the port must stay below about -70 dBm from the release of reset until done. These runs were made on
the circuit before the start-up changes of "Start-up with the reference current" below, with the reference
current ramping with the supply.

## Crossed corners

The locked corners pair slow devices with high passives and fast devices with low passives at one supply
each. We ran the shortest bench of each block once at the crossings the specification's ranges allow
(`benches/crossed_corners.toml`, `woomix.corners.CROSSED`), outside CI, on the circuits with the
centre-tapped gate coil, the widened LO chains and the revised servo. The mixer path was characterized
with `python3 -m woomix.characterize CORNER`, and the tia, startup and compression benches ran with
`make crossed JOBS=3` (`signoff sim benches/crossed_corners.toml tia startup compression --corner ...`).

| Corner | Process, vdd, temp, passives | G_c I / Q (mS) | x peak / Vdsat | Gain, change at -20 dBm (dB) | TIA bw, pm_dm, pm_cm (MHz, deg) | DAC span (mV) | settle_ns |
|---|---|---|---|---|---|---|---|
| ff_hot_lowv | ff, 1.7 V, 85 C, low | 1.19 / 1.16 | 1.49 | 16.4, 0.07 | 54.4, 75.3, 55.4 | 68.5 | 186 |
| ff_hot_highrc | ff, 1.9 V, 85 C, high | 1.89 / 1.87 | 2.72 | 22.9, 0.07 | 26.3, 92.0, 62.6 | 77.3 | 206 |
| ff_cold | ff, 1.9 V, -40 C, low | 2.61 / 2.69 | 4.55 | 21.7, 0.10 | 60.1, 77.5, 54.7 | 76.7 | 130 |
| ss_cold_lowrc | ss, 1.7 V, -40 C, low | 2.14 / 2.08 | 2.57 | 18.8, 0.13 | 62.1, 74.9, 54.0 | 67.7 | 192 |
| ss_hot_lowrc | ss, 1.7 V, 85 C, low | 1.14 / 1.10 | 1.37 | 14.0, 0.08 | 61.1, 70.5, 53.6 | 68.1 | 230 |
| ss_cold_highv | ss, 1.9 V, -40 C, high | 2.40 / 2.44 | 4.38 | 24.8, 0.11 | 33.7, 88.3, 61.2 | 76.4 | 181 |
| sf_hot | sf, 1.7 V, 85 C, nominal | 0.96 / 0.93 | 1.20 | 16.9, 0.10 | 42.7, 77.1, 57.4 | 69.0 | 201 |
| fs_hot | fs, 1.7 V, 85 C, nominal | 1.29 / 1.25 | 1.62 | 18.7, 0.10 | 41.4, 78.2, 57.8 | 68.2 | 231 |

Every block works at every crossing and every row these benches judge holds. The weakest conversion is
slow NMOS with fast PMOS at 1.7 V and 85 C. There G_c is 0.93 mS and x peaks at 1.20 times Vdsat, under
the 1.3 that the design asks of the locked corners, because the last inverter's swing follows the
supply while the transconductor's saturation edge stays high at 85 C. The widened first LO stages took
G_c at sf_hot from 1.02 to 0.93 mS, since the chain's duty cycle at a skewed corner moves with the edge
rates. The lowest gain is 14.0 dB at ss with low passives and 85 C, where the balun's step-up and R_f
are low as well.

In the earlier run of the tia bench, ss_cold with low passives found no loop crossing and a DAC span of
0.9 mV. That was the bench's operating point, not the circuit. Every `op` of the tia bench then failed
Newton and gmin and source stepping, and ngspice's transient-op fallback landed in the OTA's low-rail
state. With the bench's nodesets ("Simulation time" below) it converges directly to the working point.
The startup bench at that crossing, which powers the circuit up from zero, settles in 192 ns. The
comparator's speed deck and the whole circuit were not run at the crossings.

## The drawn core

`layout/mixer_core.py` draws the whole of `circuits/mixer_core.spice`: both paths, the four last LO
inverters, the MIMs, the gate bias resistors, the bleeders and their degeneration resistors. The kit's
Magic generators make the devices (with a guard ring each), and the script places them and draws every
wire, so each net and its neighbours are chosen by hand. `make layout` builds the GDS, has `signoff
extract` write Magic's netlist, and merges its parallel fingers into one device each
(`layout/merge_fingers.py`), which is the netlist that every bench simulates. The core is 88.0 by
207.2 um.

![Floor plan](figures/mixer_core_floorplan.png)

From the bottom: the LO inputs between vss shields, the four last inverters in one row, each under its
MIM (order a_i, a_q, b_q, b_i), the MIMs with vss walls on met3 and met4 between them, the bias
resistors and the gate buses (each between two vss lines), the pair row, the x and summing buses,
the transconductor quad, two rows of bleeders and the two rows of degeneration resistors. The right half
mirrors the left, with a and b of a path (and p and n) as each other's images.

| Group | Matching |
|---|---|
| transconductors | each drawn as two 40/0.5 halves, A B C D over D C B A (I p, I n, Q p, Q n): every device's halves share one centroid |
| pairs | each drawn as two 13.5/0.2 halves in one interleaved row (pa_i pa_q pb_i pb_q na_i na_q nb_i nb_q, mirrored), a dummy at each end, a vss line between halves |
| last inverters, MIMs, bias resistors | one row each, mirrored about the axis; every LO line and every gate wire has the same length and the same neighbours |
| bleeders | two 300/0.5 halves each, in two rows of four, common centroid |

**Five decibels lost to the first drawing.** The first layout (116 um wide, wires at 0.4 um spacing)
gave 17.1 dB at tt in the compression bench against 22.2 dB for the same schematic without wire loads.
Runs with groups of the extracted capacitors taken out (`signoff sim signoff/woomix.toml compression
--corner tt -D core_netlist=...`) put 2.9 dB on the gate and LO nodes, 1.3 dB on node x and little on
the summing nodes or the RF gates. The last inverters are slew limited into their load, so the gate
swing falls in proportion to the load. The drawn wiring added about 30%, and the inverter's output
peaked at 1.28 V in `python3 -m woomix.characterize tt` against 1.82 V on the schematic. Compacting the core to 80 um with buses at 1.0 to 1.2 um
pitch gave 18.3 dB, and inverters 1.3 and 1.5 times wider gave 20.7 and 21.2 dB. The inverters are now
1.5 times the schematic's (12.4/0.5 and 5.2/0.5), which costs 0.24 mA of LO supply.

**I/Q phase error from the wiring.** With the gain back, the system bench at tt read a phase error of
3.31 deg with no mismatch, against 0.24 to 0.39 deg on the schematic. Taking out every coupling between
an I net and a Q net brought it to 0.86 deg, every coupling between signal nets to 0.35 deg. The last
inverters are slew limited, so a femtofarad of coupling from another phase on a gate or LO node (about
150 fF of effective load) moves its edge by about a picosecond, and 1.14 ps is 1 deg at 2.43 GHz. The
culprits, in the order fixed, and the phase error after each fix (system bench, tt):

| Fix | Phase error |
|---|---|
| the first compact layout with 1.5 times the inverters | 3.31 deg |
| vss walls between the MIMs reach met4, where each MIM brings its bottom plate up in a strip: a_q and b_q had their strips facing each other | 2.93 deg |
| vss lines between the vbp_i and vbp_q lines (14.7 fF) and between the I and Q bleeder-source, x and summing buses | 2.65 deg |
| the vss lines between pair halves go down through the gate buses, where adjacent halves' gate spines ran side by side | 1.79 deg |
| each MIM's gate wire comes up in a window of the pair row between two vss lines, not beside a pair's gate spine | 1.24 deg |
| the pair source spines and transconductor drain wires run past all x buses, so the four x nets carry the same wiring | 1.19 deg |

What is left is a uniform 0.6 to 0.7 fF between every two gate nets (spines crossing the other gate
buses, which cancels between the 45 degree neighbours), and 1 to 2 fF between I and Q x nodes in the
quad and the drain wiring. The sign-off run named in the README gives 0.37 to 1.28 deg over the four
corners and 0.18 to 2.50 deg over the 8 mismatch samples at tt, against 3 deg.

**Drawing slips caught by DRC and LVS.** Coordinates off the 5 nm grid (the script now snaps every
box), the gate bias resistors of a_q and b_q overlapping in the middle, gate drops closer than 1.2 um to
a MIM bottom plate (capm.2b), abutted bleeder halves whose n implants were 0.11 um apart (now 0.4 um
apart under one n-well), and two rfp/rfn gate jumpers of the quad in the same column, which shorted rfp
to rfn. After the bleeder halves went from 30 to 15 fingers, a stripe count that is even put the last
stripe of a half on the drain side, and the source spine's via could land beyond the source strap,
which left two bleeder halves without their degeneration resistor. Every spine is now chosen within
its own strap's span.

**Simulation time.** Magic's netlist has one device a finger (374 in the first drawing, 254 now), and
the compression bench at tt took 6.8 minutes on it against 3.6 minutes with the fingers merged, with
the same gain within 0.01 dB. Every bench runs on the merged netlist.

## The baseband model

The IIP3 row and the model agreement row are judged on a Python model of one path and its TIA
(`model/`), fitted at each corner by the model bench (`benches/model.py`, a command bench in
`signoff/woomix.toml`). The model is the textbook one. The balun multiplies the port voltage by A_b.
The IF current is Re{exp(j theta) (g1 + g3 |v|^2 + g5 |v|^4) v}, where v is the complex envelope of the
differential gate voltage about twice the LO, so one tone of gate amplitude A converts with
G_c(A) = g1 + g3 A^2 + g5 A^4 and two equal tones make IM3 of |g3| A^3. The TIA is
R_t / (1 + j f/f_p), and a DC offset is added at the output. The model simulates its own records
(two tones giving 10 and 11 MHz IF for the IIP3, one tone at -40 and -20 dBm for the gain and its
change) and measures them with the same code as the benches.

Its parameters come from three runs at the corner, through signoff's header and netlists, so the
mixer core is the extracted one:

- `benches/model_core.sp` drives the 50 ohm port through the balun into the core with its LO chains
  and bias block, RF at exactly twice the LO, so the IF is DC and follows the RF phase. The summing
  nodes are held at 11/18 vdd and the bleeders are off, as in the characterization. After 70 LO
  periods with the RF off (the offset level), the port steps through -40, -24, -18, -12 and -6 dBm,
  16 LO periods a level. Three runs at RF phases of 0, 120 and 240 degrees give, for each level, the
  part of the gate voltage, port voltage and differential summing-node current that follows the
  source phase, hence A_b, G_c and the conversion angle with the LO's own leakage removed. Two windows
  of 5 LO periods per level must agree within 1% on G_c and A_b. The level runs then fit g1, g3 and g5.
- `benches/tia.sp`, the tia bench's own deck, writes the closed-loop transimpedance and prints the
  differential offset at mid DAC code. R_t is the low-frequency value and f_p is fitted to the
  magnitude down to the -3 dB point.
- `benches/model_gain.sp` is the whole circuit at mid code with one -40 dBm tone, as the compression
  bench's first run. Its gain is the transistor figure that model.gain_error_db compares with.

At tt (`signoff sim signoff/woomix.toml model --corner tt --samples 0` on the tree of 3d5aefc) the bench
took 5 minutes on a quiet machine: 2 for the three core runs, 3 s for the TIA and 2.8 for the whole
circuit. It fitted A_b = 2.41, g1 = 1.852 and 1.819 mS (I and Q), g3 = -3.29 and -3.54 mS/V^2,
R_t = 2564 ohm and f_p = 46.1 MHz (0.02 dB from the deck's own Z_t at 10 MHz). The model gives 20.97 and
20.81 dB against 20.93 and 20.77 dB from the transistors (gain_error_db 0.04 dB), an IIP3 of -0.13 and
-0.53 dBm, a gain change of 0.097 dB at -20 dBm (0.099 dB from the compression bench at tt in CI), an I/Q
phase error of 1.26 degrees and an input at 1 dB compression of -9.6 dBm.

**Against a transistor two-tone run.** `make two_tone` runs the whole circuit at tt with two tones
giving 10 and 11 MHz IF for one whole 1 us period of their spacing after 155 ns of settling
(`benches/two_tone.sp`, outside CI, 15 minutes for both levels side by side). At -25 dBm a tone it gives
an IIP3 of -0.30 dBm (I) and -0.29 dBm (Q) with IM3 at -49.4 dBc, and at -20 dBm a tone -0.05 and
-0.08 dBm at -39.8 dBc (build/two_tone). The model's -0.13 and -0.53 dBm lie within 0.25 dB of the -25 dBm
run. IM3 rose 9.6 dB for the 5 dB step, a little under the 10 dB of a pure cubic, and the fifth-order
products at 8 and 13 MHz were at -86 and -73 dBc, so a small higher-order term shows at -20 dBm.

**Failures on the way.**

- *TIA pole fitted to the phase too.* The first fit matched the complex Z_t, and the closed loop has
  more phase than one pole (19 degrees at 10 MHz at tt against 13 for its 44 MHz corner). The fit put
  the pole at 30 MHz and the model's gain 0.27 dB under the transistors'. The fit now takes the
  magnitude only, which is all that the figures need, because both paths share the same TIA.
- *The model extrapolated past its levels.* With levels up to -12 dBm, a positive g5 made the model's
  IF grow without bound above about -5 dBm, and the sweep for the datasheet ran to 0 dBm. A level at
  -6 dBm was added, so the input at 1 dB compression (about -9.6 dBm at tt) lies inside the fitted range,
  and the sweep stops at the highest level.
- *Design runs without the kit's compatibility mode.* signoff runs ngspice with `set ngbehavior=hsa`
  (through SPICE_USERINIT_DIR), and `woomix.characterize` and `benches/iq_sensitivity.py` did not. The
  same core deck gave G_c of 1.830 against 1.853 mS and A_b of 2.386 against 2.410, and the same
  whole-circuit deck 20.58 against 20.77 dB. Both tools now run ngspice through `woomix.corners.ngspice`,
  which sets the mode. The characterization tables earlier in these notes were made without it, so
  their G_c is about 1% low. `make plots` on 3500369, with the mode and the extracted core, gives G_c of
  1.910 and 1.881 mS (I and Q) at tt, 1.042 and 1.012 at ss_hot, 1.964 and 1.921 at ss_cold and 1.736
  and 1.694 at ff_hot, with x from 0.007 to 0.482 V, and `doc/figures/x_waveform.png` is redrawn from
  those runs. The model bench itself ran through that runner in one CI run (c66f005), and its
  `.spiceinit` in the run folder replaced the one that signoff points SPICE_USERINIT_DIR at, which also
  sets 10 digits for wrdata. The core records then held 9 digits, and the IIP3 at ff_hot moved from
  0.3131 to 0.3055 dBm (gain error 0.0064 to 0.0067 dB), every other figure unchanged. The bench now
  runs ngspice in signoff's environment as it is and writes no start-up file.

**What the model does not hold.** The TIA deck carries the nominal branch current of its stand-in for
the core, and the TIA is linear in the model, so the model cannot see a core current that the bleeders
and the servo cannot supply, nor the OTA's output swing. The planted fault of the model bench
(`tests/faults/bias_replica_width.patch`) is the first case: the transconductors' bias replica drawn at
a quarter of its width raises vbrf from 0.84 to 1.10 V, the model follows with G_c of 0.90 mS and
15.2 dB, the whole circuit's IF sits at the low rail at -33 dB, and model_agreement fails by 48 dB at tt
and 1.2 dB at ss_hot (`signoff sim` of the model bench on a patched copy). The second is large signals.
The compression bench with its first tone at -14 and -10 dBm (`make datasheet_runs`, build/design/
large_signal, tt) gives 0.37 dB of compression at -14 dBm, where the model gives 0.35 (I) and 0.38 dB
(Q), but 2.0 and 1.8 dB at -10 dBm against the model's 0.85 and 0.92 dB. At -10 dBm the IF is about
1 V peak differential, and the extra compression comes after the core, where the model's TIA is linear.
The OTAs' class-A output stages are the likely limit, which no run has separated yet. So the whole
circuit reaches 1 dB of compression near -12.5 dBm at tt (I, and -12.3 dBm for Q, interpolated in dB between the two runs)
against the model's -9.6 dBm, and the datasheet's dynamic range, taken from the model's compression
point as the specification asks, gives the mixer's figure with the whole circuit's beside it.

## Open failures

**Noise figure.** With the core drawn and extracted, 24.1 dB at ss_hot and 20.7 dB at tt against 20 dB
(the `signoff run` of `signoff/woomix.toml` named in the README). On the schematic core it was 23.1 and
19.95 dB (`signoff sim signoff/woomix.toml noise --corner tt` and `--corner ss_hot` on the design with
the centre-tapped gate coil). The drawn core's wiring lowers G_emf at tt from 6.08 to 5.56. Four attempts and their breakdowns are in `doc/noise_notes.md`, with the LO drive and pair
trials in "Choosing the sizes" above. G_emf at ss_hot is about 0.65 of that at tt in the noise bench
(3.95 against 6.08), and wider transconductors (attempt 4) raised it at tt but not at ss_hot, where the
unchanged pairs then set a lower x.

## Simulation time

With the model bench and its planted fault, the clean CI run of c66f005 took 4204 s on 8 cores and about
385 core-minutes by the times of its run folders: system 187 core-minutes over 12 runs (up to 17.7
minutes each), startup 60, woomix's compression 32 and mixer_core's 35, inject 19, the model bench 22
over its four corners (5.5 minutes at most), the model fault's four reruns 19, noise 8 and the flow 3.
The run of f23814f took 4234 s with design runs beside it. The woomix configuration's rows took 2915 s
and its three faults 563 s after them.

The clean CI run of befa5f4 (under a folder with capitals) took 2727 s on 8 cores and about 280
core-minutes of simulation: system 147 core-minutes over its 12 runs (12.2 minutes each), startup 54,
woomix's compression 28 and mixer_core's compression 22, inject 19 (the longest run), noise 6, the flow 2.5.
That is over the budget of 30 minutes and about 180 core-minutes, and it is listed in `signoff/pending`.
Most of it is the machine. The compression bench at tt took 400 s for the design of 38cfd55 and 400 s for
the present design, run side by side on an otherwise idle machine (`signoff sim signoff/woomix.toml
compression --corner tt --samples 0` in two clean clones), against 3.6 minutes in the earlier session, so
every transient bench runs about 1.85 times longer here. The startup bench's third record and longer
records add about 21 core-minutes at this speed and the flow 2.5, and the rest is the slowdown of eight
runs at once against two. In that run inject and startup started 26 to 31 minutes in and set the end
of the run. Listing them first among the `[[bench]]` entries did not move them: a second run of that
order still started the system and compression benches first, so signoff appears to start benches in the
order of the rows of the locked limits file, where inject and startup come late. The entries were put
back in their earlier order. That second run (a clean clone of 1801215) took 3662 s, with every figure of values.csv
equal to the first.

With the core drawn and extracted, the clean CI run of e0c5092 took 1540 s on 8 cores, and its run
folders add up to about 146 core-minutes, the longest run inject at 10.0 minutes. That includes the
compression bench of `signoff/mixer_core.toml` at the four corners (4 minutes of the 1540 s) and the
merged extraction of "The drawn core". The schematic-core run of 672972f took 1137 s and about 114
core-minutes.


The clean CI run of eae1883 took 2775 s on 8 cores and about 245 core-minutes, against 30 minutes and
about 180 core-minutes. Three things were cut: the tia bench's operating points, the solver of the
transient benches, and the record of the inject bench. Nothing that a bench measures moved beyond the
figures below.

**tia operating points.** From a cold start, Newton, gmin stepping and source stepping all failed on
every one of the bench's 11 operating points (4 `op` and 7 `ac`), and ngspice fell back to its transient
operating point each time. Gmin stepping folds at about 0.3 uS. With the NMOS summing-node clamps held off
Newton converges, but into the OTA's low-rail state (summing nodes at 0.69 V, IF at 20 mV), so the
clamps keep the wrong state out and make the path to the right one hard. The fallback costs 19 s a
corner on the plain circuit and minutes on the planted fault (275 s at tt here, about 8 minutes a corner
in CI), because the OTA with the long nulling resistors rings through the pseudo-transient.

The bench now gives `.nodeset` values for every node of the TIA and the OTA, and for the comparator in
its strobe-low state with the latch holding a decision. They follow vdd and the corner's temperature, which the control block copies from `$temp` into `bench_temp` and then re-reads
the deck with `reset`. They lie within 75 mV of the converged points at the four corners, and every
operating point then converges directly, plain and faulted, at all four. Values taken from tt alone
missed at ss_cold, where vbp sits 0.25 V lower, and the temperature term is what brings ss_cold in.
Without the comparator's nodes tt and ff at -40 C still fell back.

The transient fallback left the comparator's floating input-pair tail (strobe low) at 0.59 V against
0.72 V at DC, which changes the input pair's capacitance on the IF nodes. So the figures moved a little.
With the comparator removed from both decks the old and new operating points give the same loop figures
(bw 42.99 against 42.97 MHz, pm_dm 82.36 against 82.43 deg).

| Corner | bw (MHz) | pm_dm (deg) | pm_cm (deg) | dac_span (mV) |
|---|---|---|---|---|
| tt | 43.72 to 43.65 | 78.80 to 79.22 | 56.84 to 56.80 | 72.75 to 72.76 |
| ss_hot | 32.66 to 32.62 | 81.15 to 81.48 | 59.56 to 59.58 | 68.59 to 68.57 |
| ss_cold | 33.92 to 33.86 | 86.26 to 86.92 | 60.37 to 60.40 | 68.06 to 67.98 |
| ff_hot | 48.67 to 48.50 | 80.05 to 80.44 | 55.26 to 55.40 | 76.86 to 76.88 |

These are `signoff sim signoff/woomix.toml tia --corner tt,ss_hot,ss_cold,ff_hot --samples 0` before and
after. The same command on a copy with `tests/faults/tia_nulling_resistor.patch` applied gives pm_dm of
14.9, 15.6, 10.6 and 25.0 deg (tt, ss_hot, ss_cold, ff_hot), so the fault is still caught, and took 5.8 s
for all four corners. The eight crossed corners (the tia bench alone) and a sweep of tt, ss_hot and
ff_hot with `--at vdd=1.7,1.8,1.9 --at temp=-40,27,85` converge directly too. At ss_cold_lowrc the operating point now lands in the normal state
(pm_dm 74.8 deg, DAC span 67.7 mV), so the low-rail state reported there was where the fallback landed.
Whether the circuit powers up into it is a question for the startup bench, which was not run there.

**Transient time per ns.** The system and inject benches run at about 160 time points per simulated ns
and 3.3 Newton iterations a point, 70% of it in device evaluation. The points are set by the 10 ps step
cap and by the 8 breakpoints that the LO sources put in every 823 ps period, after each of which ngspice
restarts with a short step. trtol of 1 or 14 and itl4 of 40 did not change a single time point (20 and
100 ns runs). We ran the deck that `signoff sim signoff/woomix.toml system --corner tt --samples 0` writes
with ngspice, once for each change, side by side on the same machine:

| Change | Time points | Time | Figures |
|---|---|---|---|
| none | 97586 | 393 s | reference |
| KLU solver | 97586 | 344 s | identical to every printed digit |
| KLU and bypass | 97998 | 279 s | phase error 4.29 to 3.57 deg, power -1% (rejected) |
| 20 ps step cap (an earlier pair) | 9% fewer | 342 s against 345 s | phase error 4.29 to 4.15 deg (rejected) |
| Gear integration (100 ns) | 38% more | slower | not run in full |

So the system, inject and compression decks now use KLU (`.option klu`) and keep the step and
tolerances. With it `signoff sim` of the system bench at tt prints the same figures as before (gain
20.8192 dB, phase error 4.29317 deg, residual 1.60493 mV, before 7.23535 mV, power 11.0551 mW), and the
compression bench at tt gives a gain change of 0.0902249 against 0.0902263 dB. The noise deck keeps the
default solver, because `.noise` needs it. On the inject bench a 20 or 40 ps cap gave the same number of
points with twice the rejected ones, so a longer cap buys nothing there either.

**Inject record.** The second search now starts 40 ns sooner. Reset is asserted again at 486 ns, right
after the first residual window, the injected current changes sign from 486 to 491 ns, and reset is
released at 520 ns, on a falling clock edge as at 160 ns. The IF is within 0.1 mV of its new offset
17 ns after the sign change, so the second injected offset is read from 510 to 520 ns. The search ends
at 820 ns and the record at 850 ns (was 890 ns). The residuals went from 2.15374 and 1.67752 mV to
2.15374 and 1.67690 mV, and the second injected offset from 24.205 to 24.178 mV (`signoff sim
signoff/woomix.toml inject --corner tt --samples 0`).

**Run times.** The system, inject and compression pairs were run side by side on the shared design
machine, so their times are about half those of CI, where 8 runs share 8 cores. The tia runs were timed
one after the other.

| Run | Before | After |
|---|---|---|
| system, tt | 393 s | 344 s |
| system, ss_hot | 266 s | 248 s |
| inject, tt | 592 s | 495 s |
| compression, tt | 208 s | 190 s |
| tia, four corners | about 75 s | 6.5 s |
| tia with the planted fault | 275 s at tt | 5.8 s, four corners |

The system bench at ss_hot printed the same figures with and without KLU. Scaled to CI, a system run
drops from about 12 to 10.5 or 11 minutes, inject from 18.5 to about 15.5 minutes, compression from 8 to
about 7.3 minutes a corner, and the planted fault from about 32 minutes over its four corners to seconds. That brings the whole run to roughly 190 to 210 core-minutes, still above 180,
and inject stays at about 15 minutes. The twelve system runs are most of what is left, and their step is
set by the LO edges. The noise and startup benches were not changed, and the whole run was not repeated.
The time-outs in `signoff/woomix.toml` are now 25 minutes for a system run, 30 for inject and 20 for
compression, about twice the expected CI times, so that a run hung in d_cosim ends sooner.

**Clean run.** `bash .ci/run` on a clean clone of 672972f, which has these cuts together with the
centre-tapped gate coil, the widened LO chains and the revised servo, took 1137 s on 8 cores. By the
times of its run folders the simulations came to about 114 core-minutes: a system run 4.7 to 6.8
minutes, inject 9.2 minutes, the startup runs up to 4.4 minutes, and the planted fault's tia runs 3 s.
That is within the 30 minutes, the 180 core-minutes and the 15 minutes of the longest run. The system
runs are faster than the estimates above, and part of that is the design itself, which was
changed in the same commits, so the two effects are not separated here.

## TIA servo start-up

**Servo ringing after a late LO start.** At tt with the LO held low until 200 ns, the summing-node
common mode rang at about 24 MHz after the LO started and was still moving by 16 to 26 mV at the end of
the record, so the startup post gave no value. The cause was von, the reference side of the servo's
integrator. It was one diode-connected copy of the trim device with a 5 uA sink, so it could source
current but sink only 5 uA. When the first stage drove the integrator upward, the capacitor lifted von
with it (to 1.7 V at tt), the integrator lost its capacitance and the loop rang until the sink had
pulled von back down. The ringing also rectified, so at the end of the record the summing nodes were
near 1.03 V instead of vsum (1.10 V). The first stage's tail (xms5) was in triode as well, at about
36 uA instead of 60 uA, and it lost even more current when the pair was steered to one side, which
halved the slew. The windup of the trim while the LO is idle is real too, and is what remains.

The fix makes von from five copies of the trim at 50 uA, so the sink can take most of what the first
stage pushes into the integrator. The pair is now 32/1 with 5 kohm degeneration and the PMOS mirror
32/1, so the tail (about 55 uA) and the mirror side of the pair stay saturated at ss_cold, and the
integrator is 6 pF. The preset sink is 90 uA instead of 80 uA, because at tt and ff_hot the whole
circuit needs more bleeder current than the tia bench's stand-in, and at 80 uA the I path at ff_hot had
its trim at zero with the summing nodes 34 mV under vsum. The trim is 48/0.5 instead of 24/0.5, because
with the 90 uA preset the 24/0.5 trim ran out on the Q path at ss_cold, where it held the summing nodes
5 mV above vsum with first on the first stage's floor.

The trials below were run on scratch copies of the startup deck that `signoff sim ... startup` wrote
(the same deck with the TIA variant included and the servo's inner nodes saved, `ngspice -b`), one
record at a time. Settling is the post's measure over the bias and common-mode nodes, in ns from the
LO start (late) or from supply valid (running). "Low rail" means that both IF outputs fell to within
0.1 V of ground after the LO start. Unless a row says otherwise, the trim is 24/0.5.

| Variant | tt late | Other runs |
|---|---|---|
| Original | no value (still ringing) | |
| von with 100 pF to vdd (diagnostic) | 126 | |
| von from ten copies at 50 uA, 11 kohm in series with the 5 pF | 250 | slow tail, servo crossover 9.9 MHz with 101 degrees |
| von from ten copies, 5 pF straight to von | 249 | slew-limited, tail about 19 uA while steered |
| as above with 2.5 pF | 148 | |
| stiff von, 16/1 pair, 5 kohm, 60 uA tail, 5 pF | 143 | running 175; ss_cold late 237 (low rail); ff_hot I trim at zero |
| as above, preset 85 uA | 120 | ss_hot late 161, ss_cold late 180 (both low rail), ff_hot running 183 |
| as above, C_s from the summing nodes to vbp | | no low rail, but the servo crossover fell to 3.2 MHz; ss_hot and ss_cold late 269, 270 |
| preset 90 uA, NMOS clamp replica fed 2 uA from a PMOS mirror | 114 | ss_cold late 90, but vocm 14.5 mV high and the ss_cold Q trim at its end |
| trim 48/0.5 over 2 kohm, preset 90 uA, 8 pF, clamp replica as above | | ss_cold late 199 (low rail) |
| stiff von, 16/1 pair, preset 90 uA, 6 pF | 130 | ss_cold late 147, but the Q trim at its end (above) |
| as above with the 48/0.5 trim | 143 | ss_cold late 194; at ss_cold the tail and the mirror-side pair device at the edge of triode and the servo offset -10 mV |
| design: as above with a 32/1 pair and 32/1 mirror | 129 | see the table below |

We also tried anti-windup, a copy of the trim device whose current above a knee is steered into first
through an NMOS diode. With the copy's current taken by a sink on vbn, the servo lost 10 degrees of
margin at tt in the tia bench, and with a resistor load instead it kept its margin. It was not kept,
because the knee has to sit above the largest running trim (42 uA at ss_hot), and a clamp there
removes little of the windup at the other corners.

The design was then run with `signoff sim signoff/woomix.toml startup --corner CORNER --samples 0 -j 1`.
The last three rows of the trial table come from the same command on those sizes.

| Corner | settle_ns | if_settle_ns | Slowest node, running | Slowest TIA node, running / late |
|---|---|---|---|---|
| tt | 180.9 | 54.7 | vbdac 181 | 161 / 129 |
| ss_hot | 249.6 | 137.2 | vbdac 250 | 173 / 140 |
| ss_cold | 217.4 | 141.7 | vbdac 217 | 185 / 146 |
| ff_hot | 170.9 | 50.5 | sum_ip 171 | 171 / 161 |

Every record settles inside its own length, and the late records within 161 ns of the LO start. Two
things keep settle_ns above the 150 ns we aimed for. In the running record vbdac, from the bias block,
is the slowest node at tt, ss_hot and ss_cold. And when the LO starts late, the trim has wound up while
the LO was idle, so the bleeders are short of the branch current. The summing nodes (averaged over the
LO period) then dip to 0.48 to 0.63 V, and the IF common mode stays below 0.5 V for 24 to 29 ns at tt,
49 to 54 ns at ss_hot and 29 to 46 ns at ss_cold (down to 82 mV), before the servo catches up. It does
not dip at ff_hot. The NMOS clamps cannot hold the summing nodes at vocm at 1.7 V. At ss_cold their
replica carries only about 0.1 uA through its resistor, and vcn sits within 50 mV of vdd. The
if_settle_ns of 137 and 142 ns at ss_hot and ss_cold come from a swing of the IF difference of up to
8 mV while the common mode settles in the running record. The system bench releases reset at 160 ns
and the first strobe comes at least 60 ns later, after the IF has settled.

## Start-up with the reference current

The startup bench now holds every node to a target and to a still end, not only to its own last few
nanoseconds, and it has a third case in which the reference current arrives 200 ns after the supply.
The bias nodes (vbn, vbrf, vbpair, vbdac) are judged against an operating point of the same deck with the
LO idle, which matched their running steady state within 0.1 mV; vsum and vocm against their divider ratios
of vdd; the summing nodes against vsum; the IF common mode against vocm; and each differential IF against
its own mean over the last 100 ns, within one DAC step. A final value more than 20 mV off target fails, as
does a drift of more than 2 mV between two 50 ns windows 100 ns apart at the end of a record. The time
reference of each case is the latest of supply valid, reference current valid and the first LO edge.

**The startup row could not fail.** Until now the reference current was an ideal 10 uA from time zero, so
the operating point at t = 0 already had the reference diode at its running voltage. Fed as a reference on
the same supply arrives (a current that ramps up with the supply, 10 Mohm across it), the old circuit failed
the new checks at every corner that was run. vbdac still drifted 22 mV in 100 ns at the end of the running
case at tt, 78 mV at ss_hot and 74 mV at ss_cold, where it also ended 26 mV below its target, and the summing
nodes drifted about 12 mV in 100 ns at ss_hot. The late-reference case failed badly at tt and ss_hot. The
causes were three slow parts in a row. The 10 uA reference diode had to charge about 3 pF of TIA mirror
gates on vbn, which took 120 to 150 ns after the current arrived. The DAC reference servo's 0.5 pF
compensation gave it a tail of about 45 ns. The 128-unit DAC master then approached its final vbdac with a
53 ns time constant at ss_hot, and the vbdac charger (1/0.5) let go about 100 mV short at 1.7 V. The fix
gives vbn its own diode at 80 uA, halves the servo's compensation (margins 64.6 to 70.5 degrees), doubles
the master and its feed at the same unit current (35 ns), and makes the charger 4/0.5
(`doc/dac_comparator_bias_notes.md`). The bias block draws 140 uA more.

**Servo tail after a late LO at ff_hot.** With the 6 pF integrator the summing nodes still moved 3 mV in
100 ns at 300 ns after a late LO start at ff_hot. With 4 pF they settle within 75 ns, and the servo keeps
52.7 to 68.2 degrees of margin over the corners (a 3 pF trial gave about 41 degrees at tt).

The records are 400 ns (running), 500 ns (late LO) and 600 ns (late reference). Cut short at 350, 450 and
550 ns, ss_cold failed on the summing nodes, because the bias restarts when the reference arrives and the
servo then recovers from the power-up clamp in 130 to 210 ns. The figures below are from `signoff sim
signoff/woomix.toml startup --corner CORNER --samples 0 -j 1`, each run taking 12 to 15 minutes on a
shared machine.

| Corner | settle_ns | Slowest node | if_settle_ns | Release after the reference | Worst end drift | Farthest from target |
|---|---|---|---|---|---|---|
| tt | 148.3 | sum_ip, running | 102.2 | 42.2 ns | 0.09 mV, vbdac | 5.9 mV, vocm |
| ss_hot | 176.5 | sum_qp, late reference | 121.5 | 61.5 ns | 0.96 mV, sum_qn | 5.6 mV, IF common mode |
| ss_cold | 211.2 | sum_qp, late reference | 124.7 | 64.7 ns | 1.69 mV, sum_qn | 3.7 mV, sum_qn |
| ff_hot | 130.9 | sum_ip, running | 69.2 | 9.2 ns | 0.03 mV, vbdac | 11.5 mV, IF common mode |

The release of reset is needed at most 65 ns after the reference, so the rule of 120 ns after the latest of
supply valid, reference current valid and LO running keeps its margin. The tightest figure is the late-LO
drift at ss_cold, 1.69 mV against 2 mV. At ff_hot the OTA's common-mode loop leaves the IF 11.5 mV below
vocm, a static error that the tia bench showed before these changes and that the 20 mV target tolerance
allows. With these changes the system bench at tt gave 20.84 dB, a residual of 1.55 mV and 12.76 mW
(`signoff sim signoff/woomix.toml system --corner tt --samples 0`).

Scratch runs of a deck that signoff wrote must set `ngbehavior=hsa` in a `.spiceinit`, as signoff does.
Without it vbrf moved by 8 mV and the IF common mode by about 12 mV.
