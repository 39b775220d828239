# woomix datasheet

woomix is a quadrature downconversion mixer for the 2.40 to 2.48 GHz band, in SKY130, for a low-IF
receiver. It takes the RF port through an on-chip balun and match, converts to I and Q at 10 MHz with
a half-rate LO, amplifies each path with its own transimpedance amplifier, and trims its own IF offset
after reset. The LO arrives from the synthesizer at 1.215 GHz, so nothing on the chip swings at the
carrier.

```
 rf ── balun ──┬── I: gm pair ── pumped pairs (lo0, lo180) ─── sum_i ── TIA ── if_ip/if_in ── comparator ── cmp_i
   (50 ohm)    │                                                 ▲
               │                                 dac_i[5:0] ── DAC
               └── Q: gm pair ── pumped pairs (lo45, lo225) ── sum_q ── TIA ── if_qp/if_qn ── comparator ── cmp_q
                                                                 ▲
                                                 dac_q[5:0] ── DAC
 lo0 lo45 lo180 lo225 ── LO drivers ── last inverters (in the core) ── pair gates
 SAR (25 MHz): cmp_i, cmp_q ── dac_i, dac_q, strobe, done            ibias ── bias ── every block
```

## Features

- Square-law push-push subharmonic mixing: each path's gate-pumped pairs double the half-rate LO on
  the transconductors' drains, so the I path takes LO phases 0 and 180 degrees and the Q path 45 and 225.
- Lumped balun and match (inductor Q of 15) from a single-ended 50 ohm port to the shared gates, with a
  centre-tapped gate coil that holds the gate common mode.
- Two-stage Miller OTA with resistive common-mode feedback and RC feedback in each TIA, and a servo that
  holds the summing nodes at 11/18 vdd over the mixer's current range.
- A 6-bit current-steering DAC into each summing node (at least ±64 mV at the IF output), a StrongARM
  comparator on each IF output and a SystemVerilog SAR that trims both paths in 280 ns after reset.
- The mixer core of both paths with the last LO inverters is drawn common-centroid and every figure below
  is simulated on its extracted netlist.

## Ports

| Port | Dir | Description |
|---|---|---|
| rf | in | 50 ohm RF port, 2.40 to 2.48 GHz |
| lo0, lo45, lo180, lo225 | in | half-rate LO phases at 1.215 GHz (2.430 GHz doubled), rail to rail, from 50 ohm lines |
| ibias | in | 10 uA reference current into the chip |
| dac_i0..dac_i5, dac_q0..dac_q5 | in | offset DAC codes, offset binary, from the SAR |
| strobe | in | comparator clock from the SAR |
| if_ip, if_in, if_qp, if_qn | out | differential IF outputs at vocm (0.5 vdd), for at most 1 pF on each output beside the comparator |
| cmp_i, cmp_q | out | 1 when the IF output of that path is positive |
| vdd, vss | supply | 1.7 to 1.9 V |

| SAR port | Dir | Description |
|---|---|---|
| clk | in | 25 MHz |
| rst_n | in | asynchronous assert, synchronous release |
| cmp_i, cmp_q | in | comparator decisions |
| dac_i[5:0], dac_q[5:0] | out | 6'b100000 during reset, final codes after done |
| strobe | out | high in the second half of each search cycle, low after done |
| done | out | rises 280 ns after the first clock edge with rst_n high |

## Timing

| Rule | Value |
|---|---|
| Release of rst_n after the latest of supply valid, reference current valid and LO running | at least 120 ns |
| Search time from the release of rst_n to done | 280 ns (7 clock cycles) |
| RF port from the release of rst_n to done | muted, below about -70 dBm |

The bias and common-mode loops settle within 131 to 211 ns of a 20 ns supply ramp, of the LO starting
200 ns late or of the reference current starting 200 ns late (startup bench, every node at its target and
drifting at most 1.7 mV per 100 ns at the end). At those corners the search needs reset released only 9 to
65 ns after the reference current is valid, so the 120 ns rule leaves margin. Each comparator decision samples the IF output, so a signal
in the IF band during the search moves the codes as the offset does. At tt a 2.44 GHz tone at -70 dBm
during the search left 1.54 mV of residual offset, and at -60 dBm it flipped the last Q decision and left
3.61 mV (`make rf_during_search`, a design run on the design before the start-up changes of the bias
block and TIA servo).

## Operating conditions

| Parameter | Min | Typ | Max |
|---|---|---|---|
| Supply vdd | 1.7 V | 1.8 V | 1.9 V |
| Junction temperature | -40 C | 27 C | 85 C |
| RF frequency | 2.40 GHz | 2.44 GHz | 2.48 GHz |
| LO frequency (half rate) | | 1.215 GHz | |
| IF | | 10 MHz | |
| Reference current ibias | | 10 uA | |
| Load on each IF output (beside the comparator) | | | 1 pF |

The four sign-off corners are tt (1.8 V, 27 C), ss_hot (ss, 1.7 V, 85 C, resistors and capacitors high),
ss_cold (ss, 1.7 V, -40 C, high) and ff_hot (ff, 1.9 V, 85 C, low).

## Results

Every figure below comes from the `signoff run` of `signoff/woomix.toml` inside `bash .ci/run` on a clean
clone of f23814f (make check exit 0, verdict SIGNOFF OPEN with only the noise figure failing, which
`signoff/pending` lists), unless the row names a design run. "Extracted" means the whole circuit on
transistors with the mixer core's extracted netlist and the other blocks as schematics with estimated
wire loads. "Model" means the baseband model fitted at that corner by the model bench from block runs on
the same netlists. A clean run of c66f005 gave the same figures except the IIP3 at ff_hot (0.3055 dBm)
and the model's gain error there (0.0067 dB), because its model bench wrote a start-up file of its own
in the run folders (design notes, "The baseband model"), and the clean run of 0e0fae9 (make check exit 0 in 4278 s), whose
model bench is the one in this tree, gave every figure of the f23814f run again.

| Row | Limit | Figure | Corners | Source |
|---|---|---|---|---|
| Conversion gain after calibration, worst of I and Q (function, function_tt) | at least 12 dB | 20.8 dB at tt; 17.3 (ss_hot) to 21.9 dB (ss_cold) | all four | extracted, system bench |
| Small-signal conversion gain (conversion_gain) | at least 12 dB | 17.3 (ss_hot) to 21.8 dB (ss_cold) | all four | extracted, compression bench |
| Gain change at -20 dBm (compression) | at most 1 dB | 0.076 (ff_hot) to 0.161 dB (ss_cold) | all four | extracted, compression bench |
| IIP3, tones giving 10 and 11 MHz IF (iip3) | at least -10 dBm | -2.4 (ss_cold) to +0.3 dBm (ff_hot) | all four | model |
| IIP3 stretch (iip3_stretch) | at least -5 dBm | met, as above | all four | model |
| DSB noise figure, estimate (nf) | at most 20 dB | 20.7 dB at tt, 24.1 dB at ss_hot (not met) | tt, ss_hot | extracted, noise bench |
| DSB noise figure stretch (nf_stretch) | at most 14 dB | not met, as above | tt, ss_hot | extracted, noise bench |
| Residual IF offset after calibration (residual_offset) | at most 8 mV | 1.02 to 1.82 mV | all four | extracted, system bench |
| Residual offset under mismatch (residual_offset_mismatch) | at most 8 mV | 0.60 to 2.21 mV | tt, 8 seeds | extracted, system bench |
| Offset before calibration (reported) | none | 1.4 to 4.1 mV; 4.1 to 18.6 mV under mismatch | all four; tt, 8 seeds | extracted, system bench |
| Residual after searches of either sign (calibration_either_sign) | at most 8 mV | 2.06 mV at -52.7 mV injected, 1.58 mV at +49.9 mV | tt | extracted, inject bench |
| I/Q phase error under mismatch (iq_phase) | at most 3 deg | 0.19 to 2.48 deg | tt, 8 seeds | extracted, system bench |
| Supply power after calibration, LO running (power) | at most 18 mW | 12.8 mW | tt | extracted, system bench |
| TIA closed-loop bandwidth, comparator and 20 fF of wiring on each IF output (tia_bandwidth) | at least 20 MHz | 33.0 (ss_hot) to 48.4 MHz (ff_hot) | all four | schematic, tia bench |
| TIA differential phase margin, same load (tia_stability_dm) | at least 45 deg | 78.1 to 85.0 deg | all four | schematic, tia bench |
| TIA CMFB and servo phase margins, same load (tia_stability_cm) | at least 45 deg | 52.7 to 68.2 deg | all four | schematic, tia bench |
| Bias reference servo phase margin (bias_stability) | at least 45 deg | 64.6 to 70.5 deg | all four | schematic, tia bench |
| DAC span at the IF, smaller side (dac_span) | at least 64 mV | 68.0 to 76.9 mV | all four | schematic, tia bench |
| Settling after power-up, late LO or late reference (startup) | at most 2000 ns | 131 (ff_hot) to 211 ns (ss_cold) | all four | extracted, startup bench |
| Model gain against the transistors (model_agreement) | at most 1 dB | 0.006 (ff_hot) to 0.20 dB (ss_hot) | all four | model and extracted, model bench |
| SAR self-checking bench failures (logic_bench) | 0 | 0 | RTL | Icarus, sar bench |
| Unknown SAR outputs after reset (logic_reset) | 0 | 0 | RTL | Icarus, sar bench |
| SAR routing and antenna violations (flow_routing) | 0 | 0 | sky130hd | OpenROAD flow |
| SAR setup slack at 25 MHz, 5% derate (flow_setup) | at least 0 ns | 2.198 ns | slow and fast | OpenROAD flow |
| SAR hold slack, 5% derate (flow_hold) | at least 0 ns | 0.113 ns | slow and fast | OpenROAD flow |

Capacitance on the IF outputs lowers these margins, and 2 pF on each output takes the CMFB loop below
45 degrees at tt and ff_hot.

The model and the compression bench give the gain change at -20 dBm independently, the first from the
nonlinearity fitted to the core's block runs and the second from the whole circuit:

| Corner | Model: gain, IIP3, gain change at -20 dBm | Compression bench: gain, gain change at -20 dBm | Model gain error |
|---|---|---|---|
| tt | 20.81 dB, -0.53 dBm, 0.097 dB | 20.77 dB, 0.099 dB | 0.04 dB |
| ss_hot | 17.53 dB, -2.01 dBm, 0.136 dB | 17.33 dB, 0.134 dB | 0.20 dB |
| ss_cold | 21.95 dB, -2.45 dBm, 0.150 dB | 21.83 dB, 0.161 dB | 0.13 dB |
| ff_hot | 18.19 dB, +0.31 dBm, 0.080 dB | 18.19 dB, 0.076 dB | 0.01 dB |

The model's figures are the worse of I and Q, and its gain error is the larger of the two paths'. A
transistor two-tone run at tt (`make two_tone`, design run) gives an IIP3 of -0.30 dBm at -25 dBm a tone
and -0.08 dBm at -20 dBm a tone, against the model's -0.53 dBm.

The drawn mixer core (`signoff/mixer_core.toml`, SIGNOFF PASS in the same CI run) is 88.0 by 207.2 um
(18229 um2), has no DRC error with the kit's KLayout deck and Magic's full rules, matches
`circuits/mixer_core.spice` in LVS, and gives the same conversion gain on its own configuration. The
three planted faults (Miller nulling resistors ten times too long, the comparator's sense inverted in
the SAR, and the transconductors' bias replica drawn at a quarter of its width) were caught in that run,
the last by model_agreement at 1.2 to 64 dB.

## Gain across the band

RF at the band edges with the LO moved with it (IF at 10 MHz), from the compression bench (`make
datasheet_runs`, design runs outside CI on the design of 2b7f3ed, mixer core extracted). Gain is the
worse of I and Q at -40 dBm, and the gain change is the larger of I and Q at -20 dBm.

| Corner | 2.402 GHz: gain, change | 2.440 GHz: gain, change | 2.480 GHz: gain, change |
|---|---|---|---|
| tt | 21.06 dB, 0.102 dB | 20.77 dB, 0.099 dB | 20.37 dB, 0.095 dB |
| ss_hot | 18.08 dB, 0.135 dB | 17.33 dB, 0.134 dB | 16.44 dB, 0.136 dB |

The 2.440 GHz column is the compression bench of the CI run above.

## Dynamic range

The input at 1 dB compression comes from the model at each corner and the noise floor from the DSB noise
figure estimate in a 1 MHz channel, -174 dBm/Hz + NF + 60 dB. The model's compression point is the
mixer's: its TIA is linear and holds no output swing, so the whole circuit's large-signal runs stand
beside it.

| Corner | Input at 1 dB compression (model) | DSB NF (estimate) | Noise floor in 1 MHz | Dynamic range |
|---|---|---|---|---|
| tt | -9.6 dBm | 20.7 dB | -93.3 dBm | 83.6 dB |
| ss_hot | -11.1 dBm | 24.1 dB | -89.9 dBm | 78.8 dB |
| ss_cold | -11.7 dBm | 19.8 dB (design run) | -94.2 dBm | 82.6 dB |
| ff_hot | -8.8 dBm | 22.5 dB (design run) | -91.5 dBm | 82.7 dB |

The whole circuit compresses sooner than the mixer alone. At tt the compression bench with its first tone
at -14 and -10 dBm (`make datasheet_runs`) loses 0.37 dB at -14 dBm, as the model does (0.35 to 0.38 dB),
but 1.8 to 2.0 dB at -10 dBm, where the IF reaches about 1 V peak differential. The extra compression
comes after the core, where the model holds the TIA as linear, and the OTAs' class-A output stages are
the likely limit (no run separates them). Its input at 1 dB compression is about -12.5 dBm, which gives 80.8 dB of dynamic range at tt.

## Figures

The first four figures are drawn by `make datasheet_plots` (`python3 -m woomix.plots datasheet`) from
the output of the sign-off run of f23814f and the design runs named above. The node x figure comes from
`make plots` on 3500369 (the characterization at the four corners with the extracted core, RF held at
the gates), and the floor plan from `make floorplan` on the GDS that `layout/mixer_core.py` draws today.

![IF output against input power at tt](figures/if_output_tt.png)

![Gain and noise figure over the corners](figures/gain_nf_corners.png)

![IF offset before and after calibration over the mismatch samples](figures/offset_mismatch.png)

![Gain at the band edges](figures/band_edges.png)

![Node x and the pair gates over two LO periods](figures/x_waveform.png)

![Floor plan of the mixer core](figures/mixer_core_floorplan.png)

## Noise figure

ngspice has no periodic noise analysis, so the noise figure is an estimate. The noise bench freezes the
LO at 32 phases over one half-rate period, runs `.noise` at each, averages the output noise density at
10 MHz over the phases and refers it to the source with the gain of a tone in the same deck:
F = 1 + T/T0 + N_dev/N_src. The average counts each device's flicker noise as if the LO sidebands carried
it too, so the estimate is pessimistic by roughly 0.5 to 1.4 dB (`doc/design_review.rst`, row 33). The
row is judged on this estimate.

The row is not met. The estimate is 20.7 dB at tt and 24.1 dB at ss_hot in the sign-off run against
20 dB, and 19.8 dB at ss_cold and 22.5 dB at ff_hot in design runs (`make datasheet_runs`), all with
the mixer core extracted. On the schematic core it was 19.95 dB at tt and 23.1 dB at ss_hot, and the best
ss_hot figure recorded is 22.8 dB, from an attempt on the schematic that was not kept (20.4 dB at tt).
Four recorded attempts and the breakdown by device group are in `doc/noise_notes.md`. At ss_hot the
transconductors' channel and flicker noise, the pairs' flicker noise and the bleeders each give 17 to
24% of the output noise, and G_emf there is about 0.65 of its value at tt because beta at 85 C is about
half. The design leaves linearity and power unused (IIP3 about 10 dB over its row, 12.8 mW against
18 mW), and trading them for noise with a larger balun step-up and wider transconductors is the next
step. The 14 dB stretch row is not met at any corner.

## What was not run

- The crossed corners (process, supply and temperature combinations outside the four sign-off
  corners) were last run before the core was drawn and before the start-up changes of the bias block
  and TIA servo (`make crossed`, lowest gain 14.0 dB at ss, 1.7 V, 85 C with low passives).
- The mismatch samples run at tt only. The I/Q phase under mismatch at the corner with the largest
  systematic error has not been run.
- The noise figure at ss_cold and ff_hot, the band edges and the large-signal points are design runs,
  not part of CI. The band edges were run at tt and ss_hot only, and the two-tone and large-signal runs
  at tt only.
- RF during the calibration search was run at tt on the design before the start-up changes.
- Only the mixer core is drawn. The balun, LO drivers, TIAs, DACs, comparators and bias block are
  schematics with estimated wire loads, and the balun's inductors are ideal with Q = 15.
- The model holds neither the TIA's output swing nor a core current that the bleeders cannot supply
  (design notes, "The baseband model").
