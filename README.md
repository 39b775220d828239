# woomix

woomix is a 2.4 GHz quadrature subharmonic downconversion mixer for the low-IF receiver of a short-range
radio, in SKY130. The synthesizer delivers the LO at half rate (1.215 GHz), and square-law push-push
mixers double it inside each path, so nothing on chip swings at the carrier. Each IF output has its own
transimpedance amplifier, and a SAR loop trims the IF offset of both paths after reset.

```
 rf ─[balun + match]─ rfp/rfn ──┬─► I: gm pair ─ pumped pairs (lo0, lo180) ─ sum_i ─► TIA ─► if_ip/if_in ─► comparator ─► cmp_i
                                └─► Q: gm pair ─ pumped pairs (lo45, lo225) ─ sum_q ─► TIA ─► if_qp/if_qn ─► comparator ─► cmp_q
 lo0 lo45 lo180 lo225 ─► LO drivers (last inverters in the core) ─► pair gates, AC coupled, biased at vbpair
 dac_i[5:0] ─► DAC ─► sum_i      dac_q[5:0] ─► DAC ─► sum_q      strobe ─► both comparators
 SAR (rtl/woomix_cal.sv, 25 MHz): cmp_i, cmp_q ─► dac_i, dac_q, strobe, done     ibias ─► bias ─► every block
```

## Results

All figures below are from the schematic (transistors with estimated wire loads, no layout yet). Each
names the run that made it; `signoff run` is the whole check that CI runs, and `signoff sim` one bench.

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| Conversion gain, whole circuit after calibration (function_tt) | at least 12 dB | 18.3 dB | tt | system bench, schematic |
| Conversion gain, whole circuit (function) | at least 12 dB | 15.5 to 20.8 dB, 11.9 dB at ss_hot (not met) | all four | system bench, schematic |
| Small-signal conversion gain (conversion_gain) | at least 12 dB | 15.2 to 21.4 dB, 11.9 dB at ss_hot (not met); no layout yet | all four | compression bench, schematic |
| Gain change at -20 dBm (compression) | at most 1 dB | 0.07 to 0.56 dB | all four | compression bench, schematic |
| Residual IF offset after calibration (residual_offset) | at most 8 mV | 0.8 mV at tt, 2.4 mV at ff_hot, 30 and 33 mV at ss_cold and ss_hot (not met) | all four | system bench, schematic |
| Residual offset under mismatch | at most 8 mV | 0.25 to 3.10 mV | tt, 8 seeds | system bench, schematic |
| IF offset before calibration (reported) | none | 18.5 mV at tt nominal; 4.1 to 35.6 mV under mismatch | tt | system bench, schematic |
| I/Q phase error under mismatch (iq_phase) | at most 3 deg | 0.75 to 4.56 deg, 3 of 8 samples over (not met) | tt, 8 seeds | system bench, schematic |
| Residual offset after searches that start at -21 and +61 mV of offset (calibration_either_sign) | at most 8 mV | 2.44 and 0.85 mV | tt | inject bench, schematic (`signoff sim`) |
| Power (power) | at most 18 mW | 7.08 mW | tt | system bench, schematic |
| DSB noise figure, estimate (nf) | at most 20 dB | 24.1 dB at tt, 30.3 dB at ss_hot (not met) | tt, ss_hot | noise bench, schematic |
| TIA closed-loop bandwidth | at least 20 MHz | 32.6 to 44.1 MHz | all four | tia bench, schematic |
| TIA phase margin, differential loop | at least 45 deg | 79.1 to 86.8 deg | all four | tia bench, schematic |
| TIA phase margin, CMFB and servo loops | at least 45 deg | 57.3 to 74.4 deg | all four | tia bench, schematic |
| DAC span, smaller side | at least 64 mV | 71.5 to 80.2 mV | all four | tia bench, schematic |
| Start-up settling after a 1 us ramp | at most 2000 ns | 33 to 103 ns | all four | startup bench, schematic |

The figures come from the `signoff run` inside `bash .ci/run` on a clean clone of commit 0af5d45 (the
circuits have not changed since), except the injected-offset row, which comes from
`signoff sim signoff/woomix.toml inject --corner tt` after the inject bench was rewritten to run both
signs in one transient. The IIP3, model agreement, logic bench, reset test and flow rows have no bench
yet. The whole check takes about 250 core-minutes (about 55 minutes on 8 cores), so on a 2-core machine
it would not fit CI's 120 minutes; that stands in the pending list.

The noise figure is an estimate: ngspice has no periodic noise analysis, so the noise bench averages
`.noise` at 32 frozen LO phases and refers it to the source with the gain of a tone in the same deck
(`doc/noise_notes.md`).

What is not met or not built yet is listed, with its reason, in `signoff/pending`, which CI prints.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, which judges every row of
the specification from the project's benches. Only a run whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list. It also needs ngspice 45 (with
XSPICE d_cosim), Icarus Verilog 13, Yosys with read_slang, the sky130A PDK under `$PDK_ROOT`, and Python 3.11
with the packages of `requirements.txt` (numpy, scipy, pytest, matplotlib, pinned), which `make setup`
installs.

## Getting started

On a fresh machine, from the repository root:

| Command | What it does |
|---|---|
| `make system` | the main job: the whole circuit at typical (supply ramp, offset search, 2.44 GHz tone), about 10 min |
| `make test` | the Python tests of the measurement code and of the SAR in co-simulation |
| `make check` | the README's test command and CI's: build, tests, `signoff run` on `signoff/woomix.toml`, then the pending list |

`bash .ci/run` installs what is missing and runs `make check`. `make characterize CORNER=tt` measures
one mixer path (design run), and `make plots` redraws `doc/figures/x_waveform.png`.

## Ports

| Port | Dir | Meaning |
|---|---|---|
| rf | in | 50 ohm RF port, 2.40 to 2.48 GHz |
| lo0, lo45, lo180, lo225 | in | half-rate LO phases at 1.215 GHz, 0 to vdd |
| ibias | in | 10 uA reference current into the chip |
| dac_i0..dac_i5, dac_q0..dac_q5 | in | offset DAC codes, offset binary, from the SAR |
| strobe | in | comparator clock from the SAR |
| if_ip, if_in, if_qp, if_qn | out | differential IF outputs at vocm (0.5 vdd) |
| cmp_i, cmp_q | out | 1 when the IF output of that path is positive |
| vdd, vss | supply | 1.7 to 1.9 V |

| SAR port | Dir | Meaning |
|---|---|---|
| clk | in | 25 MHz |
| rst_n | in | asynchronous assert, synchronous release |
| cmp_i, cmp_q | in | comparator decisions |
| dac_i[5:0], dac_q[5:0] | out | 6'b100000 during reset, final codes after done |
| strobe | out | high in the second half of each search cycle, low after done |
| done | out | rises 280 ns after the first clock edge with rst_n high |

The RF input must stay muted (below about -70 dBm at the port) from the release of reset until done.
Each comparator decision is one sample of the IF output, so a signal in the IF band during the search
moves the codes as the offset does and can leave a residual far above 8 mV.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; `woomix.spice` is the top level |
| benches/ | ngspice decks of the sign-off benches, and `path_char.sp` for the characterization |
| rtl/ | the SAR, its d_cosim wrapper and their Makefile |
| woomix/ | measurement code that the benches call as their post step, corner headers, characterization, plots |
| signoff/ | the configuration, the locked limits (an exact copy) and the pending list |
| tests/ | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| doc/ | design notes, design review, block notes, figures |
