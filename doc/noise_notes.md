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
   through 1 ohm, and takes how much more current the running mixer draws from each node (333 uA at tt).
3. The main transient runs the LO from time zero. It is sampled 32 times over one half-rate period from
   11.5 ns, the tone starts at 12.3 ns, and the IF is recorded from 22.2 ns to 123.2 ns.
4. For each of the 32 samples, the four LO bench sources are set to their value at that instant, the
   pair gates are set to their transient value, and `.noise` runs. With `option keepopinfo` the noise
   run keeps its operating point, so one solve a phase gives both the noise and the frozen node voltages.

The pair gates are AC coupled and biased from vbpair through res_high_po, so a plain operating point
would put all four at vbpair. Bench current sources hold each gate at its transient value instead. They
are connected from vbpair to the gate, so their current flows round the bias resistor and vbpair itself
does not move, which makes the gate voltage a function of the current alone. The current comes from the
quadratic I-V, and one correction runs if a gate misses by more than 0.5 mV. So far none has (the gates
land within 2 uV). An ideal current source adds no noise and no conductance, so the small-signal circuit
is the one that runs.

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

| Figure | Meaning |
|---|---|
| nf_dsb_db | the estimate, judged by the nf rows at tt and ss_hot |
| n_dev_v2_per_hz | N_dev |
| g_emf | G_emf, IF amplitude over EMF amplitude |
| phases_averaged | number of frozen phases |
| frozen_x_error_max_mv | largest distance of x (either path) from the transient |
| frozen_gate_error_max_mv | largest distance of a gate from the transient |

The post step fails on a missing file or column, ragged or non-numeric data, NaN, an EMF column that is
not one positive value, fewer than 32 phases, phases that are not spaced evenly by 1/32 of 823 ps, a
phase without output noise, a gate that missed by more than 1 mV, a tone record shorter than one IF
period, or a missing `SIGNOFF_TEMP`. `tests/test_noise.py` covers these and checks the figure against
known answers.

## Results

Made with `signoff sim signoff/woomix.toml noise --corner tt` and `--corner ss_hot` (schematic, one
ngspice thread each), with the circuit files as they stood at the time of the runs. The port gain column
is 2 G_emf, which holds at match (S11 below -19 dB).

| Corner | nf_dsb_db | G_emf | Port gain | N_dev | N_dev/N_src | Frozen x error, worst (median) | Gates | Wall time |
|---|---|---|---|---|---|---|---|---|
| tt | 24.04 dB | 4.43 | 18.9 dB | 7.90e-15 V^2/Hz | 252 | 77 mV (25 mV) | 1.1 uV | 3:05 |
| ss_hot | 31.02 dB | 1.84 | 11.3 dB | 6.84e-15 V^2/Hz | 1262 | 46 mV (20 mV) | 1.2 uV | 2:47 |

Both corners miss the 20 dB limit of the specification, and the 14 dB stretch row. Referred to the
plan's gain of 21 dB, N_dev is about 6 dB over the plan's noise budget (F - 1 of 40.7), and the gain
itself is 2 dB under the plan at tt. At ss_hot the port gain of 11.3 dB is under the 12 dB gain row as
well. The output noise
moves by a factor of 9 to 11 over the 32 phases (1.05e-15 to 1.16e-14 V^2/Hz at tt), so the average
needs all of them. A breakdown at phase 6 of the tt run (1.15e-14 V^2/Hz, a copy of the deck with the
noise summary on) gave 84% from the two
I transconductors (xgp, xgn), more than half of it their flicker noise at 10 MHz, 7% from the bleeder
degeneration resistors and 3% from the bleeders, 2% from the OTA inputs and 1% from R_f. The balun's
resistors give under 1%.

The summing nodes held 1.102 V over the tone record at tt. At ss_hot they moved from 1.108 V to 1.078 V
over the record (vsum is 1.039 V there) and sat at 1.071 V in the frozen period.

A run with the transient's maximum step at 5 ps instead of 10 ps (at tt, with earlier versions of the
deck and the circuit) moved G_emf by 0.2% and N_dev by less than 0.01%, and took 50% longer.

## Open problems

- The frozen point is not the running circuit. Away from the gate crossings x lies 18 to 27 mV
  (median) from the transient. Part of that is the summing node, which the servo sets in the operating
  point, up to 20 mV from the transient at tt and 20 to 42 mV at ss_hot. Near the crossings x misses by
  up to 77 mV at tt, because there it moves fast and the pair carries the charging current of the node
  as well as the transconductor's.
- At a frozen phase the servo makes the bleeders carry that phase's mixer current, where in the running
  circuit they carry the average, so the bleeder noise follows the phase.
- The LO chains sit at the DC response to the frozen source value, not at their state in the transient,
  which lags by the chain delay. Only noise that passes the 150 fF coupling caps depends on this, and
  at 10 MHz they are about 100 kohm against the 22 kohm bias resistors.
- The summing-node current is measured on the I path and sunk from the Q nodes as well. At ss_hot the
  nodes still move by 30 mV over the tone record, so G_emf there is taken in a state that is not
  quite steady.
- The gates are still 8 to 10 mV above their running mean in the frozen period at ss_hot (0 to 2 mV at
  tt), because the precharge is a fixed fraction of vdd.
- Only the I path is analysed. Q would need a second `.noise` output and a second tone measure.
- Not run: ss_cold and ff_hot (the rows name tt and ss_hot only), mismatch, and the extracted core.
- The estimate cannot be checked against a periodic noise analysis here, since ngspice has none.
