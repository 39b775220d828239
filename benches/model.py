"""woomix model bench: block simulations at the corner, the parameter fit, the baseband model and one transistor gain run."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import baseband, fit  # noqa: E402
from woomix import measure, post  # noqa: E402

# library cells come from signoff's netlist, the levels above them from circuits/
LIBRARY = ("balun", "lo_driver", "mixer_core", "ota", "dac", "comparator", "bias")

F_LO = 1.215e9
PHASES = (0, 120, 240)
LEVELS_DBM = (-40, -24, -18, -12, -6)

# level schedule of benches/model_core.sp (its toff, tstep and stop time), in LO periods
OFF_PERIODS = 70
STEP_PERIODS = 16
SETTLE_PERIODS = 6
WINDOW_PERIODS = 5

# the whole circuit settles for 155 ns, as in the compression bench
GAIN_FROM = 155e-9

# the datasheet's sweep stops at the highest level that the fit saw
SWEEP_DBM = range(-50, LEVELS_DBM[-1] + 1)


class BenchError(Exception):
    pass


def deck(name, header, netlist, params=None):
    """A bench deck with signoff's models and cells in place of its own library includes."""
    title, body = (ROOT / "benches" / name).read_text().split("\n", 1)
    lines = []
    for line in body.splitlines():
        include = re.match(r"\.include\s+(\S+)\s*$", line)
        if include:
            path = (ROOT / "benches" / include[1]).resolve()
            if path.parent == ROOT / "circuits" and path.stem in LIBRARY:
                continue
            line = f".include {path}"
        lines.append(line)
    body = "\n".join(lines)

    # the last .param wins, so overrides go just above the control block
    if params:
        if ".control" not in body:
            raise BenchError(f"benches/{name} has no control block")
        overrides = " ".join(f"{key}={value}" for key, value in params.items())
        body = body.replace(".control", f".param {overrides}\n.control", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n"


def simulate(folder, name, text):
    """Run one deck in its own folder; any ngspice error fails the bench."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)

    # ngspice takes signoff's start-up file (SPICE_USERINIT_DIR: the kit's compatibility mode, 10
    # digits in wrdata) only when the run folder has none of its own, so none is written here
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
    if done.returncode or errors:
        raise BenchError(f"{name} in {folder} failed: exit {done.returncode}, {errors[:3]}")
    return log


def printed(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise BenchError(f"expected one {name} in the log, found {found}")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"unreadable {name} = {found[0]}") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} = {found[0]} is not finite")
    return value


def schedule():
    period = 1 / F_LO
    levels = [fit.Level("off", ((OFF_PERIODS - 2 * WINDOW_PERIODS) * period, (OFF_PERIODS - WINDOW_PERIODS) * period),
                        ((OFF_PERIODS - WINDOW_PERIODS) * period, OFF_PERIODS * period))]
    for index, dbm in enumerate(LEVELS_DBM):
        start = (OFF_PERIODS + index * STEP_PERIODS + SETTLE_PERIODS) * period
        middle = start + WINDOW_PERIODS * period
        levels.append(fit.Level(f"{dbm:g} dBm", (start, middle), (middle, middle + WINDOW_PERIODS * period)))
    return levels


def core_runs(folder, header, netlist):
    params = {f"dbm{index + 1}": dbm for index, dbm in enumerate(LEVELS_DBM)}
    records = {}
    for phase in PHASES:
        run = folder / f"core_{phase}"
        simulate(run, "benches/model_core.sp", deck("model_core.sp", header, netlist, {**params, "phase": phase}))
        records[phase] = run / "model_core.txt"
    return records


def tia_run(folder, header, netlist):
    run = folder / "tia"
    log = simulate(run, "benches/tia.sp", deck("tia.sp", header, netlist))
    return run / "tia_zt.txt", printed(log, "offset_mid_mv") / 1000


def transistor_gains(folder, header, netlist):
    run = folder / "whole"
    simulate(run, "benches/model_gain.sp", deck("model_gain.sp", header, netlist))
    record = run / "model_gain.txt"
    table = post.from_time(post.read_wrdata(record, post.TONE_COLUMNS), GAIN_FROM)
    return post.path_gains(table, post.read_tones(record)), record


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model bench: {missing} is not set", file=sys.stderr)
        return 1

    try:
        # blocks and their fit
        core = fit.core(core_runs(folder, header, netlist), F_LO, schedule())
        zt_record, tia_offset = tia_run(folder, header, netlist)
        tia = fit.tia(zt_record, tia_offset)
        parameters = fit.parameters(core, tia)
        (folder / "model_parameters.json").write_text(json.dumps(parameters.to_dict(), indent=2) + "\n")

        # the model's figures and its sweep for the datasheet
        figures = baseband.summary(parameters)
        rows = baseband.sweep(parameters, SWEEP_DBM)
        lines = ["dbm,if_i_v,if_q_v,gain_i_db,gain_q_db"] + [",".join(f"{value:.6g}" for value in row) for row in rows]
        (folder / "model_sweep.csv").write_text("\n".join(lines) + "\n")

        # one transistor run of the whole circuit for the comparison
        gains, _ = transistor_gains(folder, header, netlist)
    except (BenchError, fit.FitError, baseband.ModelError, post.PostError, measure.MeasureError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    errors = {path: abs(figures[f"gain_{path}_db"] - gains[path]) for path in ("i", "q")}
    (folder / "model_levels.txt").write_text("\n".join(str(level) for level in core.levels) + "\n")

    print(f"iip3_dbm = {figures['iip3_dbm']:.4f}")
    print(f"gain_db = {figures['gain_db']:.4f}")
    print(f"gain_error_db = {measure.worst_abs(list(errors.values())):.4f}")
    for name in ("gain_change_db", "offset_mv", "phase_error_deg"):
        print(f"{name} = {figures[name]:.4f}")
    if figures["p1db_dbm"] is None:
        print("the model's gain does not fall 1 dB below -40 dBm up to +10 dBm, so there is no p1db_dbm", file=sys.stderr)
    else:
        print(f"p1db_dbm = {figures['p1db_dbm']:.4f}")
    for path in ("i", "q"):
        print(f"gain_{path}_db = {figures[f'gain_{path}_db']:.4f}")
        print(f"transistor_gain_{path}_db = {gains[path]:.4f}")
        print(f"iip3_{path}_dbm = {figures[f'iip3_{path}_dbm']:.4f}")

    # the fitted parameters
    print(f"balun_gain = {parameters.balun_gain:.5g}")
    print(f"rt_ohm = {parameters.rt_ohm:.5g}")
    print(f"pole_mhz = {parameters.pole_hz / 1e6:.5g}")
    print(f"tia_pole_error_db = {tia.error_10mhz_db:.4f}")
    for path in ("i", "q"):
        values = parameters.paths[path]
        print(f"g1_{path}_ms = {values.g1_s * 1e3:.5g}")
        print(f"g3_{path}_ms_per_v2 = {values.g3_s_per_v2 * 1e3:.5g}")
        print(f"g5_{path}_ms_per_v4 = {values.g5_s_per_v4 * 1e3:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
