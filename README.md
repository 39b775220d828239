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

The datasheet, `doc/datasheet.md`, gives the ports and timing, the operating conditions, every result
with its run and source, the gain across the band, the dynamic range at each corner and the main curves.

## Results

The mixer core is drawn (`layout/mixer_core.py`) and every bench simulates its extracted netlist; the
other blocks are schematics with estimated wire loads. All figures below come from the two `signoff
run`s inside `bash .ci/run` on a clean clone of commit f23814f under a folder with capitals (make check
exit 0), unless the row says otherwise: `signoff/woomix.toml` (verdict SIGNOFF OPEN, with only the noise
figure failing) and `signoff/mixer_core.toml` (SIGNOFF PASS). Every figure of the rows that the run of
befa5f4 also had came out the same to its last printed digit, and so did every figure of the clean run
of 0e0fae9 (make check exit 0 in 4278 s), whose model bench is the one in this tree. `signoff sim` runs one bench. The IIP3 and
model agreement rows are judged on the baseband model, which the model bench fits at each corner; all
other rows are transistor figures.

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| Conversion gain, whole circuit after calibration (function_tt) | at least 12 dB | 20.8 dB | tt | system bench |
| Conversion gain, whole circuit (function) | at least 12 dB | 17.3 dB (ss_hot) to 21.9 dB (ss_cold) | all four | system bench |
| Small-signal conversion gain (conversion_gain, both configurations) | at least 12 dB | 17.3 dB (ss_hot) to 21.8 dB (ss_cold) | all four | compression bench |
| Gain change at -20 dBm (compression) | at most 1 dB | 0.08 to 0.16 dB | all four | compression bench |
| Residual IF offset after calibration (residual_offset) | at most 8 mV | 1.02 to 1.82 mV | all four | system bench |
| Residual offset under mismatch | at most 8 mV | 0.60 to 2.21 mV | tt, 8 seeds | system bench |
| IF offset before calibration, at mid code just ahead of the first decision (reported) | none | 1.4 to 4.1 mV over the corners; 4.1 to 18.6 mV under mismatch | all four; tt, 8 seeds | system bench |
| IF drift during the first decision (first_cycle_drift_mv, reported) | none | 0.001 to 0.018 mV | all four | system bench |
| I/Q phase error under mismatch (iq_phase) | at most 3 deg | 0.19 to 2.48 deg over the 8 samples; 0.35 to 1.26 deg with no mismatch | tt, 8 seeds; all four | system bench |
| Residual offset after searches of either sign (calibration_either_sign) | at most 8 mV | 2.06 mV at -52.7 mV injected (codes 54 and 9), 1.58 mV at +49.9 mV (codes 10 and 53) | tt | inject bench |
| Power (power) | at most 18 mW | 12.8 mW | tt | system bench |
| IIP3, tones giving 10 and 11 MHz IF (iip3, iip3_stretch) | at least -10 dBm (stretch -5 dBm) | -2.4 dBm (ss_cold) to +0.3 dBm (ff_hot); -0.53 dBm at tt against -0.30 dBm from a transistor two-tone run | all four | model bench (model) |
| Model gain against the transistors (model_agreement) | at most 1 dB | 0.006 (ff_hot) to 0.20 dB (ss_hot) | all four | model bench |
| DSB noise figure, estimate (nf) | at most 20 dB | 20.7 dB at tt, 24.1 dB at ss_hot (not met) | tt, ss_hot | noise bench |
| TIA closed-loop bandwidth, comparator and 20 fF of wiring on each IF output | at least 20 MHz | 32.9 to 48.4 MHz | all four | tia bench |
| TIA phase margin, differential loop, same load | at least 45 deg | 78.1 to 85.0 deg | all four | tia bench |
| TIA phase margin, CMFB and servo loops, same load | at least 45 deg | 52.7 to 68.2 deg | all four | tia bench |
| Phase margin of the bias block's reference servo (bias_stability) | at least 45 deg | 64.6 to 70.5 deg | all four | tia bench |
| DAC span, smaller side | at least 64 mV | 68.0 to 76.9 mV | all four | tia bench |
| Settling after a 20 ns supply ramp with the LO running, the LO started 200 ns late, or the reference current started 200 ns late (startup) | at most 2000 ns | 131 to 211 ns, every node at its target and drifting at most 1.7 mV in the last 100 ns; IF within one DAC step after 69 to 125 ns | all four | startup bench |
| SAR self-checking bench failures (logic_bench) | 0 | 0 of 1208 checks | RTL | sar bench (Icarus) |
| Unknown SAR outputs after reset (logic_reset) | 0 | 0 | RTL | sar bench (Icarus) |
| Routing and antenna violations of the SAR (flow_routing) | 0 | 0 | sky130hd | flow bench (stock OpenROAD flow) |
| Worst setup slack at 25 MHz, 5% derate (flow_setup) | at least 0 ns | 2.198 ns (slow corner) | ss_100C_1v60, ff_n40C_1v95 | flow bench |
| Worst hold slack, 5% derate (flow_hold) | at least 0 ns | 0.113 ns (fast corner) | ss_100C_1v60, ff_n40C_1v95 | flow bench |

The TIA bench has no mixer core in it. Its stand-in for the core carries the drawn core's bleeders and
the summing-node wiring read from the extraction at tt. The drawn core's own figures:

| Figure | Value |
|---|---|
| Area (mixer_core.area_um2) | 18229 um2 (88.0 by 207.2 um) |
| Extracted wiring capacitance, all nets (mixer_core.wiring_fF) | 1843 fF |
| DRC (the kit's KLayout deck and Magic's full rules) | no errors |
| LVS against `circuits/mixer_core.spice` | match |
| Planted layout fault (a pair drain left off its summing strap) | caught by LVS |

The planted TIA fault (Miller nulling resistors ten times too long) gives a differential phase margin
of 11.7 to 25.7 deg in the same run and is caught, and the planted logic fault (the comparator's sense
inverted) gives 254 failures of the SAR bench and is caught. The planted model fault (the
transconductors' bias replica drawn at a quarter of its width) leaves the model predicting a working
mixer while the whole circuit's IF sits at the rail, and model_agreement catches it at 1.2 to 64 dB. The
drawing, its matching plan and what it cost in gain and I/Q phase are in
`doc/design_notes.md` ("The drawn core"). The conversion figures of the schematic core (G_c 1.20 mS at
ss_hot to 2.19 mS at ss_cold, from `python3 -m woomix.characterize`) and the crossed corners (outside
CI, `make crossed`, lowest gain 14.0 dB at ss, 1.7 V, 85 C with low passives) are schematic results from
before the core was drawn and before the start-up changes of the bias block and TIA servo.

The whole check took 4204 s on 8 cores and about 385 core-minutes of simulation in the clean run of
c66f005 (4234 s for f23814f), over the budget of 30 minutes and about 180 core-minutes, and
`signoff/pending` lists it. The twelve system runs take 187 core-minutes, the startup bench 60, the
compression runs of both configurations 68, inject 19, the model bench 22 and its planted fault 19
(`doc/design_notes.md`, "Simulation time"). The benches run about 1.85 times slower on this machine than
in the run of 360dbdc (1290 s and about 124 core-minutes).

The noise figure is an estimate: ngspice has no periodic noise analysis, so the noise bench averages
`.noise` at 32 frozen LO phases and refers it to the source with the gain of a tone in the same deck
(`doc/noise_notes.md`). On the schematic core it was 19.95 dB at tt and 23.1 dB at ss_hot.

What is not met or not built yet is listed, with its reason, in `signoff/pending`, which CI prints.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, which judges every row of
the specification from the project's benches. Only a run whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list. It also needs ngspice 45 (with
XSPICE d_cosim), Icarus Verilog 13, Yosys with read_slang, Magic, netgen and KLayout (the layout script
runs under `$PYTHON_EXE`, a Python with the klayout module), OpenROAD with the stock OpenROAD-flow-scripts
under `$FLOW_HOME` (for the SAR's flow), the sky130A PDK under `$PDK_ROOT`, and
Python 3.11 with the packages of `requirements.txt` (numpy, scipy, pytest, matplotlib, pinned), which
`make setup` installs.

## Getting started

On a fresh machine, from the repository root:

| Command | What it does |
|---|---|
| `make system` | the main job: the whole circuit at typical (supply ramp, offset search, 2.44 GHz tone); 13.9 min on this machine from a clone under a folder with capitals, with other runs beside it and the layout rebuilt first |
| `make test` | the Python tests of the measurement code, the SAR's benches and flow parsing, and the SAR in co-simulation |
| `make sar` | the SAR's self-checking bench and reset test in Icarus (`benches/sar.py`), seconds |
| `make flow` | the SAR through the stock OpenROAD flow on sky130hd at its slow and fast corners (`benches/flow.py`, work folder `build/flow`), about 3 min on one thread |
| `make model` | the model bench alone at `CORNER` (default tt): block runs of the balun and extracted core and of the TIA, the parameter fit, the baseband model and one whole-circuit gain run, about 5 min on a quiet machine |
| `make layout` | draws the mixer core (`build/gds/mixer_core.gds`) and extracts it (`build/extracted/`) |
| `make check` | the README's test command and CI's: build and layout, tests, `signoff run` on every configuration in `signoff/` (`woomix.toml` and `mixer_core.toml`), then the pending list |

`bash .ci/run` installs what is missing, runs `make check` and prints its own time and the core count.
`make characterize CORNER=tt` measures one mixer path of the extracted core in steady state (design run),
`make plots` redraws `doc/figures/x_waveform.png`, `make floorplan` redraws
`doc/figures/mixer_core_floorplan.png` from the GDS, `make crossed` runs the tia, startup and compression benches at the
crossed corners of `benches/crossed_corners.toml`, `make rf_during_search` runs the system search at tt with a
2.44 GHz tone at the port at -70 and -60 dBm, `make two_tone` runs the whole circuit at tt with two tones
giving 10 and 11 MHz IF at -25 and -20 dBm a tone, and `make datasheet_runs` runs the compression bench at
both band edges and the noise bench at ss_cold and ff_hot (design runs, outside CI). `make datasheet_plots`
draws the datasheet's figures from those runs and the last `signoff run`.

## Ports

| Port | Dir | Meaning |
|---|---|---|
| rf | in | 50 ohm RF port, 2.40 to 2.48 GHz |
| lo0, lo45, lo180, lo225 | in | half-rate LO phases at 1.215 GHz, 0 to vdd |
| ibias | in | 10 uA reference current into the chip |
| dac_i0..dac_i5, dac_q0..dac_q5 | in | offset DAC codes, offset binary, from the SAR |
| strobe | in | comparator clock from the SAR |
| if_ip, if_in, if_qp, if_qn | out | differential IF outputs at vocm (0.5 vdd), for at most 1 pF on each output beside the comparator |
| cmp_i, cmp_q | out | 1 when the IF output of that path is positive |
| vdd, vss | supply | 1.7 to 1.9 V |

| SAR port | Dir | Meaning |
|---|---|---|
| clk | in | 25 MHz |
| rst_n | in | asynchronous assert, synchronous release; release at least 120 ns after the latest of supply valid, reference current valid and LO running |
| cmp_i, cmp_q | in | comparator decisions |
| dac_i[5:0], dac_q[5:0] | out | 6'b100000 during reset, final codes after done |
| strobe | out | high in the second half of each search cycle, low after done |
| done | out | rises 280 ns after the first clock edge with rst_n high |

The RF input must stay muted (below about -70 dBm at the port) from the release of reset until done.
Each comparator decision is one sample of the IF output, so a signal in the IF band during the search
moves the codes as the offset does and can leave a residual far above 8 mV. At tt a 2.44 GHz tone at
-70 dBm during the search left the residual at 1.54 mV, and at -60 dBm it flipped the last Q decision and
left 3.61 mV (`make rf_during_search`, design notes, "RF during the search").

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; `woomix.spice` is the top level |
| layout/ | the mixer core's layout script, the finger merge of its extraction, the floor plan figure's script |
| benches/ | ngspice decks of the sign-off benches (the whole-circuit decks share `whole_circuit.inc`), the model bench (`model.py` with `model_core.sp` and `model_gain.sp`), the SAR's bench and flow commands (`sar.py`, `flow.py`); design runs outside CI: `path_char.sp` (characterization), `balun_ac.sp`, `comparator_offset.sp`, `comparator_speed.sp`, `iq_sensitivity.py`, `crossed_corners.toml` (`make crossed`) and `design_runs.toml` with `two_tone.sp` (`make two_tone`) |
| rtl/ | the SAR, its d_cosim wrapper, its self-checking testbench and reset test, and their Makefile |
| flow/ | the SAR's configuration, constraints and timing scripts for the stock OpenROAD flow |
| model/ | the baseband model of a mixer path and its TIA (`baseband.py`) and its parameter fit from the model bench's block runs (`fit.py`) |
| woomix/ | measurement code that the benches call as their post step, corner headers, characterization, plots |
| signoff/ | the configuration, the locked limits (an exact copy) and the pending list |
| tests/ | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| doc/ | design notes, design review, block notes, figures |
