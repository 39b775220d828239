# DAC, comparator and bias

These three blocks close the offset loop around each TIA. The bias block turns the 10 uA reference into the gate voltages of the other blocks, the two divider references vocm and vsum, and a DAC unit current that is a fixed fraction of vocm over a resistor made of R_f segments. Each DAC steers that current between the two summing nodes, and each comparator tells the SAR which sign the IF output has. All figures below are schematic simulations with estimated wire loads.

## DAC

Bit k sinks 2^k unit currents from sum_p when d_k is 1 and from sum_n when d_k is 0, so a higher code raises if_p - if_n. The unit sink is an NMOS of 0.5/16 at about 0.2 V overdrive, which gives 8 um2 for matching and a high output resistance. Every bit is one instance with `m` and `mult` both set to 2^k. The kit's mismatch term scales with 1/sqrt(w l mult), and ngspice does not pass `m` into `mult`, so with `m` alone the whole bit would take a single unit's draw (we checked this with 20 seeds: `m=32` alone gave 1.4% current sigma, `m=32 mult=32` gave 0.25%).

Each bit's sink node feeds two NMOS switches of 1/0.3, one to each summing node. The on switch runs saturated and cascodes the sink. Two minimum inverters per bit drive the switches (dn_k to the sum_n switch, dp_k to the sum_p switch), one inverter delay apart, so both switches overlap for a moment at a code change and the sink node never collapses.

The unit current comes from vbdac. With R_ref = 15 R_f segments and a master of 256 units fed sixteen copies of the reference current, I_unit R_f = (vocm/3)/(15 x 16) = vocm/720, which is 1.25 mV at vocm = 0.9 V. The span is therefore a resistor ratio times vocm, so it follows the supply (vocm = vdd/2) but not the resistor corner.

The table below is from the first cut, with R_f of one w=2 l=23.4 segment (4 kohm). R_f and each R_ref
segment are now w=2 l=14.6 (about 2.5 kohm), so I_unit is about 0.47 uA at tt and the step at the IF is
unchanged. The tia bench gives 68.1 to 76.9 mV on the smaller side over the four corners.

| Corner | R_f (one w=2 l=23.4 segment) | I_unit | Step at IF | 100000 to 111111 | 100000 to 000000 |
|---|---|---|---|---|---|
| tt | 3.999 kohm | 0.306 uA | 2.45 mV | 76.0 mV | 78.4 mV |
| ss_cold | 4.402 kohm | 0.262 uA | 2.31 mV | 71.5 mV | 73.8 mV |
| ss_hot | 4.672 kohm | 0.248 uA | 2.31 mV | 71.6 mV | 73.9 mV |
| ff_hot | 3.541 kohm | 0.366 uA | 2.59 mV | 80.3 mV | 82.8 mV |

Without mismatch the largest DNL is -0.022 LSB (at the 011111 to 100000 carry) and the INL stays within 0.011 LSB at tt, ss_cold and ff_hot. With the kit's mismatch at tt (20 fixed seeds) the DNL stays within -0.16 and +0.11 LSB and the INL within 0.09 LSB. The LSB itself moves by 3.6% (sigma) between seeds, so the tt span is 76 mV with a sigma of about 2.7 mV. Device areas put most of that in the 16/1 PMOS mirror of the bias block (about 3%).

A code change from 011111 to 100000 with 50 ps input edges puts a net 2.6 fC glitch into each summing node (summing nodes held by sources) and moves vbdac by less than 0.1 mV. Each DAC draws 19.3 uA at tt, all of it out of the summing nodes. The drivers draw only leakage when static.

## Comparator

The comparator is a StrongARM latch with 40/3 NMOS inputs (120 um2 each, four fingers), a 4/0.15 tail, 8/1 NMOS and 8/2 PMOS cross-coupled pairs, and four 1/0.15 PMOS that precharge outa, outb and the input drains while strobe is low. Strobe passes through two inverters first. outa falls when inp > inn. The input pair and the cross-coupled pairs are four times the area of the first cut (15/2, 4/0.5, 4/1), because the comparator's offset and the IF noise at its inputs share the residual offset budget below.

The latch outputs reach the NAND SR latch through two inverters on each side. With the SR latch directly on outa and outb, its state-dependent input load gave several mV of hysteresis. The first inverter of each pair is skewed (1.5 um NMOS, 0.42 um PMOS) because the losing output dips to about 0.8 V before the PMOS pair restores it, and an inverter with a mid-rail threshold passed that dip on, so both SR inputs were set for up to 1 ns. out is qb inverted, so out = 1 when inp > inn, and q carries an equal dummy inverter.

### Offset

`benches/comparator_offset.sp` runs 16 comparators in one transient at tt with the kit's mismatch (`tt_mm`), each with its own 4 kohm and 1 pF source on each input, so each takes its own draw. The input steps by 0.3 mV from -2.7 to +2.7 mV, one step a 40 ns strobe cycle, and an instance's threshold lies midway between its last low and its first high decision. It runs from `benches/` with `ngspice -b comparator_offset.sp` (about 20 minutes on one thread).

| Comparator | Samples | Offset sigma | Mean |
|---|---|---|---|
| this one | 16 instances, seed 1 | 0.52 mV | -0.04 mV |
| first cut (15/2 inputs, 4/0.5 and 4/1 latch) | 48 seeds, 0.25 mV staircase | 0.99 mV | 0.14 mV |

The 0.3 mV step adds about 0.09 mV rms of its own. With mismatch on the first cut's cross-coupled pairs alone (12 seeds) they gave 0.49 mV, half of the whole, so the latch grew with the inputs.

### Speed and kickback

`benches/comparator_speed.sp` runs one comparator at ss_cold (`ss` section, -40 C, 1.7 V) from 4 kohm and 1 pF on each input at vcm = vdd/2. The input flips sign every 40 ns cycle (strobe high 20 ns, 50 ps edges) and shrinks from 1 mV to 0.1 mV, so every decision moves the output. Delay runs from strobe at vdd/2 to out at vdd/2, and the kickback is the differential input error against the applied level.

| Comparator, corner | Delay, 1 mV | Delay, 0.1 mV | Differential kickback peak | Left at the next strobe | Common-mode step |
|---|---|---|---|---|---|
| this one, ss_cold | 5.5 to 5.6 ns | 6.5 to 6.7 ns | 10 to 12 mV | up to 0.24 mV | -70 / +97 mV |
| this one, tt | 3.7 ns | 3.9 to 8.7 ns | 15 to 16 mV | up to 0.20 mV | -104 / +140 mV |
| first cut, ss_cold | 3.1 to 3.2 ns | 4.4 to 4.5 ns | 4.5 to 5.7 mV | under 0.02 mV | -32 / +35 mV |

Every decision was right, and the slowest (8.7 ns at tt, a positive 0.1 mV after a negative decision)
takes less than half of the 20 ns that the SAR allows. The tt run uses the `tt` section at 27 C and
1.8 V, with the command in the deck's header. The kickback is mostly common mode (the channel of the input devices forming and vanishing), negative at the strobe rise and positive at the fall. What is left of the differential part at the next strobe acts as a hysteresis of up to 0.24 mV into this source, which the settling term of the budget has to carry. The real TIA output is an OTA in feedback and should recover faster than 4 kohm and 1 pF, but that has not been simulated.

## Residual offset budget

After the search the IF offset is left with one DAC step, the comparator's offset, what the IF has not
settled from the last step, the DAC's DNL and the LO ripple at the comparator inputs. The transient is
noiseless, so the IF noise at the comparator must be added by calculation. With the noise bench's
N_dev (output density at 10 MHz) and the TIA's single pole f_p, the rms noise is
sqrt(N_dev (pi/2) f_p), and the budget carries three times that. Flicker makes the density larger
below 10 MHz and smaller above, and a pole at 40 MHz weights the band above, so the flat estimate errs
high.

| Term | First cut | First-cut core, new comparator | 80/0.5 core candidate at R_f = 4 kohm | Design at R_f = 2.5 kohm |
|---|---|---|---|---|
| DAC step | 2.4 mV | 2.4 mV | 2.4 mV | 2.4 mV |
| Comparator offset, 3 sigma | 3.0 mV | 1.6 mV | 1.6 mV | 1.6 mV |
| Settling | 1.0 mV | 1.0 mV | 1.0 mV | 1.0 mV |
| DNL and ripple | 0.8 mV | 0.8 mV | 0.8 mV | 0.8 mV |
| IF noise at the comparator, 3 sigma (tt) | 2.2 mV | 2.2 mV | 3.1 mV | 1.9 mV |
| Sum, against 8 mV | 9.4 mV | 7.9 mV | 8.9 mV | 7.7 mV |

The noise rows come from N_dev of 8.3e-15 V^2/Hz (first-cut core, 0.72 mV rms) and 1.7e-14 V^2/Hz
(core candidate with the retuned balun, 1.05 mV rms), both at tt from the noise bench (see the noise
notes). At ss_hot the pole is at 30 MHz and N_dev is lower, so tt is the worse corner. The candidate
doubles the gain as well as the noise at the IF. Once R_f comes down so that the gain change at -20 dBm
holds, the IF noise falls with it: at the plan's 21 dB of gain (R_f about 2.3 kohm on the candidate)
the noise term is about 1.8 mV and the sum 7.6 mV. The design now has R_f of about 2.5 kohm: the noise
bench gives N_dev of 5.6e-15 V^2/Hz at tt, and with the TIA's 43.7 MHz bandwidth (tia bench) that is
0.62 mV rms, 1.9 mV at three sigma, for a sum of 7.7 mV. At ss_hot (4.7e-15 V^2/Hz, 32.7 MHz) the term is
1.5 mV.

More comparator area cannot pay for the noise term on its own, because the comparator's 3 sigma is
already 1.6 mV of the sum. Majority decisions for the last bits act on the noise term only. If the
last two decisions are each taken three times and the majority kept, a wrong decision needs two wrong
votes, and a single vote may then fail with 2.1% instead of 0.13%. The noise term shrinks from 3 sigma
to 2 sigma (2.2 to 1.5 mV at tt on the first-cut core), at four more SAR cycles (160 ns) a search.

## Offset before calibration

The DAC must cover the systematic offset plus 4 sigma of mismatch within its 64 mV. The systematic part
was the balun's self-mixing of x (see the balun notes). In steady state at tt with the DAC at mid code
it is 20.8 mV on I with the first-cut core and balun, 37.5 and 40.0 mV on I and Q with the core
candidate and the first-cut balun, and -0.4 and 9.7 mV with the candidate and the retuned balun. With
9.7 mV systematic, 4 sigma must stay under 54 mV, so the raw offset sigma must be 13.6 mV or less,
against 14 mV in the plan's budget. The mismatch run has not been repeated with the candidate, whose
doubled gain scales the transconductor's share of the raw offset with it.

## Bias

| Port | Generator | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| vbn | 5/1 NMOS diode carrying ibias (since then eight such diodes at 80 uA, below) | 0.702 V | 0.751 V | 0.694 V | 0.659 V |
| vbdac | master of the DAC sinks (16 units when this table was made, now 256 at 16 times the current) | 0.850 V | 0.867 V | 0.843 V | 0.842 V |
| vocm | divider, 9/18 of vdd | 0.900 V | 0.850 V | 0.850 V | 0.950 V |
| vsum | divider, 11/18 of vdd | 1.100 V | 1.039 V | 1.039 V | 1.161 V |
| vbrf | 16/0.5 NMOS diode, 194 uA | 0.830 V | 0.861 V | 0.839 V | 0.803 V |
| vbpair | 80/0.15 NMOS diode, 20 uA | 0.553 V | 0.645 V | 0.539 V | 0.475 V |

vocm and vsum come from one string of 18 equal res_high_po segments (w=1, l=4) with 1 pF MIM caps on both taps. A third tap at 3/18 of vdd (vfrac = vocm/3) is the servo reference.

The DAC reference is a small servo. A PMOS pair (8/1, 2.4 uA tail) compares vfrac with the top of R_ref and drives a degenerated NMOS (4/2 over 25 kohm), whose current an 8/0.5 PMOS diode mirrors 1:1 into R_ref and, through sixteen copies, into the 256-unit DAC master. R_ref is 15 segments of w=2, l=14.6, exactly the TIA's R_f segment, so it tracks R_f over the res corners and temperature. We used a PMOS input pair because vfrac sits at 0.28 to 0.32 V. The degeneration lowers the loop gain so that a 0.25 pF compensation cap is enough. The servo holds R_ref within 0.7% of vfrac.

The tia bench breaks this loop at the pair gate on R_ref (the zero-volt probe `vbreak_ref` in the bias block) and takes the loop gain from a voltage and a current injection there, as for the TIA's own loops. The margins below are from `signoff sim signoff/woomix.toml tia --corner CORNER --samples 0` on the present block (0.25 pF compensation, the kick on vgref, 8/0.5 mirrors, sixteen copies into the master).

| Corner | Loop gain | Crossover | Phase margin |
|---|---|---|---|
| tt | 40.2 dB | 7.9 MHz | 68.2 deg |
| ss_cold | 41.8 dB | 8.9 MHz | 64.6 deg |
| ss_hot | 39.1 dB | 6.0 MHz | 69.9 deg |
| ff_hot | 38.6 dB | 7.5 MHz | 70.5 deg |

With the earlier 0.5 pF cap the same bench gave 77.8 to 80.9 deg with crossovers of 3.5 to 5.3 MHz. The cap was halved because its slow tail held vbdac back after power-up. The measurement follows the cap as it should: with the cap cut to 3 by 3 um in a scratch copy of the 0.5 pF design, the tt crossover moved to 22.7 MHz and the margin fell to 46.1 deg.

vbn, the OTA tails' bias, no longer comes from the 10 uA reference diode. The two TIAs hang about 3 pF of mirror gates on it, which the reference current alone took 120 to 150 ns to charge once it had arrived, and every other node waited for it. The reference diode now sits on an inner node (vbnr) that feeds the PMOS reference and the vbrf branch, and vbn has its own diode (eight fingers of the 5/1 device) fed 80 uA from the vbrf branch's PMOS diode. It settles in about 20 ns. The PMOS copy sees less Vsd than its diode, so vbn ends 4 mV low at ss_cold and 1.4 mV high at ff_hot, and the OTA currents move by -6.6% and +1.7%.

The servo cannot stick at zero current. With R_ref at 0 V the pair drives vgref up, so it starts whenever the tail has current from ibias. Two start-up circuits speed it up. While no reference current flows, nmir sits near vdd and a 0.42/1 NMOS follower (xmst) pulls vgref up, because the 2.4 uA tail alone slews vgref at only 4 V/us. The two DACs put about 8 pF of sink gates on vbdac, which a 4.9 uA master alone would take 1.5 us to charge, so a charger (xmkick, 4/0.5) pulls vbdac up while an 8-unit sense device carries less than a quarter-size copy of the reference current. At 1.7 V a follower has little gate drive left near the final vbdac, and a 1/0.5 device let go about 100 mV short. It turns off 30 to 40 mV short of the final vbdac and sits at 0.11 to 0.14 V in operation, where xmkick is off. With 5 sense units it did not turn off (the copy runs at a higher Vsd than its master), so 8 units keep a margin for mismatch.

We ramped vdd from 0 to vdd in 1 us with ibias fixed at 10 uA from t = 0 (initial conditions zero), once with a unit sink on vbdac and once with both DACs on vbdac, and took the time after the end of the ramp from which every bias output stays within 10 mV of its final value. vbdac is always the last. We also ran the repository's start-up deck on the whole circuit with the same rule (a copy in a scratch folder with the corner loaded by hand).

| Corner | Bias alone | Bias with both DACs | Whole circuit (slowest node) |
|---|---|---|---|
| tt | 63 ns | 495 ns | 492 ns (vbdac) |
| ss_cold | 129 ns | 655 ns | 749 ns (summing nodes, vbdac 563 ns) |
| ss_hot | 141 ns | 741 ns | not run |
| ff_hot | 43 ns | 491 ns | not run |

Within 10 mV is not settled for the DAC, because 10 mV on vbdac is about 30% of the unit current. The last few percent follow the time constant of vbdac's capacitance and the master's transconductance, about 250 ns as measured. With a 20 ns supply ramp and both DACs the unit current reaches these fractions of its final value:

| Corner | 200 ns | 400 ns | 600 ns | 1 us | 1.5 us |
|---|---|---|---|---|---|
| tt | 0.68 | 0.84 | 0.93 | 0.985 | 0.998 |
| ss_cold | 0.14 | 0.64 | 0.82 | 0.96 | 0.995 |
| ss_hot | 0.33 | 0.72 | 0.84 | 0.95 | 0.99 |
| ff_hot | 0.82 | 0.92 | 0.96 | 0.993 | 0.999 |

The bias block draws 342 uA from vdd at tt besides the 10 uA reference: 194 uA in vbrf and 40 uA in its own PMOS reference, 60 uA in the divider, 20 uA in vbpair, 10 uA in the main PMOS reference, 15 uA in the DAC reference, 2.4 uA in the servo and 1.2 uA in the vbdac charger.

## How the figures were made

The comparator's offset and speed come from `benches/comparator_offset.sp` and `benches/comparator_speed.sp`, described above. All other runs used `ngspice -b` with one thread on scratch decks that are not in the repository. The corners load the kit's continuous parameter files by hand: tt, ss with res_high and cap_high at 1.7 V and -40 or 85 C, ff with res_low and cap_low at 1.9 V and 85 C. Mismatch runs use the tt files with `MC_MM_SWITCH=1` and `.options seed=N`.

| Figure | Deck |
|---|---|
| DAC span and step | bias and dac with ibias = 10 uA, sum_p and sum_n held at 1.1 V by voltage sources, one R_f segment with 0.2 V across it. Span = R_f x change of (I_sum_p - I_sum_n) between codes, by three operating points. |
| DNL and INL | the same, summing nodes at vsum, all 64 codes by `alter` and `op` |
| DAC glitch | transient 011111 to 100000 with 50 ps edges, charge beyond the final current over 20 ns |
| Comparator timing, kickback, idle (first cut) | +/-1 mV over five 40 ns cycles from 4 kohm and 1 pF, 450 ns transient, 5 ps step |
| Comparator offset (first cut) | 33 strobes 20 ns apart with inputs stepping from -4 to +4 mV, one run per seed |
| Input capacitance | ac at 1 MHz with strobe held low or high |
| Bias voltages and currents | op with ibias = 10 uA and a unit sink on vbdac |
| Start-up | 5 us transient of bias with a unit sink on vbdac, and of bias with two dac instances on vbdac (summing nodes held at 1.1 V), vdd ramped in 1 us or 20 ns |

## Open problems

- The step is 2.45 mV at tt against the 2.4 mV of the residual budget, because R_ref must be a whole number of R_f segments. 16 segments would give 2.30 mV and a 71 mV span at tt, 67 mV at ss_cold.
- The span follows vocm, so it is smallest at 1.7 V (71.5 mV). It has not been run on the TIA bench with the real TIA.
- The comparator's kickback is -70 / +97 mV of common mode into 4 kohm || 1 pF at ss_cold. How fast the real TIA recovers has not been simulated here. The TIA bench assumes 100 fF of comparator input, while the first-cut device showed 51 to 230 fF and the present inputs are four times larger.
- The comparator offset is 0.52 mV sigma over 16 instances at tt only. No mismatch run was made at the other corners, and the whole-circuit mismatch run has not been repeated with the larger comparator.
- The unit current varies by 3.6% sigma under mismatch. Larger PMOS mirror devices would help but lower the servo's phase margin, and we have not tried them.
- The start-up figures above were taken with a 16-unit master at 4.9 uA, whose 250 ns time constant on the DACs' 8 pF was too slow for the search. The master now has 256 units fed sixteen copies of the reference current, whose last approach has a time constant of 35 ns at ss_hot (53 ns with 128 units), and the startup bench judges every bias node against its operating point (`doc/tia_notes.md` and the design notes, "Start-up with the reference current").
- The whole-circuit start-up deck was run at tt and ss_cold only.
