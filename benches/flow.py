#!/usr/bin/env python3
"""woomix_cal through the stock OpenROAD flow on sky130hd: route_violations, setup_slack_ns, hold_slack_ns."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "woomix_cal"
PLATFORM = "sky130hd"
VARIANT = "base"

# the corners of flow/config.mk, each timed alone
CORNER_LIBS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

FLOW_SECONDS = 1200
CHECK_SECONDS = 300


class FlowError(Exception):
    pass


def run(command, cwd, log, seconds, env=None):
    try:
        result = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} timed out after {seconds} s") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(map(str, command[:3]))} ... exited with {result.returncode}, see {log}")
    if re.search(r"^\[ERROR", output, re.MULTILINE):
        raise FlowError(f"{log} holds an error")
    return output


def one_number(pattern, text, what):
    values = re.findall(pattern, text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"{len(values)} values of {what} instead of one")
    try:
        return float(values[0])
    except ValueError:
        raise FlowError(f"{what} is {values[0]!r}, not a number") from None


def read_slacks(text):
    """Setup and hold slack in ns from report_worst_slack -max and -min."""
    number = r"(\S+)\s*$"
    setup = one_number(r"^worst slack max " + number, text, "the worst setup slack")
    hold = one_number(r"^worst slack min " + number, text, "the worst hold slack")
    for value in (setup, hold):
        if not abs(value) < 1e6:
            raise FlowError(f"worst slack {value}: no constrained path")
    return setup, hold


def count_drc(report):
    """Violations in a detailed router report, each of which starts with a 'violation type:' line."""
    return sum(1 for line in report.splitlines() if line.strip().startswith("violation type:"))


def read_antennas(text):
    value = one_number(r"^antenna violations (\S+)\s*$", text, "the antenna violations")
    if value < 0 or value != int(value):
        raise FlowError(f"antenna violations {value}")
    return int(value)


def router_violations(metrics):
    """The detailed router's own last count, from its metrics file."""
    try:
        value = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise FlowError("the router's metrics hold no detailedroute__route__drc_errors") from None
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"detailedroute__route__drc_errors is {value!r}")
    return value


def worst(values):
    return min(values)


def run_flow(root, work, env):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not installed")

    # every run starts from the RTL
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # The flow runs in the work folder, so nothing lands in FLOW_HOME. One thread throughout.
    command = [
        "make", "-f", str(Path(flow_home) / "Makefile"),
        f"DESIGN_CONFIG={root / 'flow' / 'config.mk'}",
        f"WORK_HOME={work}",
        f"FLOW_VARIANT={VARIANT}",
        "NUM_CORES=1",
    ]
    run(command, work, work / "flow.log", FLOW_SECONDS, env)


def check_results(root, work, env):
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for path in (odb, spef, results / "6_final.gds", logs / "5_2_route.json"):
        if not path.is_file() or path.stat().st_size == 0:
            raise FlowError(f"the flow left no {path}")

    # routing DRC, the router's count and a fresh check of the final database, and antennas
    drc_report = work / "final_drc.rpt"
    check_env = dict(env, WOOMIX_ODB=str(odb), WOOMIX_DRC_REPORT=str(drc_report),
                     WOOMIX_ANTENNA_REPORT=str(work / "final_antennas.rpt"))
    output = run(["openroad", "-no_init", "-exit", "-threads", "1", str(root / "flow" / "route_checks.tcl")],
                 work, work / "route_checks.log", CHECK_SECONDS, check_env)
    if "drc report written" not in output or not drc_report.is_file():
        raise FlowError("the final DRC check wrote no report")
    drc = max(count_drc(drc_report.read_text()), router_violations((logs / "5_2_route.json").read_text()))
    antennas = read_antennas(output)
    print(f"routing DRC violations {drc}, antenna violations {antennas}")

    # each corner alone
    kit_lib = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    setups, holds = [], []
    for corner, lib in CORNER_LIBS.items():
        if not (kit_lib / lib).is_file():
            raise FlowError(f"no {kit_lib / lib}")
        sta_env = dict(env, WOOMIX_LIB=str(kit_lib / lib), WOOMIX_ODB=str(odb), WOOMIX_SPEF=str(spef),
                       WOOMIX_SDC=str(root / "flow" / "woomix_cal.sdc"))
        output = run(["openroad", "-no_init", "-exit", "-threads", "1", str(root / "flow" / "corner_sta.tcl")],
                     work, work / f"sta_{corner}.log", CHECK_SECONDS, sta_env)
        setup, hold = read_slacks(output)
        print(f"{corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
        setups.append(setup)
        holds.append(hold)

    return {"route_violations": drc + antennas, "setup_slack_ns": worst(setups), "hold_slack_ns": worst(holds)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="work folder (default $SIGNOFF_DIR, else build/flow)")
    args = parser.parse_args(argv)

    folder = args.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work = folder.resolve() / "orfs"
    env = dict(os.environ)

    try:
        run_flow(ROOT, work, env)
        figures = check_results(ROOT, work, env)
    except (FlowError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
