Design review
=============

The plan was reviewed before any design work by reading and hand calculation, and a second set of
cases came later from another reading of the plan. Each finding below names the case that fails, how
bad it is, what was done about it, and the bench, test or run that shows the result. Figures come from
the runs named in the last column (schematic, typical corner unless a corner is given). Rows 27 to 39
come from a review of the drawn core, by reading every circuit and bench and running the whole check on
clean clones, and rows 40 and 41 from drawing the core. Rows 9, 11, 13 and 21 name the runs that cover
the baseband model.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Square LO phases with fast edges: node x dips for about 30 ps only, the transconductor stays
       saturated and almost nothing converts (gain near -8 dB).
     - fatal
     - The last LO inverters are weak and drive the pair gates through 250 fF MIMs, so the gates
       see 150 to 300 ps edges and x swings into the transconductor's triode region every half
       period. The pair gates are biased near the crossing that turns the pair off, so x falls to
       the source.
     - ``python3 -m woomix.characterize tt`` in steady state (70 to 78 ns): G_c = 2.0 mS, x from
       0.007 to 0.485 V; system bench at tt: 20.8 dB after calibration.
   * - 2
     - ff_hot: x turns around far above the source and the gain falls 14 to 20 dB below typical,
       with a cliff between corners.
     - fatal
     - Gates AC coupled and biased from a replica diode of the pair (vbpair), transconductor gates
       from a replica of the transconductor (vbrf), so the crossing level tracks Vt.
     - ``woomix.characterize`` in steady state: G_c 1.23 mS at ss_hot to 2.17 mS at ss_cold, x
       within 11 mV of the source at every corner (design notes). The first cut's 0.66 to 1.0 mS were
       read from 12 to 20 ns, before the gate bias had settled, and were start-up figures.
       Compression bench gain 17.3 to 22.4 dB over the four corners.
   * - 3
     - Nothing holds the summing-node common mode, which wanders 0.82 to 1.14 V over corners, out of
       reach of a PMOS-input OTA.
     - fatal
     - NMOS-input OTA and a two-stage servo in each TIA that sets the bleeder current to hold the
       summing nodes at vsum over the whole mixer current range.
     - tia bench: servo margin 57 to 74 degrees over the corners (second ``pm_cm_deg``);
       startup bench: settled 33 to 103 ns after a 1 us ramp; system bench at every corner.
   * - 4
     - The DAC span follows a fixed mirrored current, 57 mV at ff_hot against 64 mV.
     - serious
     - The DAC unit current is a fraction of vocm over a res_high_po string matched to R_f, so the
       span is a resistor ratio.
     - tia bench ``dac_span_mv``: 71.5 mV at ss_cold and ss_hot, 80.2 mV at ff_hot.
   * - 5
     - Raw offset of about 26 mV sigma leaves the DAC range in about 18% of paths.
     - serious
     - Transconductors of 20 um2, degenerated PMOS current bleeders of 200 um2 (sigma(dI) of
       1.4 uA), OTA inputs of 24 um2.
     - system bench, 8 mismatch seeds at tt: ``before_mv`` 4.1 to 35.6 mV (reported), residual
       0.25 to 3.1 mV against 8 mV.
   * - 6
     - NF budget too optimistic, and frozen .noise at 10 MHz converts nothing from the source.
     - serious
     - F = 1 + T/T0 + N_dev/N_src with N_src from the tone's gain; N_dev averaged over frozen
       phases.
     - noise bench: 24.1 dB at tt and 30.3 dB at ss_hot, so the row is not met and stands in
       the pending list.
   * - 7
     - 16 frozen phases are coarser than the crossing window, and frozen points can differ from the
       transient.
     - minor
     - 32 phases, and the deck prints the distance of each frozen point from the transient.
     - noise bench.
   * - 8
     - With all LO inputs held low the summing nodes run away to the bleeders' compliance.
     - serious
     - AC-coupled pair gates at vbpair, the servo covers zero mixer current, and the start-up bench
       ramps the supply with the LO inputs static.
     - startup bench with the LO inputs held low: settled 33 to 103 ns after the ramp at every
       corner, summing nodes at 1.10 V.
   * - 9
     - Planted faults rerun rows at every corner and push the check past its CPU budget.
     - minor
     - The first circuit fault is aimed at the tia bench, which runs in seconds. The fault that must
       move a model figure reruns the model bench (block runs and one whole-circuit gain run) at the
       four corners.
     - CI time in the README; ``tests/faults/bias_replica_width.patch`` in the ``signoff run`` of ``.ci/run`` on a clean clone of f23814f (caught by model_agreement at 1.2 to
       64 dB over the four corners, 537 s for the three faults).
   * - 10
     - At ss_hot an MSB step is not settled 20 ns later.
     - minor
     - R_f C_f pole near 40 MHz at tt and 30 MHz at ss_hot.
     - tia ``bw_mhz``: 32.6 MHz at ss_hot, 43.7 MHz at tt; residual rows at ss_hot.
   * - 11
     - The IIP3 and compression extraction had no test against known answers.
     - minor
     - Measurement code is product code with pytest tests on synthetic signals, cubic ones
       included. The two-tone extraction is a least-squares fit of every product up to third order,
       so tones off the window's grid give the same answer.
     - ``tests/test_measure.py`` and ``tests/test_model.py`` (tones on and off the grid, both signs of
       the cubic term, a gain change of exactly 1 dB, the fit recovering known block parameters).

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The noise bench made the termination noiseless and added only T/T0, but at 10 MHz the
       DC blocks are nearly open, so the termination's and the bias feed's IF-band noise reach the
       gates and pass to the IF unconverted. The row could pass above 20 dB.
     - serious
     - Every resistor stays noisy in the frozen ``.noise``, source and termination included, so
       their IF-band noise is in N_dev, and only their RF-band noise is taken by N_src and T/T0.
       The balun returns the gates to vbrf through its inductors, so the termination's IF noise is
       shorted between the gates, and the bias feed's noise reaches them as common mode.
     - noise bench at tt and ss_hot.
   * - 13
     - Signed figures pass rows with only a maximum: an expansion or a -20 mV residual reads as
       a pass, and the worst of I and Q picks the less compressed path.
     - serious
     - Gain change, residual offset, phase error and injected residual are magnitudes taken before
       the worst path or sign is chosen. The model's gain error is a magnitude too.
     - ``tests/test_measure.py`` (expansion in one path and compression in the other, both
       orders; phase errors of both signs); system and inject decks; the model bench's
       ``gain_error_db`` (``benches/model.py``, ``tests/test_model.py``).
   * - 14
     - An RF signal in the IF band during the offset search moves the codes as the offset does.
       At -45 dBm the search can settle 20 mV away, at -20 dBm anywhere.
     - serious
     - The port table in the README says that the RF input must stay below about -70 dBm from
       the release of reset until done.
     - not simulated yet: a bench with a tone during the search is on the pending list.

Review of the first whole circuit
---------------------------------

The first whole circuit was reviewed by rerunning its benches with more nodes saved (the one-path
characterization with a later window, the system bench at ss_cold with the codes, strobe and summing
nodes, the noise bench at tt), then by reading the revised plan once more, and then by a trial of the
levers on a copy of the characterization deck. Figures in the last column come from the runs named
there, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - ss_hot in steady state: G_c is 0.31 mS, not 0.66, and x peaks at 164 mV under a 215 mV
       saturation edge. The characterization had read 12 to 20 ns, before the gate bias settled.
     - fatal
     - Characterization reads two windows after 60 ns and fails when they differ by more than 1%.
       Transconductors 80/0.5 at the replica's density, pairs 27/0.2, long-channel last inverters
       (3.5/0.5, 8.3/0.5) and 740 fF coupling caps give x a peak of 1.52 Vdsat or more at every corner.
     - ``woomix.characterize`` at the four corners: G_c 1.20 mS at ss_hot, 2.0 mS at tt; in the ``signoff run`` of ``.ci/run`` on a clean clone of 672972f:
       system gain 18.6 to 22.7 dB over the four corners, compression gain 18.6 to 22.8 dB.
   * - 16
     - ss_cold: the summing-node common mode moves 0.4 V during the first decisions, the IF moves by
       48 mV inside the MSB cycle and the search ends 30 mV off.
     - serious
     - The servo output is preset from a 1/10 replica of the bleeder and only trims from there, the
       OTA loads take 30 to 70 uA, and the bias reference has a kick that lets go at half its
       current. No SAR wait was added.
     - the ``signoff run`` of ``.ci/run`` on a clean clone of 672972f: system bench ``first_cycle_drift_mv`` 0.010 to 0.058 mV, residual 0.52 to 1.79 mV over the
       four corners.
   * - 17
     - I/Q phase under mismatch: 4.6 degrees worst of 8 seeds, from the small last LO inverters.
     - serious
     - Last inverters with 23 times the gate area at the same drive, the first two stages of every LO
       chain at L = 0.25, then four and two times wider (sample spread). A systematic error of 4.3
       degrees came from the shared gates' common mode at 2.43 GHz and went with a centre-tapped gate
       coil in the balun.
     - the ``signoff run`` of ``.ci/run`` on a clean clone of 672972f: system bench, 8 seeds at tt, 0.03 to 1.87 degrees; 0.24 to 0.39 degrees with no
       mismatch at the four corners.
   * - 18
     - NF at tt: the transconductors give most of N_dev, more than half of it flicker at 10 MHz.
     - serious
     - Breakdown by device group in the noise bench; transconductor area by width at the same
       density, pair length, LO drive and balun step-up chosen on the noise figure.
     - the ``signoff run`` of ``.ci/run`` on a clean clone of 672972f: noise bench 19.95 dB at tt and 23.1 dB at ss_hot (met at tt, not met at ss_hot and
       pending after four recorded attempts).
   * - 19
     - 18.5 mV systematic offset on I at tt with no mismatch.
     - minor
     - Traced to the unbalanced lattice, which turns the common-mode 2.43 GHz that Cgd couples to the
       gates into a differential gate voltage. The retuned balun left -0.4 and 9.7 mV on I and Q, and
       the centre-tapped gate coil shorts the gate common mode.
     - noise-deck netlists with the tone off (``doc/balun_notes.md``); the ``signoff run`` of ``.ci/run`` on a clean clone of 672972f: system
       ``before_mv`` 1.4 to 3.5 mV over the corners with no mismatch.
   * - 20
     - The README quoted 250 core-minutes and a 2-core pending row, where a clean run took 18 minutes
       and about 105 core-minutes.
     - minor
     - ``.ci/run`` prints its time and the core count, and the README quotes that clean run.
     - ``.ci/run`` on a clean clone of 672972f: 1137 s on 8 cores and about 114 core-minutes of
       simulation, the longest run (inject) 9.2 minutes. The tia bench's operating points converge
       without the transient fallback, and the transient benches use KLU.
   * - 21
     - A balun step-up to 800 ohm would lose 3 dB of IIP3 and more than 1 dB of compression at
       ss_cold.
     - serious
     - Termination 466 ohm differential, later 532 ohm (1.2 dB over 400 ohm) for the noise figure, and the transconductor's overdrive at ss_cold unchanged
       (same density as the first cut, Vdsat 0.139 V).
     - the ``signoff run`` of ``.ci/run`` on a clean clone of 672972f: compression bench at ss_cold 0.16 dB at 22.8 dB of gain (termination now 532 ohm);
       the model bench's IIP3 in the ``signoff run`` of ``.ci/run`` on a clean clone of f23814f: -2.4 to
       +0.3 dBm over the four corners; the transistor two-tone
       run at tt (``make two_tone``) -0.30 dBm at -25 dBm a tone (design notes, "The baseband model").
   * - 22
     - NF at ss_hot needs G_c of about 0.85 mS or more, and flicker needs area at L of 0.5 um or less.
     - serious
     - G_c 1.20 mS at ss_hot with 80/0.5 transconductors.
     - the ``signoff run`` of ``.ci/run`` on a clean clone of 672972f: noise bench at ss_hot 23.1 dB, not met.
   * - 23
     - A fixed SAR wait long enough for the ss_cold servo would add 200 ns or more to every search run.
     - serious
     - The front end settles before the first decision without a wait (finding 16).
     - ``first_cycle_drift_mv`` as above; CI time as above.
   * - 24
     - The LO starts after reset release, so the search trims the idle-LO state.
     - serious
     - Reset release is timed from the later of supply valid and LO running (README port table), and
       the startup bench also starts the LO after the supply has settled.
     - the ``signoff run`` of ``.ci/run`` on a clean clone of 672972f: startup bench settled 155 to 250 ns after the later of supply valid and LO running
       at the four corners, IF within one DAC step after 53 to 136 ns.
   * - 25
     - 3 sigma of IF noise at the comparator (about 2.1 mV) pushes the residual budget over 8 mV.
     - minor
     - Comparator inputs and latch at four times the area (offset sigma 0.52 mV over 16 instances) and
       R_f lowered with the gain, so the budget sum is 7.7 mV at tt.
     - ``benches/comparator_offset.sp``; budget in ``doc/dac_comparator_bias_notes.md``.
   * - 26
     - The levers did not act as assumed: a wider pair or a larger cap alone lost gate swing, and a
       wider transconductor at the same current raised N_dev more than G_emf.
     - serious
     - The trials were repeated in steady state and judged on the noise figure (design notes,
       "Choosing the sizes"); R_f and the TIA were resized for the new branch current and gain.
     - characterization and noise bench trials in the design notes; the ``signoff run`` of ``.ci/run`` on a clean clone of 672972f: compression 0.08 to
       0.16 dB over the four corners.
   * - 27
     - A clean clone under a folder whose name has capitals. ngspice lowers the case of the SAR's path on
       the d_cosim ``.model`` line, the SAR does not load, the codes sit at 000000, done never rises, and
       ivlng can deadlock, so every system, inject and startup figure would be void.
     - serious
     - ``benches/cal_logic.inc`` loads the SAR by its bare name from the run folder and copies it there from
       its own ``.control`` block, and a missing file stops the run. The co-simulation test runs from a
       copy of the project under a folder with capitals and stops ngspice at the first load error.
     - ``tests/test_cal_cosim.py`` (3 passed, and 3 failed in 1.8 s on the old include); ``make system``
       from a copy under ``/tmp/CapsCheck/Woomix``: 20.84 dB, residual 1.54 mV; the ``signoff run`` of ``.ci/run`` on a clean clone of befa5f4 under a folder with capitals: system and inject
       benches below.
   * - 28
     - The startup row cannot fail: a node that never leaves its band reads 0 ns, and final values are
       the last 30 to 38 ns of short records, so a stuck bias node or a slow tail passes.
     - serious
     - Every final value is judged against its target (divider ratios, the deck's own operating point,
       vsum, vocm, the IF's last 100 ns within one DAC step) with a 20 mV tolerance, and a drift of more
       than 2 mV in 100 ns at the end of a record fails. The judged circuit failed that at every corner
       run, so vbn got its own diode and the DAC reference and master were made faster (design notes,
       "Start-up with the reference current").
     - the ``signoff run`` of ``.ci/run`` on a clean clone of befa5f4 under a folder with capitals: startup 148, 176, 211 and 131 ns at tt, ss_hot, ss_cold and ff_hot, worst end drift 1.69 mV
       in 100 ns (ss_cold); pytest cases with a node stuck at zero, a node on a clamp and a slow tail.
   * - 29
     - The bias block's reference servo is a feedback amplifier whose stability no bench shows.
     - serious
     - The tia bench breaks it at the pair gate on R_ref (``vbreak_ref``) with a voltage and a current
       injection and prints ``pm_bias_deg`` for the row ``bias_stability``.
     - the ``signoff run`` of ``.ci/run`` on a clean clone of befa5f4 under a folder with capitals: 64.6 to 70.5 degrees, crossover 6.0 to 8.9 MHz; with the compensation cut to 3 by 3 um in a
       scratch copy of the earlier design the tt margin fell from 79.7 to 46.1 degrees.
   * - 30
     - ``ibias`` is an ideal 10 uA from t = 0 in the system, inject and startup benches, before the
       supply exists, and the reset rule names only supply valid and LO running.
     - minor
     - The reference current ramps up with the supply with 10 Mohm across it, the startup bench also
       starts it 200 ns late, and the reset rule names reference current valid. Fed so, the old bias
       block took 120 to 150 ns to charge vbn (row 28).
     - the ``signoff run`` of ``.ci/run`` on a clean clone of befa5f4 under a folder with capitals: startup late-reference case (release needed 9 to 65 ns after the reference, against the
       rule's 120 ns); system bench residual 1.02 to 1.82 mV at the four corners.
   * - 31
     - The inject bench injects about 25 mV at the IF, so either sign is shown only in the middle of the
       DAC range.
     - minor
     - 20 uA into one summing node of each path, read at mid code just ahead of the first decision, and
       the final codes printed.
     - the ``signoff run`` of ``.ci/run`` on a clean clone of befa5f4 under a folder with capitals: -52.7 mV to codes 54 and 9 with 2.06 mV left, +49.9 mV to codes 10 and 53 with 1.58 mV.
   * - 32
     - The NF misses at tt too on the extracted core, while gain, compression, IIP3 and power leave room.
     - serious
     - Left to the noise work, which trades that room for noise (balun step-up on G_emf, transconductor
       width, pair and bleeder flicker).
     - the ``signoff run`` of ``.ci/run`` on a clean clone of befa5f4 under a folder with capitals: 20.73 dB at tt and 24.11 dB at ss_hot, pending in ``signoff/pending``.
   * - 33
     - The frozen-phase average counts flicker as if the LO sidebands carried it, which makes the estimate
       pessimistic and overweights the pairs' flicker in the breakdown.
     - minor
     - Left to the noise work: a flicker-coherent figure beside the row's estimate, which stays as specified.
     - not built yet.
   * - 34
     - I/Q phase under mismatch is run at tt only, where the systematic error is smallest.
     - serious
     - Left to the noise work: eight samples at the corner with the largest systematic error as a recorded
       design run.
     - not run yet; the ``signoff run`` of ``.ci/run`` on a clean clone of befa5f4 under a folder with capitals: 0.19 to 2.48 degrees over the eight tt samples, 0.35 to 1.26 degrees at the four
       corners without mismatch.
   * - 35
     - A compression run at a band edge divides the IF by leakage, because the post step measures fixed
       tones (70.7 dB at 2.402 GHz).
     - minor
     - Each deck prints its RF and LO frequencies and source EMF beside its record, the post step measures
       those tones, and it fails when the RF tone at the port is below a quarter of the EMF.
     - pytest cases at both band edges, at 11 MHz IF, with the tone absent and with missing or garbled tone
       files; ``signoff sim signoff/woomix.toml compression --corner tt --at frf=2.402e9 --at flo=1.196e9``
       before the start-up changes: 21.06 dB, gain change 0.10 dB.
   * - 36
     - The balun step-up was budgeted on the port-referred gain, not on G_emf, which the NF uses.
     - serious
     - Left to the noise work (balun bench to print G_emf and S11, retuned at each termination).
     - not built yet.
   * - 37
     - The gate-swing lever is spent and width is dear in power.
     - serious
     - Left to the noise work (width near 1.5 times, step-up for ss_hot).
     - not built yet.
   * - 38
     - The residual offset budget exceeds 8 mV once the IF noise is counted, and no bench shows it.
     - serious
     - Left to the noise work (half-LSB DAC offset or a smaller R_f, budget from the noise bench's N_dev).
     - not built yet; the noiseless residual is 0.60 to 2.21 mV over the eight samples in the ``signoff run`` of ``.ci/run`` on a clean clone of befa5f4 under a folder with capitals.
   * - 39
     - Judged against their targets, the startup records show the summing-node servo's tail (12 mV in
       100 ns at ss_hot), and longer records would cost about 20 core-minutes.
     - minor
     - The servo integrator is 4 pF instead of 6 pF (52.7 to 68.2 degrees of servo margin), and the bias
       block settles faster (row 28). The records are 400, 500 and 600 ns, the shortest that pass at
       ss_cold.
     - the ``signoff run`` of ``.ci/run`` on a clean clone of befa5f4 under a folder with capitals: worst end drift 0.03 to 1.69 mV in 100 ns; the startup bench took 54 core-minutes there.
   * - 40
     - The drawn core loses gain and quadrature to its own wiring: the slew-limited last inverters
       see about 30% more load, and coupling between I and Q gate, LO and bias wires skews the LO
       edges of one path against the other.
     - serious
     - Common-centroid quad of transconductor halves, one interleaved pair row with dummies, the last
       inverters, MIMs and bias resistors mirrored in one row each, vss walls and shields between every
       I and Q wire, gate drops in windows of the pair row, and last inverters 1.5 times wider (design
       notes, "The drawn core").
     - ``signoff run signoff/woomix.toml`` on the extracted core (compression, system and noise
       benches at the four corners, system bench over 8 seeds); the phase error steps of the design
       notes are ``signoff sim signoff/woomix.toml system --corner tt``.
   * - 41
     - A pair drain left off its summing strap while drawing floats half of that pair, so one side of
       the path converts less and the IF offset moves.
     - serious
     - LVS of the drawn core against the schematic in ``signoff/mixer_core.toml``, with the slip planted
       as ``tests/faults/pair_drain_unstrapped.patch``.
     - ``signoff run signoff/mixer_core.toml``: the planted fault is caught by LVS (a floating drain
       net, 17 pair devices in the layout against 16).
   * - 42
     - No IF output load named; 2 pF each drops the CMFB margin to 44.2 deg at tt.
     - minor
     - At most 1 pF each beside the comparator.
     - Top-level loop-probe design run, not kept: every loop at least 49 deg at 1 pF.
