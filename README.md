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

All figures below are from the schematic (transistors with estimated wire loads, no layout yet) and come
from the `signoff run` inside `bash .ci/run` on a clean clone of commit 672972f (1137 s on 8 cores,
about 114 core-minutes of simulation, the longest run inject at 9.2 minutes; verdict SIGNOFF OPEN),
unless the row says otherwise. `signoff sim` runs one bench.

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| Conversion gain, whole circuit after calibration (function_tt) | at least 12 dB | 21.7 dB | tt | system bench |
| Conversion gain, whole circuit (function) | at least 12 dB | 18.6 dB (ss_hot) to 22.7 dB (ss_cold) | all four | system bench |
| Small-signal conversion gain (conversion_gain) | at least 12 dB | 18.6 dB (ss_hot) to 22.8 dB (ss_cold); no layout yet, so the extracted-core item stays open | all four | compression bench |
| Gain change at -20 dBm (compression) | at most 1 dB | 0.08 to 0.16 dB | all four | compression bench |
| Residual IF offset after calibration (residual_offset) | at most 8 mV | 0.52 to 1.79 mV | all four | system bench |
| Residual offset under mismatch | at most 8 mV | 0.31 to 2.39 mV | tt, 8 seeds | system bench |
| IF offset before calibration (reported) | none | 1.4 to 3.5 mV over the corners; 7.8 to 21.3 mV under mismatch | all four; tt, 8 seeds | system bench |
| IF drift during the first decision (first_cycle_drift_mv, reported) | none | 0.010 to 0.058 mV | all four | system bench |
| I/Q phase error under mismatch (iq_phase) | at most 3 deg | 0.03 to 1.87 deg over the 8 samples; 0.24 to 0.39 deg with no mismatch | tt, 8 seeds; all four | system bench |
| Residual offset after searches of either sign (calibration_either_sign) | at most 8 mV | 1.13 and 1.36 mV | tt | inject bench |
| Power (power) | at most 18 mW | 11.5 mW | tt | system bench |
| DSB noise figure, estimate (nf) | at most 20 dB | 19.95 dB at tt, 23.1 dB at ss_hot (not met) | tt, ss_hot | noise bench |
| TIA closed-loop bandwidth | at least 20 MHz | 32.6 to 47.8 MHz | all four | tia bench |
| TIA phase margin, differential loop | at least 45 deg | 79.3 to 87.0 deg | all four | tia bench |
| TIA phase margin, CMFB and servo loops | at least 45 deg | 56.3 to 81.1 deg | all four | tia bench |
| DAC span, smaller side | at least 64 mV | 68.0 to 76.9 mV | all four | tia bench |
| Settling after a 20 ns supply ramp, LO running or started 200 ns late (startup) | at most 2000 ns | 155 to 250 ns; IF within one DAC step after 53 to 136 ns | all four | startup bench |

The planted TIA fault (Miller nulling resistors ten times too long) gives a differential phase margin
of 10.6 to 25.2 deg in the same run and is caught. The IIP3, model agreement, logic bench, reset test
and flow rows have no bench yet. The mixer core's steady-state conversion (G_c 1.20 mS at ss_hot to
2.19 mS at ss_cold) is in `doc/design_notes.md`, from `python3 -m woomix.characterize`. At the crossed
corners of supply, temperature and passives (outside CI, `make crossed`) every block works, with the
lowest gain 14.0 dB at ss, 1.7 V, 85 C with low passives (design notes, "Crossed corners").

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
| `make system` | the main job: the whole circuit at typical (supply ramp, offset search, 2.44 GHz tone), about 6 min |
| `make test` | the Python tests of the measurement code and of the SAR in co-simulation |
| `make check` | the README's test command and CI's: build, tests, `signoff run` on `signoff/woomix.toml`, then the pending list |

`bash .ci/run` installs what is missing, runs `make check` and prints its own time and the core count.
`make characterize CORNER=tt` measures one mixer path in steady state (design run), `make plots` redraws
`doc/figures/x_waveform.png`, and `make crossed` runs the tia, startup and compression benches at the
crossed corners of `benches/crossed_corners.toml` (design runs, outside CI).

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
| rst_n | in | asynchronous assert, synchronous release; release at least 120 ns after the later of supply valid and LO running |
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
| benches/ | ngspice decks of the sign-off benches; design runs outside CI: `path_char.sp` (characterization), `balun_ac.sp`, `comparator_offset.sp`, `comparator_speed.sp`, `iq_sensitivity.py` and `crossed_corners.toml` (`make crossed`) |
| rtl/ | the SAR, its d_cosim wrapper and their Makefile |
| woomix/ | measurement code that the benches call as their post step, corner headers, characterization, plots |
| signoff/ | the configuration, the locked limits (an exact copy) and the pending list |
| tests/ | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| doc/ | design notes, design review, block notes, figures |
