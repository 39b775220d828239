"""Datasheet figures from the runs under build/: python3 -m woomix.plots."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

from woomix import measure, post  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ROOT / "doc" / "figures"
LIMITS = ROOT / "signoff" / "woomix.limits.toml"


def read_columns(path):
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    return names, data


def x_waveform(corners=("tt", "ss_hot", "ss_cold", "ff_hot")):
    """Node x and the pair gates over the last two half-rate LO periods of woomix.characterize (steady state)."""
    figure, axes = plt.subplots(1, len(corners), figsize=(10, 2.6), sharey=True, squeeze=False)
    axes = axes[0]
    for axis, corner in zip(axes, corners):
        path = ROOT / "build" / "characterize" / f"{corner}_0" / "path_char_wave.txt"
        if not path.is_file():
            raise SystemExit(f"{path} is missing: run python3 -m woomix.characterize {corner} first")
        _, data = read_columns(path)
        t = data[:, 0]
        keep = t >= t[-1] - 2 / 1.215e9
        axis.plot((t[keep] - t[keep][0]) * 1e12, data[keep, 1], label="x")
        axis.plot((t[keep] - t[keep][0]) * 1e12, data[keep, 2], label="gate a", linewidth=0.8)
        axis.plot((t[keep] - t[keep][0]) * 1e12, data[keep, 3], label="gate b", linewidth=0.8)
        axis.set_title(corner)
        axis.set_xlabel("time (ps)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    FIGURES.mkdir(parents=True, exist_ok=True)
    figure.savefig(FIGURES / "x_waveform.png", dpi=72)


class PlotError(Exception):
    pass


class Skipped(Exception):
    pass


DPI = 72
WIDTH = 8.4
STYLE = {"font.size": 11, "axes.titlesize": 11, "legend.fontsize": 9.5, "axes.grid": True, "grid.linewidth": 0.4}
PATH_COLORS = {"i": "tab:blue", "q": "tab:orange"}
LIMIT_STYLE = {"color": "tab:red", "linestyle": "--", "linewidth": 1.2}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SWEEP_HEADER = ["dbm", "if_i_v", "if_q_v", "gain_i_db", "gain_q_db"]

# The sweep's own gain columns must agree with its amplitudes and port power to this much, which
# catches a sweep written against the source EMF instead of the port, or in RMS volts.
SWEEP_GAIN_AGREEMENT_DB = 0.05


# specification limits and corners
def read_limits(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: {error}") from None
    rows = {row["name"]: row for row in table.get("spec", []) if "name" in row}
    corners = [corner["name"] for corner in table.get("corner", []) if "name" in corner]
    if not corners:
        raise PlotError(f"{path}: no [[corner]]")
    return {"path": path, "rows": rows, "corners": corners}


def limit(limits, name, side):
    value = limits["rows"].get(name, {}).get(side)
    if not isinstance(value, (int, float)):
        raise PlotError(f"{limits['path']}: row {name} has no {side} limit")
    return float(value)


# signoff output folders
def parse_where(where, path, number):
    """Corner and mismatch sample of a values.csv place: tt, tt sample 3 or tt flo=1.196e9 frf=2.402e9."""
    words = where.split()
    if not words:
        raise PlotError(f"{path}, line {number}: no corner")
    sample = None
    rest = words[1:]
    if rest[:1] == ["sample"]:
        if len(rest) < 2 or not rest[1].isdigit():
            raise PlotError(f"{path}, line {number}: unreadable sample in {where!r}")
        sample = int(rest[1])
        rest = rest[2:]
    if any("=" not in word for word in rest):
        raise PlotError(f"{path}, line {number}: unreadable place {where!r}")
    return words[0], sample


def read_values(folder):
    """Rows of a run's spec/values.csv as name to [(corner, sample, value text, line)]."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise PlotError(f"{path}: header {header} is not {','.join(VALUES_HEADER)}")
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(VALUES_HEADER):
                raise PlotError(f"{path}, line {number}: {len(fields)} fields, not {len(VALUES_HEADER)}")
            corner, sample = parse_where(fields[1], path, number)
            rows.setdefault(fields[0], []).append((corner, sample, fields[2], number))
    return {"path": path, "rows": rows}


def row_value(values, text, line):
    try:
        value = float(text)
    except ValueError:
        value = float("nan")
    if not np.isfinite(value):
        raise PlotError(f"{values['path']}, line {line}: unreadable value {text!r}")
    return value


def corner_values(values, name, corner):
    rows = values["rows"].get(name, [])
    return [row_value(values, text, line) for where, sample, text, line in rows if where == corner and sample is None]


def sample_values(values, name):
    """Mismatch samples of a row as (corner, sample) to value."""
    found = {}
    for corner, sample, text, line in values["rows"].get(name, []):
        if sample is None:
            continue
        if (corner, sample) in found:
            raise PlotError(f"{values['path']}, line {line}: {name} at {corner} sample {sample} twice")
        found[corner, sample] = row_value(values, text, line)
    return found


def finished_designs(designs):
    """Design folders whose run has written its values.csv, with a note for each one left out."""
    finished, notes = [], []
    for folder in designs:
        folder = Path(folder)
        if not folder.is_dir():
            notes.append(f"design folder {folder} skipped, no such folder")
        elif not (folder / "spec" / "values.csv").is_file():
            notes.append(f"design folder {folder} skipped, not finished (no spec/values.csv)")
        else:
            finished.append(folder)
    return finished, notes


def run_corner(name, corners):
    """Corner of a run folder named CORNER or CORNER_PARAMETERS, None for a mismatch sample."""
    matches = [corner for corner in corners if name == corner or name.startswith(corner + "_")]
    if not matches:
        raise PlotError(f"run folder {name} is at none of the corners {', '.join(corners)}")
    corner = max(matches, key=len)
    return None if name[len(corner):].startswith("_sample_") else corner


def post_start(run):
    """The --from time of the run's post step, so that a record is measured over the window its bench used."""
    command = run / "post.log.cmd"
    if not command.is_file():
        raise PlotError(f"{command}: no such file")
    found = re.search(r"--from\s+([-+0-9.eE]+)", command.read_text())
    if not found:
        return None
    try:
        return float(found.group(1))
    except ValueError:
        raise PlotError(f"{command}: unreadable start {found.group(1)!r}") from None


def core_netlist(run):
    """Which mixer core a run simulated, from the header of its cells.spice."""
    path = run / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    text = path.read_text()
    if "* mixer_core, extracted" in text:
        return "extracted layout"
    if re.search(r"^\.subckt\s+mixer_core\s", text, re.MULTILINE | re.IGNORECASE):
        return "schematic"
    raise PlotError(f"{path}: no mixer_core")


def measure_record(record, start):
    """Port power, differential IF peak and gain of I and Q in a tone record."""
    table = post.from_time(post.read_wrdata(record, post.TONE_COLUMNS), start)
    tones = post.read_tones(record)
    gains = post.path_gains(table, tones)
    t = table["scale"]
    port, _ = measure.tone(t, table["rf"], tones.f_rf)
    peaks = {}
    for path in ("i", "q"):
        peaks[path], _ = measure.tone(t, table[f"if_{path}p"] - table[f"if_{path}n"], tones.f_if)
    return {
        "f_rf": tones.f_rf,
        "available_dbm": float(measure.dbm(tones.emf / 2)),
        "port_dbm": float(measure.dbm(port)),
        "if_dbv": {path: float(measure.db20(peak)) for path, peak in peaks.items()},
        "gain_db": gains,
    }


def read_sweep(path):
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = [name.strip() for name in next(reader, [])]
        if header != SWEEP_HEADER:
            raise PlotError(f"{path}: header {header} is not {','.join(SWEEP_HEADER)}")
        try:
            data = np.array([[float(field) for field in fields] for fields in reader if fields], dtype=float)
        except ValueError as error:
            raise PlotError(f"{path}: unreadable value ({error})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(SWEEP_HEADER):
        raise PlotError(f"{path}: needs at least two rows of {len(SWEEP_HEADER)} values")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: NaN or infinite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: dbm does not rise")
    if np.any(data[:, 1:3] <= 0):
        raise PlotError(f"{path}: an IF amplitude is not positive")

    sweep = {name: data[:, index] for index, name in enumerate(SWEEP_HEADER)}
    port_dbv = dbm_to_dbv(sweep["dbm"])
    for path_name in ("i", "q"):
        error = measure.db20(sweep[f"if_{path_name}_v"]) - port_dbv - sweep[f"gain_{path_name}_db"]
        if np.max(np.abs(error)) > SWEEP_GAIN_AGREEMENT_DB:
            raise PlotError(
                f"{path}: gain_{path_name}_db differs from if_{path_name}_v over the port amplitude "
                f"by up to {np.max(np.abs(error)):.3g} dB"
            )
    return sweep


def dbm_to_dbv(power_dbm):
    """Peak amplitude in dBV of a sine of power_dbm in the 50 ohm port."""
    return 10.0 * np.log10(2.0 * measure.SOURCE_OHM * 1e-3) + np.asarray(power_dbm, dtype=float)


def save(figure, path, sources):
    path.parent.mkdir(parents=True, exist_ok=True)
    description = "Drawn by python3 -m woomix.plots datasheet from " + ", ".join(str(source) for source in sources)
    figure.savefig(path, dpi=DPI, metadata={"Description": description})
    plt.close(figure)


def limit_line(axis, value, text):
    axis.axhline(value, label=text, **LIMIT_STYLE)


# figure 1
def if_output(folder, out, corner="tt", designs=(), corners=()):
    """Differential IF peak against port power: the model's sweep and the transistor runs at one corner.

    Design runs of the compression bench at the same corner and RF frequency whose first tone has
    another level (make datasheet_runs, --at prf_dbm) add their transistor points.
    """
    folder = Path(folder)
    compression = folder / "spec" / "compression" / corner
    model = folder / "spec" / "model" / corner
    sweep = read_sweep(model / "model_sweep.csv")

    points = []
    start = post_start(compression)
    for level in ("small", "large"):
        record = compression / f"compression_{level}.txt"
        points.append({"source": f"compression_{level}", **measure_record(record, start)})
    # The model bench's transistor run is the whole circuit from power-up, as in the compression
    # deck, and has no post step of its own, so it is measured from the compression run's start.
    model_record = model / "whole" / "model_gain.txt"
    model_start = post_start(model) if (model / "post.log.cmd").is_file() else start
    points.append({"source": "model_gain", **measure_record(model_record, model_start)})
    for design in designs:
        for run_at, run in compression_runs(design, corners):
            measured = measure_record(run / "compression_small.txt", post_start(run))
            if run_at == corner and measured["f_rf"] == points[0]["f_rf"] \
                    and abs(measured["available_dbm"] - points[0]["available_dbm"]) > 0.5:
                points.append({"source": "compression_design", **measured})

    cores = {core_netlist(compression)}
    if (model / "cells.spice").is_file():
        cores.add(core_netlist(model))
    core = " and ".join(sorted(cores))

    # the small-signal line through the lower path of the compression bench's -40 dBm run
    small = points[0]
    small_gain = measure.lowest(list(small["gain_db"].values()))
    span = np.array([sweep["dbm"][0], sweep["dbm"][-1]])

    with plt.rc_context(STYLE):
        figure, axis = plt.subplots(figsize=(WIDTH, 4.6))
        for path in ("i", "q"):
            axis.plot(sweep["dbm"], measure.db20(sweep[f"if_{path}_v"]), color=PATH_COLORS[path], linewidth=1.6)
            for point in points:
                # open squares, drawn larger, so that the circles inside them stay visible
                filled = point["source"].startswith("compression")
                if point["source"] == "compression_design":
                    axis.plot(point["port_dbm"], point["if_dbv"][path], "^", markersize=7, color=PATH_COLORS[path])
                    continue
                axis.plot(point["port_dbm"], point["if_dbv"][path], "o" if filled else "s",
                          markersize=6 if filled else 11, color=PATH_COLORS[path],
                          markerfacecolor=PATH_COLORS[path] if filled else "none", markeredgewidth=1.4)
        axis.plot(span, dbm_to_dbv(span) + small_gain, color="0.35", linestyle="--", linewidth=1.0)

        handles = [
            Line2D([], [], color=PATH_COLORS["i"], linewidth=1.6, label="model, I"),
            Line2D([], [], color=PATH_COLORS["q"], linewidth=1.6, label="model, Q"),
            Line2D([], [], color="0.2", marker="o", linestyle="none", label="transistors, compression bench"),
            Line2D([], [], color="0.2", marker="s", markerfacecolor="none", linestyle="none",
                   label="transistors, model bench"),
            *([Line2D([], [], color="0.2", marker="^", linestyle="none", label="transistors, design runs")]
              if any(point["source"] == "compression_design" for point in points) else []),
            Line2D([], [], color="0.35", linestyle="--", label=f"small-signal gain {small_gain:.1f} dB"),
        ]
        axis.legend(handles=handles, loc="upper left")
        axis.set_xlabel("input power at the RF port (dBm)")
        axis.set_ylabel("differential IF output, peak (dBV)")
        axis.set_title(f"IF output at {corner}: model and transistors (mixer core: {core})")
        figure.tight_layout()
        save(figure, out, [folder])

    return {
        "model": {
            "dbm": sweep["dbm"],
            "if_i_dbv": measure.db20(sweep["if_i_v"]),
            "if_q_dbv": measure.db20(sweep["if_q_v"]),
        },
        "transistors": points,
        "small_signal_gain_db": small_gain,
        "core": core,
    }


# figure 2
def gain_nf_corners(folder, designs, out, limits):
    """Worst conversion gain and noise figure at every corner, with the NF corners that no run covered."""
    main = read_values(folder)
    noise_runs = [main] + [read_values(design) for design in designs]
    corners = limits["corners"]

    gain = {}
    for corner in corners:
        found = corner_values(main, "conversion_gain", corner)
        if not found:
            raise PlotError(f"{main['path']}: no conversion_gain at {corner}")
        gain[corner] = min(found)

    noise, not_run = {}, {}
    for corner in corners:
        found = [value for values in noise_runs for value in corner_values(values, "nf", corner)]
        if found:
            noise[corner] = max(found)
        else:
            noise[corner] = None
            not_run[corner] = "no nf row in " + ", ".join(str(values["path"]) for values in noise_runs)

    gain_min = limit(limits, "conversion_gain", "min")
    noise_max = limit(limits, "nf", "max")
    positions = np.arange(len(corners))

    with plt.rc_context(STYLE):
        figure, (gain_axis, noise_axis) = plt.subplots(1, 2, figsize=(WIDTH, 3.9))
        gain_axis.plot(positions, [gain[corner] for corner in corners], "o", color="tab:blue", markersize=8)
        for position, corner in zip(positions, corners):
            gain_axis.annotate(f"{gain[corner]:.1f}", (position, gain[corner]), xytext=(0, 7),
                               textcoords="offset points", ha="center", fontsize=9)
        limit_line(gain_axis, gain_min, f"limit, min {gain_min:g} dB")
        gain_axis.legend(loc="best")
        gain_axis.set_ylim(min(gain_min, *gain.values()) - 3, max(gain.values()) + 3)
        gain_axis.set_ylabel("conversion gain (dB)")
        gain_axis.set_title("Small-signal conversion gain, lower of I and Q")

        run = [position for position, corner in zip(positions, corners) if noise[corner] is not None]
        drawn = [noise[corner] for corner in corners if noise[corner] is not None]
        noise_axis.plot(run, drawn, "o", color="tab:green", markersize=8)
        low = min([noise_max, *drawn]) - 4
        high = max([noise_max, *drawn]) + 3
        for position, corner in zip(positions, corners):
            if noise[corner] is None:
                noise_axis.annotate("not run", (position, low), xytext=(0, 8), textcoords="offset points",
                                    ha="center", va="bottom", color="0.4", fontsize=9, fontstyle="italic")
            else:
                noise_axis.annotate(f"{noise[corner]:.1f}", (position, noise[corner]), xytext=(0, 7),
                                    textcoords="offset points", ha="center", fontsize=9)
        limit_line(noise_axis, noise_max, f"limit, max {noise_max:g} dB")
        noise_axis.legend(loc="best")
        noise_axis.set_ylim(low, high)
        noise_axis.set_ylabel("DSB noise figure (dB)")
        noise_axis.set_title("DSB noise figure (estimate)")

        for axis in (gain_axis, noise_axis):
            axis.set_xticks(positions, corners)
            axis.set_xlim(-0.5, len(corners) - 0.5)
            axis.set_xlabel("corner")
        figure.tight_layout()
        save(figure, out, [folder, *designs])

    return {"corners": corners, "gain_db": gain, "nf_db": noise, "not_run": not_run,
            "gain_min_db": gain_min, "nf_max_db": noise_max}


# figure 3
def offset_mismatch(folder, out, limits):
    """IF offset before calibration and the residual after it for every mismatch sample."""
    values = read_values(folder)
    before = sample_values(values, "offset_before_mismatch")
    residual = sample_values(values, "residual_offset_mismatch")
    count = limits["rows"].get("residual_offset_mismatch", {}).get("samples")
    for name, found in (("offset_before_mismatch", before), ("residual_offset_mismatch", residual)):
        if not found:
            raise PlotError(f"{values['path']}: no mismatch samples of {name}")
        if count is not None and len(found) != count:
            raise PlotError(
                f"{values['path']}: {len(found)} mismatch samples of {name}, the specification asks for {count}"
            )
    if set(before) != set(residual):
        raise PlotError(
            f"{values['path']}: offset_before_mismatch and residual_offset_mismatch cover different samples"
        )

    keys = sorted(residual)
    corners = sorted({corner for corner, _ in keys})
    residual_max = limit(limits, "residual_offset_mismatch", "max")
    positions = np.arange(len(keys))
    labels = [str(sample) if len(corners) == 1 else f"{corner} {sample}" for corner, sample in keys]

    with plt.rc_context(STYLE):
        figure, axis = plt.subplots(figsize=(WIDTH, 3.9))
        axis.bar(positions - 0.19, [before[key] for key in keys], width=0.38, color="0.65", label="before calibration")
        axis.bar(positions + 0.19, [residual[key] for key in keys], width=0.38, color="tab:blue",
                 label="residual after calibration")
        limit_line(axis, residual_max, f"limit on the residual, max {residual_max:g} mV")
        axis.set_xticks(positions, labels)
        axis.set_xlabel("mismatch sample")
        axis.set_ylabel("differential IF offset (mV)")
        axis.set_title(f"IF offset under mismatch at {', '.join(corners)}, worse of I and Q")
        axis.grid(False, axis="x")
        axis.legend(loc="upper left")
        axis.set_ylim(0, 1.6 * max(residual_max, *before.values(), *residual.values()))
        figure.tight_layout()
        save(figure, out, [folder])

    return {"samples": keys, "before_mv": before, "residual_mv": residual, "residual_max_mv": residual_max}


# figure 4
def compression_runs(folder, corners):
    """The compression bench's runs in a folder as (corner, run folder), mismatch samples left out."""
    bench = Path(folder) / "spec" / "compression"
    if not bench.is_dir():
        return []
    runs = []
    for run in sorted(bench.iterdir()):
        if run.is_dir():
            corner = run_corner(run.name, corners)
            if corner is not None:
                runs.append((corner, run))
    return runs


def band_edges(folder, designs, out, limits):
    """Small-signal gain of the lower path against RF frequency, from the compression bench's small-tone records."""
    edge_runs = [run for design in designs for run in compression_runs(design, limits["corners"])]
    if not edge_runs:
        raise Skipped("no finished design run of the compression bench")
    corners = [corner for corner in limits["corners"] if corner in {corner for corner, _ in edge_runs}]
    main_runs = [(corner, run) for corner, run in compression_runs(folder, limits["corners"]) if corner in corners]
    for corner in corners:
        if corner not in {corner for corner, _ in main_runs}:
            raise Skipped(f"{Path(folder) / 'spec' / 'compression' / corner} is missing")

    gain = {corner: {} for corner in corners}
    levels = set()
    main_level = None
    for corner, run in main_runs + edge_runs:
        record = run / "compression_small.txt"
        if not record.is_file():
            raise Skipped(f"{record} is missing")
        measured = measure_record(record, post_start(run))
        # large-signal design runs at the main frequency belong to the IF output figure
        main_level = measured["available_dbm"] if main_level is None else main_level
        if abs(measured["available_dbm"] - main_level) > 0.5:
            continue
        lower = measure.lowest(list(measured["gain_db"].values()))
        frequency = measured["f_rf"]
        levels.add(round(measured["available_dbm"], 1))
        gain[corner][frequency] = min(lower, gain[corner].get(frequency, lower))

    frequencies = sorted({frequency for points in gain.values() for frequency in points})
    if len(frequencies) < 2:
        raise Skipped(f"the design runs are all at {frequencies[0] / 1e9:.4g} GHz, the main run's frequency")
    gain_min = limit(limits, "conversion_gain", "min")

    with plt.rc_context(STYLE):
        figure, axis = plt.subplots(figsize=(WIDTH, 3.9))
        for corner in corners:
            points = sorted(gain[corner].items())
            axis.plot([frequency / 1e9 for frequency, _ in points], [value for _, value in points], "o-",
                      markersize=7, label=corner)
        limit_line(axis, gain_min, f"limit, min {gain_min:g} dB")
        every = [value for points in gain.values() for value in points.values()]
        axis.set_ylim(min(gain_min, *every) - 2, max(every) + 3.5)
        axis.set_xticks([frequency / 1e9 for frequency in frequencies])
        axis.set_xlabel("RF frequency (GHz)")
        axis.set_ylabel("conversion gain (dB)")
        level = " and ".join(f"{level:g}" for level in sorted(levels))
        axis.set_title(f"Conversion gain across the band at {level} dBm available, lower of I and Q")
        axis.legend(loc="upper center", ncols=3)
        figure.tight_layout()
        save(figure, out, [folder, *designs])

    return {"corners": corners, "gain_db": gain, "frequencies": frequencies, "gain_min_db": gain_min}


def datasheet(folder, designs=(), out=FIGURES, limits_path=LIMITS):
    """Every datasheet figure that the runs allow; returns the exit status and the drawn data."""
    folder, out = Path(folder), Path(out)
    try:
        limits = read_limits(limits_path)
    except PlotError as error:
        print(f"woomix.plots: {error}", file=sys.stderr)
        return 1, {}
    if not folder.is_dir():
        print(f"woomix.plots: {folder}: no such folder", file=sys.stderr)
        return 1, {}

    designs, notes = finished_designs(designs)
    for note in notes:
        print(note)

    figures = {
        "if_output_tt.png": lambda path: if_output(folder, path, designs=designs, corners=limits["corners"]),
        "gain_nf_corners.png": lambda path: gain_nf_corners(folder, designs, path, limits),
        "offset_mismatch.png": lambda path: offset_mismatch(folder, path, limits),
        "band_edges.png": lambda path: band_edges(folder, designs, path, limits),
    }
    status, drawn = 0, {}
    for name, draw in figures.items():
        try:
            drawn[name] = draw(out / name)
        except Skipped as reason:
            # a figure left from an earlier run would no longer match the others
            stale = out / name
            if stale.is_file():
                stale.unlink()
                reason = f"{reason}; the earlier {stale} is removed"
            print(f"{name}: skipped, {reason}")
            continue
        except (PlotError, post.PostError, measure.MeasureError) as error:
            print(f"woomix.plots: {name}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name}: written to {out / name}")
        for corner, reason in drawn[name].get("not_run", {}).items():
            print(f"{name}: NF at {corner} not run ({reason})")
    return status, drawn


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["datasheet"]:
        parser = argparse.ArgumentParser(prog="python3 -m woomix.plots datasheet")
        parser.add_argument("folder", type=Path, help="signoff output folder, such as build/signoff/woomix")
        parser.add_argument("--design", type=Path, nargs="+", action="extend", default=[],
                            help="design-run output folders (noise at more corners, compression at the band edges)")
        parser.add_argument("--out", type=Path, default=FIGURES)
        arguments = parser.parse_args(argv[1:])
        status, _ = datasheet(arguments.folder, arguments.design, arguments.out)
        return status

    corners = argv[1:] if argv[:1] == ["x_waveform"] else argv
    x_waveform(*([tuple(corners)] if corners else []))
    return 0


if __name__ == "__main__":
    sys.exit(main())
