# Noise bench

ngspice has no periodic noise analysis and its devices are silent in transient, so the DSB noise figure
of woomix is an estimate. We freeze the running circuit at 32 instants of one half-rate LO period, run
`.noise` at 10 MHz on each frozen operating point, average the output noise, and refer it to the source
with the conversion gain that a tone measures in the same deck. The bench is `benches/noise.sp` and its
post step is `python3 -m woomix.post noise`, which prints `nf_dsb_db` for the `nf` and `nf_stretch` rows.

## The figure

    F = 1 + T/T0 + N_dev/N_src,    N_src = 2 |G_emf|^2 4 k T0 (50 ohm),    T0 = 290 K

| Term | What it is | Where it comes from |
|---|---|---|
| N_src | source noise converted to the IF from the RF and the image band | G_emf from the tone |
| T/T0 | RF-band noise of the 400 ohm matching termination, which reaches the gates as the source noise does | corner temperature (`SIGNOFF_TEMP`) |
| N_dev | differential I output noise at 10 MHz, V^2/Hz, mean of 32 frozen phases | `.noise v(if_ip,if_in)` |
| G_emf | I path gain from the 50 ohm source EMF to the differential IF | 2.44 GHz tone at -40 dBm, LO 2.43 GHz |

Every resistor stays noisy in `.noise`, the 50 ohm source resistor and the balun termination included.
At 10 MHz the DC blocks are nearly open, so their IF-band noise reaches the transconductor gates and passes
to the IF unconverted, and that is real noise of the receiver. A frozen `.noise` at 10 MHz converts
nothing, so the RF-band noise of the source and the termination never shows up in N_dev. It is added by
the N_src and T/T0 terms instead. We checked that res_high_po makes noise in `.noise`: a lone
w=0.35 l=21.5 device measures 22.35 kohm at DC and gives 4kTR of the same 22.36 kohm at 10 MHz (tt, 27 C).

## How a phase is frozen

The deck runs four steps in one ngspice session.

1. Two operating points with +30 and -30 uA into every pair gate give a quadratic I-V of each gate bias
   resistor.
2. A probe transient of 8.2 ns runs the LO with the I summing nodes clamped at their operating point
   through 1 ohm, and takes how much more current the running mixer draws from each node (616 uA at tt and 348 uA at
   ss_hot on the integrated design).
3. The main transient runs the LO from time zero. It is sampled 32 times over one half-rate period from
   70.0 ns, the tone starts at 70.8 ns, and the IF is recorded from 80.7 ns to 181.7 ns. Until the
   80/0.5 core the frozen period started at 11.5 ns, where that core's gates still sat 7 to 18 mV above
   vbpair.
4. For each of the 32 samples, the four LO bench sources are set to their value at that instant, the
   pair gates and the TIA holds are set to their transient value, and `.noise` runs. With `option keepopinfo` the noise
   run keeps its operating point, so one solve a phase gives both the noise and the frozen node voltages.

The pair gates are AC coupled and biased from vbpair through res_high_po, so a plain operating point
would put all four at vbpair. Bench current sources hold each gate at its transient value instead. They
are connected from vbpair to the gate, so their current flows round the bias resistor and vbpair itself
does not move, which makes the gate voltage a function of the current alone. The current comes from the
quadratic I-V, and one correction runs if a gate misses by more than 0.5 mV. On the integrated design
none has (the gates land within 8 uV, and the 7 kohm resistor fits with no curvature). An ideal current
source adds no noise and no conductance, so the small-signal circuit is the one that runs.

Two slow states of each TIA are held as well, because a DC solve has no memory of them. The servo's
5 pF integrator would be open, so its first stage would try to set the summing nodes to vsum at every
phase, and the summing-node caps would be open, so the phase's common-mode current mismatch (up to
0.9 mA at ss_hot) would move the nodes by hundreds of millivolts. In the phase loop the bench pins the
integrator node (first) and the common mode of the summing nodes to their transient values. Each hold is
a bench source behind 1 ohm and a 1 H inductor, and the common-mode one senses the mean of the two nodes
and feeds both through current-controlled current sources, so the differential voltage stays free. At DC
the holds carry the current that the running circuit puts into the integrator and the summing caps. At
10 MHz the inductor is 63 Mohm, so the holds add no loop gain and no noise to the `.noise` run. Outside
the loop the 1 ohm resistors are 1e12 ohm. The deck prints the hold currents of every phase, and the post
step reports the worst summing-node distance (`frozen_sum_error_max_mv`).

Every frozen source is constant at its frozen value, with the LO pulses flattened and the pwl of every
gate source and summing-node sink set to its dc value. A frozen point that misses gmin and source
stepping falls back to ngspice's transient operating point, which runs the sources from their t = 0
value. For the same reason the presets below go into both the dc value and the pwl.

Two presets keep the transients short, and both act at time zero only (their sources are zero after
10 ps):

- Every LO phase is low in the operating point, so the gate sources put the gates 0.42 vdd below vbpair,
  which is about where the coupling caps sit once the LO runs. Without this (in a run with an earlier
  bias block) the gates jumped up by about 0.4 V, loaded vbpair through eight bias resistors, and still
  sat 10 mV high after 28 ns. With it they are within 10 mV of their running mean by the frozen period.
- The mixer draws much more current with the LO running than idle, and the summing-node servo crosses
  over near 2.5 MHz. Without a preset the summing nodes fall by 0.99 V in the first 10 ns at tt. In
  a 56 ns run at ss_hot (with an earlier bias block) they fell to about 0.05 V, where the servo's NMOS
  inputs are off, and had not come back by the end. So the main run sinks the current from step 2 from
  all four summing nodes in its operating point. The servo takes it up there, and the bleeders start at
  the running current.

The 1e12 ohm clamp resistors stay in the circuit outside the probe and add 0.13 fA/sqrt(Hz) to a
summing node, which is nothing next to R_f.

The deck prints one `frozen_error_mv` line a phase (the worst of x and the gates, with x of both paths,
the four gates and sum_ip listed), the gate mean over vbpair in the frozen period, and the summing node
in the frozen period and over the tone record.

## Files and figures

| File | Columns |
|---|---|
| noise_tone.txt | time, if_ip, if_in, emf (the tone's EMF amplitude on every row) |
| noise_phases.txt | phase_time, n_dev (V^2/Hz), error_xi, error_xq, error_gai, error_gbi, error_gaq, error_gbq, error_sum (mV) |
| noise_devices.raw | ngspice's noise summary of every kept phase (ascii raw, one plot a phase, every device's output noise in V/sqrt(Hz)) |

| Figure | Meaning |
|---|---|
| nf_dsb_db | the estimate, judged by the nf rows at tt and ss_hot |
| n_dev_v2_per_hz | N_dev |
| g_emf | G_emf, IF amplitude over EMF amplitude |
| phases_averaged | number of frozen phases |
| frozen_x_error_max_mv | largest distance of x (either path) from the transient |
| frozen_gate_error_max_mv | largest distance of a gate from the transient |
| frozen_sum_error_max_mv | largest distance of sum_ip from the transient |
| noise_GROUP_pct | share of N_dev from one device group, summed over the phases before it is divided by N_dev |

The groups are taken from the instance path: the transconductors (`xg*` in the core, channel and
flicker apart), the pairs (`xpa*`, `xpb*`, channel and flicker apart), the bleeders with their
degeneration resistors (`xb*`, `xrd*`), the OTA, R_f (`xrf_*` of the TIA), the balun, the DAC, and
everything else (servo, bias, LO chains, comparators, bench resistors). A device's channel part is its
total less its `1overf` part. The groups must add up to each phase's output noise within 1%, and each
summary must carry the n_dev of its own phase.

The post step fails on a missing file or column, ragged or non-numeric data, NaN, an EMF column that is
not one positive value, fewer than 32 phases, phases that are not spaced evenly by 1/32 of 823 ps, a
phase without output noise, a gate that missed by more than 1 mV, a tone record shorter than one IF
period, a missing `SIGNOFF_TEMP`, or a noise summary that is missing, cut short, one short of the
phases, from another run, or whose groups do not add up. `tests/test_noise.py` covers these and checks the figure against
known answers.

## Results

### Integrated design

The integrated design has the resized core (0.35/7.5 gate bias resistors of about 7 kohm, 740 fF
coupling caps) and the TIA with R_f of 2.5 kohm, 600/0.5 bleeders and the replica-preset servo. The runs
are `signoff sim signoff/woomix.toml noise --corner tt -j 1 --out /tmp/nfix_tt2` and
`--corner ss_hot -j 1 --out /tmp/nfix_ss3` (schematic, bench with the holds).

| Corner | nf_dsb_db | G_emf | N_dev | Frozen x error, median and worst | Gates, worst | sum_ip, worst |
|---|---|---|---|---|---|---|
| tt | 19.60 dB | 6.25 | 5.57e-15 V^2/Hz | 37 mV, 133 mV | 3.8 uV | 1.3 mV |
| ss_hot | 24.44 dB | 3.27 | 4.73e-15 V^2/Hz | 21 mV, 63 mV | 0.5 uV | 0.9 mV |

tt meets the 20 dB row by 0.4 dB and ss_hot misses it by 4.4 dB. Both miss the 14 dB stretch row.
The output noise moves from 1.1e-15 to 1.1e-14 V^2/Hz over the phases at tt. In the phase loop the
common-mode hold carries -0.71 to +1.32 mA at tt and -0.88 to +0.90 mA at ss_hot, and the integrator
hold 1.7 to 4 uA. The latter means the servo still slews its 5 pF at 70 ns, and the summing node moves
from 1.078 V to 1.086 V over the tone record at tt and from 0.975 V to 1.005 V at ss_hot.

To check that this does not move the figure, the same runs were repeated with the frozen period at
206 ns (`--at settle_periods=250`, out folders `/tmp/nfix_tt_settle250` and `/tmp/nfix_ss_settle250`).

| Corner | settle_periods | nf_dsb_db | G_emf | N_dev | sum_ip over the tone record |
|---|---|---|---|---|---|
| tt | 85 | 19.60 dB | 6.250 | 5.57e-15 | 1.078 to 1.086 V |
| tt | 250 | 19.60 dB | 6.255 | 5.59e-15 | 1.090 to 1.093 V |
| ss_hot | 85 | 24.44 dB | 3.273 | 4.73e-15 | 0.975 to 1.005 V |
| ss_hot | 250 | 24.40 dB | 3.305 | 4.78e-15 | 1.014 to 1.026 V |

The figure moves by 0.04 dB at most, so the bench keeps settle_periods at 85. At ss_hot the summing
node is still 13 mV below vsum (1.039 V) at the end of the longer run.

| Group | tt share | ss_hot share |
|---|---|---|
| transconductor channel | 24.3% | 22.7% |
| transconductor flicker | 40.5% | 18.6% |
| pair channel | 2.6% | 6.6% |
| pair flicker | 12.8% | 22.4% |
| bleeders and their degeneration | 12.4% | 17.4% |
| OTA | 4.8% | 8.7% |
| R_f | 1.4% | 2.3% |
| balun | 0.4% | 0.3% |
| DAC | 0.5% | 0.8% |
| other | 0.1% | 0.3% |

### Centre-tapped gate coil

The balun's two gate coils were replaced by one centre-tapped coil across the gates (see the balun
notes), which shorts the gate common mode at 2.43 GHz. Before that, the I path gained from the Q path's
doubled LO on the shared gates, so the figures above hold a share of that. With the coil and the
termination still at 466 ohm the runs gave 20.16 dB at tt (G_emf 5.97) and 23.08 dB at ss_hot. The
termination went to 532 ohm to win back the step-up, and the LO chains' first stages were widened for
the I/Q spread. The runs on that design are `signoff sim signoff/woomix.toml noise --corner tt -j 1 --out
/tmp/v_noise_tt` and `--corner ss_hot` (schematic).

| Corner | nf_dsb_db | G_emf | N_dev | gm channel | gm flicker | pair channel | pair flicker | bleeders | OTA | R_f |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 19.95 dB | 6.08 | 5.73e-15 V^2/Hz | 24.6% | 41.7% | 2.5% | 12.5% | 11.9% | 4.6% | 1.4% |
| ss_hot | 23.14 dB | 3.95 | 5.09e-15 V^2/Hz | 23.8% | 21.6% | 6.1% | 21.1% | 16.6% | 7.5% | 2.1% |

tt meets the 20 dB row by 0.05 dB, and ss_hot misses it by 3.1 dB. With 278 and 254 ohm in the
termination, which give the same A_b, ss_hot read 23.16 dB.

### First cut

Made with `signoff sim signoff/woomix.toml noise --corner tt` and `--corner ss_hot` (schematic, one
ngspice thread each) on the first-cut core (transconductors 40/0.5, pairs 10/0.15, 250 fF coupling caps)
and the balun with the 3 pF return. The port gain column is 2 G_emf, which holds at match.

| Corner | nf_dsb_db | G_emf | Port gain | N_dev | N_dev/N_src | Frozen x error, worst | Gates | Wall time |
|---|---|---|---|---|---|---|---|---|
| tt | 24.11 dB | 4.50 | 19.1 dB | 8.27e-15 V^2/Hz | 256 | 81 mV | 1.1 uV | 2:29 |
| ss_hot | 30.28 dB | 2.05 | 12.2 dB | 7.14e-15 V^2/Hz | 1064 | 50 mV | 1.2 uV | 2:48 |

Both corners miss the 20 dB limit of the specification, and the 14 dB stretch row. The output noise
moves by a factor of about 10 over the 32 phases (1.0e-15 to 1.1e-14 V^2/Hz at tt), so the average
needs all of them.

### Breakdown by device group

The same runs, from the `noise_GROUP_pct` figures. The F - 1 column is the group's share of N_dev/N_src,
so the columns of one corner add up to the figure less 1 + T/T0.

| Group | tt share | tt F - 1 | ss_hot share | ss_hot F - 1 |
|---|---|---|---|---|
| transconductor channel | 22.2% | 57 | 17.9% | 190 |
| transconductor flicker | 34.9% | 89 | 11.5% | 122 |
| pair channel | 1.8% | 5 | 5.6% | 60 |
| pair flicker | 23.0% | 59 | 39.0% | 416 |
| bleeders and their degeneration | 11.5% | 29 | 15.8% | 169 |
| OTA | 3.6% | 9 | 6.2% | 66 |
| R_f | 1.5% | 4 | 2.4% | 26 |
| balun | 0.6% | 1.5 | 0.3% | 2.7 |
| DAC | 0.8% | 1.9 | 1.1% | 12 |
| other | 0.1% | 0.4 | 0.2% | 2.5 |

Two things stand out. The pairs (10/0.15) are the second source at tt and the first at ss_hot, almost
all of it flicker. Their noise shows in the phases where x sits low and the transconductor is in
triode, because the pair then works as a common-gate stage with a low source impedance and passes its
own drain noise to the summing node. At tt the pairs give 43 to 79% of the output noise in the 7 of
every 16 phases around a gate crossing, and 0 to 5% in the others, where the transconductors give 80%
or more. A short channel gives the most flicker, so the pair's L is a lever as strong as the
transconductor's area. The second point is that even with silent transconductors, F - 1 at tt would be
about 110 (20.5 dB) at today's gain, so the transconductor alone cannot bring the row in.

An earlier note took the breakdown from phase 6 alone (84% transconductors). That phase sits between
crossings, where the pairs are quiet, so the average over the phases above replaces it.

The residual offset budget takes its IF noise term from N_dev, with the TIA's pole as the noise
bandwidth (see the DAC, comparator and bias notes).

In an earlier run of the first cut the summing nodes held 1.102 V over the tone record at tt. At ss_hot they moved from 1.108 V to 1.078 V
over the record (vsum is 1.039 V there) and sat at 1.071 V in the frozen period.

A run with the transient's maximum step at 5 ps instead of 10 ps (at tt, with earlier versions of the
deck and the circuit) moved G_emf by 0.2% and N_dev by less than 0.01%, and took 50% longer.

## Attempts on the noise figure

Each attempt ran the noise bench at tt and ss_hot (`signoff sim signoff/woomix.toml noise --corner tt`
and `--corner ss_hot`, schematic) with the circuit files named. The shares are of N_dev, and N_dev/G_emf^2
is the output noise per unit of gain, which every attempt must lower.

| Attempt | Corner | nf_dsb_db | G_emf | N_dev (V^2/Hz) | N_dev/G_emf^2 | F - 1 | gm channel | gm flicker | pair channel | pair flicker | bleeders | OTA | R_f | Frozen x error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0, first cut | tt | 24.11 dB | 4.50 | 8.27e-15 | 4.1e-16 | 256 | 22% | 35% | 2% | 23% | 11% | 4% | 2% | 81 mV |
| 0, first cut | ss_hot | 30.28 dB | 2.05 | 7.14e-15 | 1.7e-15 | 1064 | 18% | 11% | 6% | 39% | 16% | 6% | 2% | 50 mV |
| 1, core candidate, first-cut balun | tt | 22.06 dB | 8.31 | 1.75e-14 | 2.5e-16 | 159 | 26% | 46% | 1% | 16% | 7% | 2% | 1% | 104 mV |
| 1, core candidate, first-cut balun | ss_hot | 23.85 dB | 6.26 | 1.51e-14 | 3.9e-16 | 240 | 27% | 27% | 4% | 26% | 9% | 3% | 1% | 71 mV |
| 2, core candidate, retuned balun | tt | 20.63 dB | 9.77 | 1.74e-14 | 1.8e-16 | 114 | 26% | 46% | 1% | 16% | 7% | 2% | 1% | 122 mV |
| 2, core candidate, retuned balun | ss_hot | 23.08 dB | 6.81 | 1.49e-14 | 3.2e-16 | 201 | 28% | 27% | 4% | 27% | 10% | 3% | 1% | 80 mV |
| 3, core candidate, balun at 500 ohm | tt | 20.40 dB | 10.05 | 1.74e-14 | 1.7e-16 | 108 | 26% | 46% | 1% | 16% | 7% | 2% | 1% | 122 mV |
| 3, core candidate, balun at 500 ohm | ss_hot | 22.80 dB | 7.04 | 1.49e-14 | 3.0e-16 | 188 | 28% | 27% | 4% | 27% | 10% | 3% | 1% | 79 mV |
| 2 with the frozen period at 70 ns | tt | 20.59 dB | 9.75 | 1.71e-14 | 1.8e-16 | 113 | 26% | 46% | 1% | 17% | 7% | 2% | 1% | 120 mV |
| 2 with the frozen period at 70 ns | ss_hot | 23.02 dB | 6.71 | 1.43e-14 | 3.2e-16 | 199 | 27% | 24% | 4% | 29% | 10% | 4% | 1% | 78 mV |

The core candidate is commit a79d389 of the core's branch: transconductors 80/0.5 at the replica's
density (0.71 mA a branch at tt, 0.58 mA at ss_hot), pairs 20/0.15, 530 fF coupling caps, stronger last
inverters and a vbpair replica at 80 uA. The retuned balun is `circuits/balun.spice` as it stands (466 ohm,
tuned for the 80/0.5 gates, see the balun notes).

**Attempt 1.** The candidate doubles the gain at tt and triples it at ss_hot, while N_dev roughly
doubles, so the output noise per unit of gain falls by 2.1 dB at tt and 6.4 dB at ss_hot. With the
first-cut balun the 80/0.5 gates detune the lattice (A_b 2.1 to 2.2 instead of 2.8 in `balun_ac.sp`),
which costs about 1.4 dB of gain. Flicker of the transconductors is now the largest term at tt (46%).

**Attempt 2.** The retuned balun gives back the lattice's gain with 466 ohm (0.67 dB more step-up than
400 ohm). N_dev stays put and G_emf rises by 18% at tt and 9% at ss_hot, so the figure drops by 1.4 dB
and 0.8 dB. The compression bench at ss_cold with this combination
(`signoff sim signoff/woomix.toml compression --corner ss_cold`) reads -3.3 dB of small-signal gain on I
and a 22 dB gain change, because the IF outputs sit at 0.01 to 0.04 V in the small-signal window: the
TIA and bleeders, not resized for 0.71 mA a branch and twice the gain, do not hold the candidate's
current there. The candidate with the first-cut balun fails there as well (Q path 8.8 dB of
small-signal gain and an 11 dB gain change, I path 18.7 dB and 0.3 dB), so compression cannot decide
the step-up on this candidate.

Attempts 1 to 3 froze their phases at 11.5 ns, where the candidate's pair gates sat 7 to 18 mV above
vbpair and the summing node drifted by 25 mV over the tone record at tt. The bench now freezes at
70 ns, where the gate means lie within 0.1 mV of vbpair. Attempt 2 run that way moved by 0.04 dB at tt
and 0.06 dB at ss_hot (last two rows of the table).

**Attempt 3.** The same lattice retuned for 500 ohm (termination l = 3.36 um, the full 1 dB over
400 ohm) gives A_b of 2.87 to 2.90 at tt in `balun_ac.sp` and 3% more G_emf, 0.23 dB at tt and 0.28 dB
at ss_hot. It is not kept, because compression at ss_cold could not be shown on this candidate and the
step-up is what costs linearity there. Its values were xcport 29.25 um, lshunt 15.76 nH, lp 9.90 nH,
xcp 15.05 um, lgate 9.82 nH, xcn 14.71 um and ln 5.00 nH.

The best figure so far is 20.40 dB at tt and 22.80 dB at ss_hot (attempt 3), and 20.63 dB and 23.08 dB
with the balun as committed (attempt 2), against the 20 dB row.

What is left at tt is mostly the transconductors (72%). Their flicker term falls with gate area at the
same current, and the channel term with gm per unit of G_c. The pairs' flicker (16 to 27%) falls with
their gate area at the same drive, and the bleeders (7 to 10%) with more degeneration. At ss_hot the
row needs another 3.1 dB, which G_c (the swing of x) has to give.

**Attempt 4.** Transconductors of 100/0.5 instead of 80/0.5 at the same density, with the bleeders at
750/0.5 and their degeneration and the servo's replica scaled alike, and the gate coil retuned for the
extra gate capacitance (a scratch copy of the design with the centre-tapped coil, `signoff sim
signoff/woomix.toml noise --corner tt` and `--corner ss_hot`, out folders `/tmp/noise3_tt` and
`/tmp/noise3_ss_hot`). At tt it gave 19.42 dB (G_emf 7.03, N_dev 6.76e-15 V^2/Hz). At ss_hot it gave
23.86 dB, worse than the 23.14 dB of the committed design, because G_emf stayed at 3.87 while N_dev
rose 14%. The unchanged pairs carry 25% more current there, so x sits lower, the transconductor spends
longer in triode and the pairs' flicker rose to 28% of N_dev. Compression held (0.30 dB at ss_cold,
0.16 dB at ss_hot). It is not kept, because the worst corner got worse; pairs scaled with the
transconductors would load the LO drive by as much again.

## Frozen points on the integrated design

The first run on the integrated design (`signoff sim signoff/woomix.toml noise --corner tt -j 1 --out
/tmp/lead_noise2_tt`) failed the landing check with gates up to 1.7 V off, sum_ip about 300 mV off and
N_dev near 1e-16 V^2/Hz in 26 of the 32 phases. In those phases dynamic gmin, true gmin and source
stepping all failed, and ngspice 45 fell back to its transient operating point. That solve runs every
source from its t = 0 value, so the LO pulses were low, the gate sources gave the precharge current
(every gate at vbpair - 0.42 vdd, -0.204 V) and the summing-node sinks were on, whatever dc value the
phase had set. The fix makes every source constant at its frozen value. The same mechanism means that
the presets of the main run only ever acted through the fallback, so they now go into the dc value too.
The main run's operating point still falls back, so the transient is unchanged.

With the sources fixed but no holds (`--out /tmp/nfix_tt1` and `/tmp/nfix_ss1`) the gates landed within
8 uV, but sum_ip lay -243 to +290 mV from the transient at tt and up to 427 mV at ss_hot, because the
DC solve closes the servo loop and opens the summing caps. That run gave 20.72 dB at tt and 22.28 dB at
ss_hot, with the OTA at 28% of N_dev in both and one ss_hot phase at 4e-18 V^2/Hz. Holding the
summing-node common mode and the integrator brings sum_ip within 1.3 mV and gives the figures above
(19.60 dB and 24.44 dB). The holds also let gmin stepping converge in every frozen phase.

## Open problems

- The frozen x is not the running one. With the summing nodes held it lies 37 mV (median) from the
  transient at tt and 21 mV at ss_hot on the integrated design. Near the crossings it misses by up to
  133 mV at tt, because there it moves fast and the pair carries the charging current of the node as
  well as the transconductor's.
- Until the holds, the servo made the bleeders carry each phase's mixer current at a frozen phase,
  where in the running circuit they carry the average. The integrator hold now keeps vbp at its
  running value.
- The LO chains sit at the DC response to the frozen source value, not at their state in the transient,
  which lags by the chain delay. Only noise that passes the coupling caps depends on this, and at
  10 MHz the core candidate's 530 fF are about 30 kohm against bias resistors of about 11 kohm.
- The summing-node current is measured on the I path and sunk from the Q nodes as well. At ss_hot the
  summing node still falls by 14 mV over the tone record with the core candidate and the frozen period
  at 70 ns (1.055 to 1.041 V, vsum is 1.039 V), so G_emf there is taken in a state that is not quite
  steady.
- Only the I path is analysed. Q would need a second `.noise` output and a second tone measure.
- Not run: ss_cold and ff_hot (the rows name tt and ss_hot only), mismatch, and the extracted core.
- The estimate cannot be checked against a periodic noise analysis here, since ngspice has none.
