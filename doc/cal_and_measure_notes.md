# Calibration logic and measurement code

## SAR

`rtl/woomix_cal.sv` searches the I and Q offset DAC codes at once, MSB first from the mid code 100000. A
trial code is put on the DAC at a rising clk edge, the comparators are strobed in the low half of the same
cycle (20 ns later), and the next rising edge clears the trial bit where the comparator said positive. The
release of rst_n goes through a two-flop synchronizer, so the search looks like this, with E1 the first
rising edge that sees rst_n high:

| Cycle | Starts at | Code on the DAC | strobe | done |
|---|---|---|---|---|
| 1 | E1 | 100000 | low | 0 |
| 2 | E1 + 40 ns | 100000, bit 5 on trial | low half | 0 |
| 3 to 7 | E1 + 80 ns to E1 + 240 ns | bits 4 to 0 on trial | low half | 0 |
| after | E1 + 280 ns | final code, held until reset | low | 1 |

strobe is `~clk` gated by the synchronized reset and `done`, which only change just after a rising edge
while `~clk` is already low, so it cannot glitch. Assertion of rst_n is asynchronous and puts the codes back
to 100000 at once.

In the system bench the release of rst_n should not coincide with a rising clk edge. With clk rising at
20 ns + k·40 ns and rst_n released at 120 ns (as in the test deck) E1 is 140 ns and done rises at 420 ns. If a
clk edge sits at 120 ns, which edge counts as E1 is a race and done moves by one cycle.

## Co-simulation

`make -C rtl` writes `build/rtl/woomix_cal.vvp` with plain `iverilog -g2012`. ngspice's ivlng loads it with
its own libvvp and `ivlng.vpi`, both found in `/usr/local/lib/ngspice`, so nothing else is linked in.
`make -C rtl synth` runs Yosys and keeps its log in `build/rtl`.

ngspice lowers the case of every `.model` line, `sim_args` included, so a path into a checkout whose name has
capitals is not found. ivlng then logs `Unable to open input file` and can deadlock instead of failing. The
include therefore names the SAR by its bare file name, and its own `.control` block copies
`$ROOT/build/rtl/woomix_cal.vvp` into the run folder with a `shell` line, which keeps its case. d_cosim opens
the file when the transient starts, after that copy. A missing vvp stops the run with an error at once.
`tests/test_cal_cosim.py` runs its decks from a copy of the project under a folder with capitals, and stops
ngspice as soon as the log shows that the SAR did not load.

`benches/cal_logic.inc` connects the analog nodes clk, rst_n, cmp_i, cmp_q, dac_i0..dac_i5, dac_q0..dac_q5,
strobe and done. The bench must define `vdd`. The wrapper `rtl/woomix_cal_cosim.sv` takes
`in = {clk, rst_n, cmp_i, cmp_q}` and gives `out = {dac_i[5:0], dac_q[5:0], strobe, done}`. With ivlng the
first node of a bracket list is the MSB. This was checked with a two-input deck driving a constant pattern
(`out = {in, 2'b10}` gave the nodes 1, 0, 1, 0 for a = 1, b = 0).

d_cosim has its own output delay parameter, `delay`, which defaults to 1 ns like the bridges. The include
sets it to 10 ps, the input bridges to 10 ps and the output bridges to 50 ps edges, so a DAC bit moves about
80 ps after the clk edge. The output bridges sit at 0 V until the first event at 10 ps.

## Measurement code

`python3 -m woomix.post BENCH` reads the wrdata files of a run from `$SIGNOFF_DIR` and prints `name = number`
lines. It exits with status 1 and a message on stderr for a missing file or column, unreadable or ragged
data, NaN, fewer than four rows, or time that does not increase.

| Bench | Reads | Prints |
|---|---|---|
| system | system_tone.txt | gain_db (lower of I and Q), phase_error_deg, gain_i_db, gain_q_db, phase_i_deg, phase_q_deg |
| compression | compression_small.txt, compression_large.txt | gain_db (small signal, lower of I and Q), gain_change_db (larger magnitude), per-path gains and changes |

Both files have the columns time, v(rf), v(if_ip), v(if_in), v(if_qp), v(if_qn). A tone is measured over the
largest whole number of its periods that ends at the last sample, so the deck must write only the window
after done (a record of 570 ns from time zero would pull the search into a 500 ns window). The grid for the
single-bin DFT is as fine as the record's median step, which keeps the 2.43 GHz LO leakage from aliasing onto
the IF bin.

Every deck that writes a tone record also prints the run's `frf`, `flo` (the half-rate LO) and the source
EMF `vemf` into a file of the same name ending in `.tone`. The post step takes the RF and IF frequencies
(IF = |frf - 2 flo|) from it, so a run at a band edge (`--at frf=2.402e9 --at flo=1.196e9`) is measured
at its own tones, and it fails when the tone at the port is below a quarter of the EMF (about half of what a
matched port carries), which is what a record at another frequency than the one named gives.

## Logic bench and flow

`rtl/woomix_cal_tb.sv` wraps the SAR in a behavioural DAC, TIA and comparator for each path (IF = offset +
LSB·(code - 32) behind a 1 ns first-order pole, sampled on the rising strobe). The comparator reads 1 only for
an IF strictly above zero, so an offset exactly on a decision threshold must end on the threshold code itself.
It runs 17 searches with different I and Q offsets: both signs, half an LSB off a threshold, the end codes and
their neighbours, offsets of ±100 mV beyond the span (the codes pin at 0 and 63 and done still rises), exact
ties, reset asserted during a strobe, during a high clk half and at the last trial, a 3 ns reset pulse, and a
search after each reset. It checks the code on the DAC at every strobe, six strobes in the low half of clk,
done exactly seven cycles after the first edge that sees rst_n high, the final codes, and nothing moving after
done, and it counts failures. `rtl/woomix_cal_reset_tb.sv` asserts rst_n at time zero with clk unknown for the
first 7 ns and the comparator inputs unknown or floating until the first strobe, and counts every unknown
output 1 ps after each clk edge through three resets. `benches/sar.py` builds and runs both in Icarus and prints
`failures` and `unknown_outputs`, and it fails when a build or run fails or a summary line is missing or does
not agree with the failure lines. `tests/faults/sar_comparator_inverted.patch` is the planted logic fault.

`benches/flow.py` runs the SAR through the kit's stock OpenROAD flow (`flow/config.mk`, platform sky130hd,
slang front end, `CORNERS = slow fast` with ss_100C_1v60 and ff_n40C_1v95) in its own work folder on one
thread, then times the final database at each corner with only that corner's Liberty loaded
(`flow/corner_sta.tcl`, 5% derate in `flow/woomix_cal.sdc`), and counts the router's DRC violations, a fresh
DRC check of the final database and the antenna violations (`flow/route_checks.tcl`). Both corners read the
flow's one SPEF, because the kit's sky130hd extraction rules have a single corner. The comparator outputs are
taken as valid 10 ns after the falling clk edge, the DAC codes must arrive within 5 ns of the rising edge,
done within 20 ns, and strobe, a gated clock that the timer sees as the clock reaching a port, within 5 ns of
either clk edge by a plain max delay. Run it alone with `python3 benches/flow.py` (work folder `build/flow`,
or `--out DIR`), or through sign-off with `signoff sim signoff/woomix.toml flow`.

## What was run

| Command | Result |
|---|---|
| `python3 -m pytest -q tests/` | 59 passed in 25.5 s |
| `yosys -p "read_slang rtl/woomix_cal.sv; synth -top woomix_cal"` | no errors or warnings, 58 cells, 21 flip-flops, no latches |
| `make -C rtl` from a clean tree | builds `build/rtl/woomix_cal.vvp` without warnings |

The co-simulation test (`tests/test_cal_cosim.py`, deck `tests/cases/cal_cosim.sp`) runs a 1.2 us transient
with two searches (the second after a reset at 710 ns) and an IF model of offset + 2.4 mV·(code - 32) behind a
4 ns pole. Every search gave six strobes at 200.08 ns to 400.08 ns (and again from 880.08 ns), done at
420.08 ns and 1100.08 ns, and no strobe after done.

| Offset I, Q (mV) | Code I, Q | Residual I, Q (mV) |
|---|---|---|
| +39.6, -27.6 | 15, 43 | -1.2, -1.2 |
| -51.6, +10.8 | 53, 27 | -1.2, -1.2 |
| +80, -80 (beyond the span) | 0, 63 | +3.2, -5.6 |

Each run took about 3 s. As a check on the test itself, four altered copies were run in a scratch folder and
each failed it: the decision inverted, the output bridge list reversed, strobe in the high half, and strobe
not stopped by done. A scratch Icarus run with clk unknown during reset and random comparator inputs showed
no unknown output from reset on.

Note that Icarus 13 returns 1 from `$isunknown` on a concatenation even when every bit is known (seen with
`{a, c, b, d}` of 6, 6, 1 and 1 bits), while the same value held in a variable gives 0. A reset test should
apply `$isunknown` to a variable, or use `^value === 1'bx`.
