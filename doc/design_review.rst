Design review
=============

The plan was reviewed before any design work by reading and hand calculation, and a second set of
cases came later from another reading of the plan. Each finding below names the case that fails, how
bad it is, what was done about it, and the bench, test or run that shows the result. Figures come from
the runs named in the last column (schematic, typical corner unless a corner is given).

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
     - ``woomix.characterize`` at tt: G_c = 0.93 mS, x from 0.024 to 0.481 V; system bench at
       tt: 18.3 dB after calibration.
   * - 2
     - ff_hot: x turns around far above the source and the gain falls 14 to 20 dB below typical,
       with a cliff between corners.
     - fatal
     - Gates AC coupled and biased from a replica diode of the pair (vbpair), transconductor gates
       from a replica of the transconductor (vbrf), so the crossing level tracks Vt.
     - ``woomix.characterize``: G_c 0.66 to 1.0 mS over the four corners (design notes);
       compression bench gain 15.2 to 21.4 dB, but 11.9 dB at ss_hot, where the row is pending.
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
     - The circuit fault is aimed at the tia bench, which runs in seconds.
     - CI time in the README.
   * - 10
     - At ss_hot an MSB step is not settled 20 ns later.
     - minor
     - R_f C_f pole near 40 MHz at tt and 30 MHz at ss_hot.
     - tia ``bw_mhz``: 32.6 MHz at ss_hot, 43.7 MHz at tt; residual rows at ss_hot.
   * - 11
     - The IIP3 and compression extraction had no test against known answers.
     - minor
     - Measurement code is product code with pytest tests on synthetic signals, cubic ones
       included.
     - ``tests/test_measure.py``.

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
       the worst path or sign is chosen. The model's gain error will be a magnitude too.
     - ``tests/test_measure.py`` (expansion in one path and compression in the other, both
       orders; phase errors of both signs); system and inject decks.
   * - 14
     - An RF signal in the IF band during the offset search moves the codes as the offset does.
       At -45 dBm the search can settle 20 mV away, at -20 dBm anywhere.
     - serious
     - The port table in the README says that the RF input must stay below about -70 dBm from
       the release of reset until done.
     - not simulated yet: a bench with a tone during the search is on the pending list.
