"""Figures of the woomix benches from the data their decks write: python3 -m woomix.post BENCH."""

import os
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from woomix import measure

TONE_COLUMNS = ("rf", "if_ip", "if_in", "if_qp", "if_qn")


class PostError(Exception):
    pass


def column_name(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_wrdata(path, columns, minimum_rows=4):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames), with time or frequency first."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path}: no such file")

    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, dtype=float, ndmin=2)
        except ValueError as error:
            raise PostError(f"{path}: unreadable data ({error})") from None

    names = [column_name(name) for name in header]
    if len(names) < 2 or len(set(names)) != len(names):
        raise PostError(f"{path}: header {header} does not name distinct columns")
    if data.shape[0] < minimum_rows:
        raise PostError(f"{path}: {data.shape[0]} rows, needs at least {minimum_rows}")
    if data.shape[1] != len(names):
        raise PostError(f"{path}: {data.shape[1]} data columns under {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise PostError(f"{path}: NaN or infinite values")

    missing = [name for name in columns if name not in names]
    if missing:
        raise PostError(f"{path}: no column {', '.join(missing)} in {header}")

    table = {"scale": data[:, 0]}
    table.update((name, data[:, names.index(name)]) for name in columns)
    return table


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set")
    return Path(folder)


Tones = namedtuple("Tones", "f_rf f_lo f_if emf")

# The RF tone at a matched port is half the source EMF. Below this share of the EMF the tone is
# taken as absent, as when the record's frequency is not the one the deck ran at.
PORT_TONE_SHARE = 0.25


def read_printed(path, names):
    """Finite values that a deck printed as name = value lines, each of names exactly once."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path}: no such file")

    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or name not in names or name in values:
            raise PostError(f"{path}: unexpected line {line!r}")
        try:
            values[name] = float(value)
        except ValueError:
            raise PostError(f"{path}: unreadable value in {line!r}") from None
        if not np.isfinite(values[name]):
            raise PostError(f"{path}: {name} is not finite")

    missing = [name for name in names if name not in values]
    if missing:
        raise PostError(f"{path}: no {', '.join(missing)}")
    return values


def read_tones(record):
    """RF and half-rate LO frequencies and the source EMF that a deck printed beside its record."""
    path = Path(record).with_suffix(".tone")
    values = read_printed(path, ("frf", "flo", "vemf"))
    for name, value in values.items():
        if not value > 0:
            raise PostError(f"{path}: {name} must be positive, got {value:g}")
    f_if = abs(values["frf"] - 2 * values["flo"])
    if f_if < 1e-6 * values["frf"]:
        raise PostError(f"{path}: the RF tone lands on the doubled LO, so there is no IF")
    return Tones(values["frf"], values["flo"], f_if, values["vemf"])


def path_gains(table, tones):
    t = table["scale"]
    port, _ = measure.tone(t, table["rf"], tones.f_rf)
    if port < PORT_TONE_SHARE * tones.emf:
        raise PostError(
            f"no RF tone at {tones.f_rf / 1e9:.6g} GHz at the port: {1e3 * port:.3g} mV "
            f"against an EMF of {1e3 * tones.emf:.3g} mV"
        )
    return {
        path: measure.gain_db(t, table["rf"], table[f"if_{path}p"], table[f"if_{path}n"], tones.f_rf, tones.f_if)
        for path in ("i", "q")
    }


def from_time(table, start):
    """The rows at and after start, so that a tone is measured only where it was on."""
    if start is None:
        return table
    keep = table["scale"] >= start
    if keep.sum() < 4:
        raise PostError(f"fewer than four rows after {start:g} s")
    return {name: values[keep] for name, values in table.items()}


CAL_CLOCK_PERIOD = 40e-9
LO_PERIOD = 1 / 1.215e9


def window_mean(t, v, start, length):
    """Mean of v over [start, start + length], linear between samples."""
    try:
        return measure.window_average(t, v, start, start + length)
    except measure.MeasureError as error:
        raise PostError(str(error)) from None


def first_cycle_drift_mv(table):
    """Worst change of the differential IF over I and Q during the first search cycle.

    The first trial cycle starts on the rising clock edge half a clock period before the first
    rising strobe, where the comparators decide. Each end is the mean over one LO period (ending
    at the strobe, starting at the clock edge), so the LO ripple drops out.
    """
    t, strobe = table["scale"], table["strobe"]
    level = 0.5 * strobe.max()
    rising = np.flatnonzero((strobe[:-1] < level) & (strobe[1:] >= level))
    if not rising.size or strobe.max() - strobe.min() < 0.5:
        raise PostError("the strobe never rises")
    first = rising[0]
    t_strobe = t[first] + (level - strobe[first]) * (t[first + 1] - t[first]) / (strobe[first + 1] - strobe[first])
    t_edge = t_strobe - CAL_CLOCK_PERIOD / 2

    drifts = []
    for path in ("i", "q"):
        difference = table[f"if_{path}p"] - table[f"if_{path}n"]
        start = window_mean(t, difference, t_edge, LO_PERIOD)
        end = window_mean(t, difference, t_strobe - LO_PERIOD, LO_PERIOD)
        drifts.append(1000 * (end - start))
    return measure.worst_abs(drifts)


def system(start=None):
    record = run_folder() / "system_tone.txt"
    whole = read_wrdata(record, TONE_COLUMNS + ("done", "strobe"))
    tones = read_tones(record)
    drift = first_cycle_drift_mv(whole)
    table = from_time(whole, start)

    # no gain figure from a run whose search never finished
    if table["done"].min() < 0.5 * table["done"].max() or table["done"].max() < 0.5:
        raise PostError("done is not high over the whole tone window")
    t = table["scale"]
    gains = path_gains(table, tones)

    phases = {}
    for path in ("i", "q"):
        _, phases[path] = measure.tone(t, table[f"if_{path}p"] - table[f"if_{path}n"], tones.f_if)

    return {
        "gain_db": measure.lowest(list(gains.values())),
        "phase_error_deg": measure.iq_phase_error_deg(phases["i"], phases["q"]),
        "first_cycle_drift_mv": drift,
        "gain_i_db": gains["i"],
        "gain_q_db": gains["q"],
        "phase_i_deg": phases["i"],
        "phase_q_deg": phases["q"],
    }


def compression(start=None):
    gains = {}
    for level in ("small", "large"):
        record = run_folder() / f"compression_{level}.txt"
        table = from_time(read_wrdata(record, TONE_COLUMNS), start)
        gains[level] = path_gains(table, read_tones(record))
    small, large = gains["small"], gains["large"]
    change = {path: measure.gain_change_db(small[path], large[path]) for path in ("i", "q")}

    return {
        "gain_db": measure.lowest(list(small.values())),
        "gain_change_db": measure.worst_abs(list(change.values())),
        "gain_i_db": small["i"],
        "gain_q_db": small["q"],
        "gain_large_i_db": large["i"],
        "gain_large_q_db": large["q"],
        "gain_change_i_db": change["i"],
        "gain_change_q_db": change["q"],
    }


def read_two_tones(record):
    """Both RF frequencies, the half-rate LO and the EMF of each tone, ordered by IF."""
    path = Path(record).with_suffix(".tone")
    values = read_printed(path, ("frf", "frf2", "flo", "vemf"))
    for name, value in values.items():
        if not value > 0:
            raise PostError(f"{path}: {name} must be positive, got {value:g}")

    f_rf = sorted((values["frf"], values["frf2"]), key=lambda f: abs(f - 2 * values["flo"]))
    f_if = [abs(f - 2 * values["flo"]) for f in f_rf]
    if f_if[0] < 1e-6 * f_rf[0]:
        raise PostError(f"{path}: an RF tone lands on the doubled LO, so there is no IF")
    if f_if[1] - f_if[0] < 1e-6 * f_if[1]:
        raise PostError(f"{path}: both tones give the same IF of {f_if[0] / 1e6:.6g} MHz")
    return f_rf, f_if, values["vemf"]


def two_tone(start=None):
    """IIP3 of both paths from two port tones, over whole periods of their spacing at the record's end."""
    record = run_folder() / "two_tone.txt"
    f_rf, f_if, emf = read_two_tones(record)
    table = from_time(read_wrdata(record, TONE_COLUMNS), start)
    t = table["scale"]

    spacing = f_if[1] - f_if[0]
    periods = int(np.floor((t[-1] - t[0]) * spacing * (1 + 1e-9)))
    if periods < 1:
        raise PostError(f"the record holds no whole period of the {spacing / 1e6:.6g} MHz tone spacing")
    begin = t[-1] - periods / spacing

    def amplitude(v, f):
        return measure.tone(t, v, f, begin, int(np.floor(periods * f / spacing + 1e-6)))[0]

    # both tones at the port
    port = [amplitude(table["rf"], f) for f in f_rf]
    for f, level in zip(f_rf, port):
        if level < PORT_TONE_SHARE * emf:
            raise PostError(
                f"no RF tone at {f / 1e9:.6g} GHz at the port: {1e3 * level:.3g} mV "
                f"against an EMF of {1e3 * emf:.3g} mV"
            )
    pin_dbm = float(np.mean([measure.dbm(level) for level in port]))

    gains, iip3, im3 = {}, {}, {}
    for path in ("i", "q"):
        v_if = table[f"if_{path}p"] - table[f"if_{path}n"]
        gains[path] = float(np.mean([measure.db20(amplitude(v_if, f) / level) for f, level in zip(f_if, port)]))
        iip3[path] = measure.two_tone_iip3_dbm(t, v_if, f_if[0], f_if[1], pin_dbm, start=begin, periods=periods)
        # IM3 against the fundamentals, from the intercept's own definition
        im3[path] = 2.0 * (pin_dbm - iip3[path])

    return {
        "iip3_dbm": measure.lowest(list(iip3.values())),
        "iip3_i_dbm": iip3["i"],
        "iip3_q_dbm": iip3["q"],
        "im3_dbc": max(im3.values()),
        "pin_dbm": pin_dbm,
        "gain_i_db": gains["i"],
        "gain_q_db": gains["q"],
    }


STARTUP_CASES = ("running", "late_lo", "late_reference")
STARTUP_BIAS = ("vbn", "vbrf", "vbpair", "vbdac")
STARTUP_SERVO = ("vbp_i", "vbp_q")
STARTUP_SUMMING = ("sum_ip", "sum_in", "sum_qp", "sum_qn")
STARTUP_NODES = ("vocm", "vsum") + STARTUP_BIAS + STARTUP_SERVO + STARTUP_SUMMING
STARTUP_OUTPUTS = ("if_ip", "if_in", "if_qp", "if_qn")

# Settling band, and how far a final value may lie from its target. The target tolerance
# catches a node that never started or rests on a clamp, hundreds of mV away, and leaves room
# for the static errors of the loops that set the nodes: up to 12 mV below vocm at the IF
# (the OTA's common-mode loop at ff_hot) and 9 mV above the divider ratio on vocm.
STARTUP_BAND = 0.01
STARTUP_TARGET = 0.02

# Final values are the means over the last 100 ns. The end drift compares the mean over the
# last 50 ns with the mean over the 50 ns that end 100 ns earlier, so the record must reach
# 200 ns past the reference.
STARTUP_FINAL = 100e-9
STARTUP_DRIFT_WINDOW = 50e-9
STARTUP_DRIFT_SPACING = 100e-9
STARTUP_DRIFT_LIMIT = 2e-3
STARTUP_LEAST_RECORD = 200e-9

# common-mode divider taps
VOCM_SHARE = 9 / 18
VSUM_SHARE = 11 / 18

# one DAC step at the IF output, and the shortest time from reset release to the first strobe
# (release just ahead of a clock edge, two synchronizer edges, then half a cycle)
DAC_STEP = 2.4e-3
RELEASE_TO_STROBE = 60e-9


def lo_average(t, v):
    """v averaged over the LO period ending at each point of a uniform 10 ps grid."""
    grid = np.arange(t[0], t[-1], 10e-12)
    values = np.interp(grid, t, v)
    width = max(1, int(round(LO_PERIOD / 10e-12)))
    running = np.cumsum(np.concatenate([[0.0], values]))
    averaged = (running[width:] - running[:-width]) / width
    return grid[width - 1:], averaged


def read_operating_point(path):
    """Bias node voltages that the startup deck prints from its operating point."""
    return read_printed(path, STARTUP_BIAS)


def valid_time(t, v, share=0.99):
    """Time from which v stays at or above share of its last value."""
    final = v[-1]
    if not final > 0:
        raise PostError(f"final value {final:g} is not positive")
    low = np.flatnonzero(v < share * final)
    return float(t[0]) if not low.size else float(t[low[-1] + 1])


def startup_reference(table):
    """The latest of supply valid, reference current valid and the first LO edge."""
    t = table["scale"]
    vdd = table["vdd"]
    supply = t[np.flatnonzero(vdd >= 0.99 * vdd[-1])[0]]
    try:
        reference = valid_time(t, table["iref"])
    except PostError as error:
        raise PostError(f"reference current: {error}") from None
    lo = table["lo0"]
    edges = np.flatnonzero((lo[:-1] < 0.5 * vdd[-1]) & (lo[1:] >= 0.5 * vdd[-1]))
    if not edges.size:
        raise PostError("the LO never starts")
    return max(supply, reference, t[edges[0]])


def read_startup_case(case):
    columns = {"vdd": "vdd", "lo0": "lo0", "iref": "i(vref)"}
    columns.update((node, f"xdut.{node}") for node in STARTUP_NODES)
    columns.update((node, node) for node in STARTUP_OUTPUTS)
    table = read_wrdata(run_folder() / f"startup_{case}.txt", list(columns.values()))
    return {"scale": table["scale"], **{name: table[column] for name, column in columns.items()}}


def startup_signals(table, operating_point, servo):
    """LO-averaged signals of one case with their targets, settling bands and target tolerances.

    The bias mirrors take their targets from the operating point, where the LO idles, because
    nothing on them carries a DC current that the LO changes. The servo gates have no such point,
    so the running case's own final values stand for them, and the summing nodes judged against
    vsum show that they are right. Each differential IF output is held to its own final value.
    """
    t = table["scale"]
    averaged = {node: lo_average(t, table[node]) for node in STARTUP_NODES}
    for path in ("i", "q"):
        positive, negative = table[f"if_{path}p"], table[f"if_{path}n"]
        averaged[f"if_{path}_cm"] = lo_average(t, 0.5 * (positive + negative))
        averaged[f"if_{path}"] = lo_average(t, positive - negative)

    def final(name):
        grid, values = averaged[name]
        return measure.window_average(grid, values, grid[-1] - STARTUP_FINAL, grid[-1])

    vdd = table["vdd"][-1]
    targets = {"vocm": VOCM_SHARE * vdd, "vsum": VSUM_SHARE * vdd, **operating_point}
    targets.update((node, servo[node] if servo else final(node)) for node in STARTUP_SERVO)
    targets.update((node, final("vsum")) for node in STARTUP_SUMMING)
    targets.update((f"if_{path}_cm", final("vocm")) for path in ("i", "q"))
    targets.update((f"if_{path}", final(f"if_{path}")) for path in ("i", "q"))

    def limits(name):
        return (DAC_STEP, DAC_STEP) if name in ("if_i", "if_q") else (STARTUP_BAND, STARTUP_TARGET)

    return {name: (grid, values, targets[name], *limits(name)) for name, (grid, values) in averaged.items()}


def startup(start=None):
    """Settling after the latest of supply valid, reference current valid and LO running.

    Every case must reach its targets and hold still at the end of its record. The figures are
    the slowest node, the slower differential IF output, the steepest end drift (mV in 100 ns)
    and the farthest final value from its target, over the three cases.
    """
    operating_point = read_operating_point(run_folder() / "startup_op.txt")
    servo = {}
    settle, if_settle, drift, off_target = {}, {}, {}, {}
    for case in STARTUP_CASES:
        table = read_startup_case(case)
        reference = startup_reference(table)
        t = table["scale"]
        if t[-1] - reference < STARTUP_LEAST_RECORD:
            raise PostError(f"{case}: the record ends {1e9 * (t[-1] - reference):.0f} ns after the reference")

        signals = startup_signals(table, operating_point, servo)
        for name, (grid, values, target, band, tolerance) in signals.items():
            final_from = grid[-1] - STARTUP_FINAL
            try:
                settled = measure.settle_time(grid, values, band, final_from, target, tolerance)
                slope = measure.end_drift(grid, values, STARTUP_DRIFT_WINDOW, STARTUP_DRIFT_SPACING)
            except measure.MeasureError as error:
                raise PostError(f"{case}, {name}: {error}") from None
            change = slope * STARTUP_DRIFT_SPACING
            if abs(change) > STARTUP_DRIFT_LIMIT:
                raise PostError(
                    f"{case}, {name}: drifts {1e3 * change:+.2f} mV in {1e9 * STARTUP_DRIFT_SPACING:.0f} ns "
                    f"at the end of the record, more than {1e3 * STARTUP_DRIFT_LIMIT:.1f} mV"
                )
            drift[case, name] = abs(change)
            if name in ("if_i", "if_q"):
                if_settle[case, name] = settled - reference
            else:
                settle[case, name] = settled - reference
                off_target[case, name] = abs(measure.window_average(grid, values, final_from, grid[-1]) - target)
        if case == "running":
            servo = {node: signals[node][2] for node in STARTUP_SERVO}

    slowest = max(settle, key=settle.get)
    slowest_if = max(if_settle, key=if_settle.get)
    steepest = max(drift, key=drift.get)
    farthest = max(off_target, key=off_target.get)
    print(
        f"startup: settle_ns from {slowest[1]} ({slowest[0]}), if_settle_ns from {slowest_if[1]} "
        f"({slowest_if[0]}), end_drift_mv from {steepest[1]} ({steepest[0]}), "
        f"target_error_mv from {farthest[1]} ({farthest[0]})",
        file=sys.stderr,
    )
    worst_if = max(0.0, if_settle[slowest_if])
    return {
        "settle_ns": max(0.0, settle[slowest]) * 1e9,
        "if_settle_ns": worst_if * 1e9,
        "reset_release_ns": max(0.0, worst_if - RELEASE_TO_STROBE) * 1e9,
        "end_drift_mv": drift[steepest] * 1e3,
        "target_error_mv": off_target[farthest] * 1e3,
    }


NOISE_PHASES = 32
NOISE_PHASE_COLUMNS = ("n_dev", "error_xi", "error_xq", "error_gai", "error_gbi", "error_gaq", "error_gbq", "error_sum")
GATE_ERRORS = ("error_gai", "error_gbi", "error_gaq", "error_gbq")

# The deck sets each gate by a current from the bias resistor's I-V, which lands within microvolts.
# A gate further off than this means that the frozen point is not the one the deck claims.
GATE_LANDING_MV = 1.0


def corner_kelvin():
    text = os.environ.get("SIGNOFF_TEMP")
    try:
        celsius = float(text)
    except (TypeError, ValueError):
        raise PostError(f"SIGNOFF_TEMP is {text!r}, not a temperature in C") from None
    if not -273.15 < celsius < 1000:
        raise PostError(f"SIGNOFF_TEMP of {celsius} C is out of range")
    return celsius + 273.15


def read_noise_summaries(path):
    """The plots of an ascii ngspice raw file that the noise deck appends once a phase, as name to value."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path}: no such file")

    plots = []
    with open(path) as handle:
        lines = iter(handle)
        count = None
        names = None
        try:
            for line in lines:
                if line.startswith("No. Variables:"):
                    count = int(line.split(":", 1)[1])
                elif line.startswith("No. Points:") and int(line.split(":", 1)[1]) != 1:
                    raise PostError(f"{path}: a noise summary holds more than one frequency")
                elif line.startswith("Variables:"):
                    names = [next(lines).split()[1] for _ in range(count)]
                elif line.startswith("Values:"):
                    values = next(lines).split()[1:]
                    values += [next(lines).strip() for _ in range(count - 1)]
                    plots.append(dict(zip(names, (float(value) for value in values))))
                    count = names = None
        except (StopIteration, ValueError, TypeError, IndexError) as error:
            raise PostError(f"{path}: unreadable noise summary ({error or 'cut short'})") from None
    if not plots:
        raise PostError(f"{path}: no noise summary")
    return plots


def read_deck(path, depth=0):
    """Text of a run's deck with its includes inside the run folder spliced in.

    Absolute includes (the kit's models) are left out, as they hold no woomix subcircuit.
    """
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path}: no such file")
    if depth > 4:
        raise PostError(f"{path}: includes nest too deep")
    text = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not Path(words[1].strip("\"'")).is_absolute():
            text.append(read_deck(path.parent / words[1].strip("\"'"), depth + 1))
        else:
            text.append(line)
    return "\n".join(text)


def noise_shares(folder, n_dev):
    """Mean share of each device group in the output noise, percent, over the frozen phases.

    The core's devices are classified from the netlist that the run simulated (run.sp and
    cells.spice in the run folder), because extracted devices carry no names of their own.
    """
    plots = read_noise_summaries(folder / "noise_devices.raw")
    if len(plots) != len(n_dev):
        raise PostError(f"{len(plots)} noise summaries for {len(n_dev)} phases")
    core = measure.core_devices(read_deck(folder / "run.sp"))

    groups = {name: 0.0 for name in measure.NOISE_GROUPS}
    unknown = set()
    for plot, density in zip(plots, n_dev):
        total = plot.get("onoise_spectrum")
        if total is None or not np.isclose(total**2, density, rtol=1e-4, atol=0):
            raise PostError(f"a noise summary gives {total!r} V/sqrt(Hz) where its phase has {density:.6g} V^2/Hz")
        for name, power in measure.noise_breakdown(plot, core=core, unknown=unknown).items():
            groups[name] += power
    for path in sorted(unknown):
        print(f"note: core device {path} fits no noise group and is counted as other", file=sys.stderr)
    mean = float(np.mean(n_dev))
    return {f"noise_{name}_pct": 100.0 * power / len(plots) / mean for name, power in groups.items()}


def noise(start=None):
    """DSB noise figure from the frozen-phase output noise and the tone's gain from the source EMF."""
    folder = run_folder()
    kelvin = corner_kelvin()

    table = from_time(read_wrdata(folder / "noise_tone.txt", ("if_ip", "if_in", "emf")), start)
    tones = read_tones(folder / "noise_tone.txt")
    emf = table["emf"]
    if not emf.min() > 0 or np.ptp(emf) > 1e-6 * emf.max():
        raise PostError("the emf column does not hold one positive amplitude")
    amplitude, _ = measure.tone(table["scale"], table["if_ip"] - table["if_in"], tones.f_if)
    g_emf = amplitude / emf[0]

    phases = read_wrdata(folder / "noise_phases.txt", NOISE_PHASE_COLUMNS, minimum_rows=NOISE_PHASES)
    if not phases["n_dev"].min() > 0:
        raise PostError("a frozen phase has no output noise")
    n_dev = measure.phase_mean(phases["scale"], phases["n_dev"], 1.0 / tones.f_lo, NOISE_PHASES)
    gate_error = measure.worst_abs(np.concatenate([phases[name] for name in GATE_ERRORS]))
    if gate_error > GATE_LANDING_MV:
        raise PostError(f"a frozen gate lies {gate_error:.3g} mV from the running state")

    figures = {
        "nf_dsb_db": measure.nf_dsb_db(n_dev, g_emf, kelvin),
        "n_dev_v2_per_hz": n_dev,
        "g_emf": g_emf,
        "phases_averaged": float(phases["n_dev"].size),
        "frozen_x_error_max_mv": measure.worst_abs(np.concatenate([phases["error_xi"], phases["error_xq"]])),
        "frozen_gate_error_max_mv": gate_error,
        "frozen_sum_error_max_mv": measure.worst_abs(phases["error_sum"]),
    }
    figures.update(noise_shares(folder, phases["n_dev"]))
    return figures


BENCHES = {"system": system, "compression": compression, "two_tone": two_tone, "startup": startup, "noise": noise}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    start = None
    if len(argv) == 3 and argv[1] == "--from":
        try:
            start = float(argv[2])
        except ValueError:
            start = None
        argv = argv[:1] if start is not None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m woomix.post {{{','.join(BENCHES)}}} [--from SECONDS]", file=sys.stderr)
        return 2

    try:
        figures = BENCHES[argv[0]](start)
    except (PostError, measure.MeasureError) as error:
        print(f"woomix.post {argv[0]}: {error}", file=sys.stderr)
        return 1

    bad = [name for name, value in figures.items() if not np.isfinite(value)]
    if bad:
        print(f"woomix.post {argv[0]}: {', '.join(bad)} not finite", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
