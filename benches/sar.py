#!/usr/bin/env python3
"""SAR logic bench: the Icarus testbenches of woomix_cal, printed as failures and unknown_outputs."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "rtl/woomix_cal.sv"

# top module, its file, the figure of its summary line
TESTBENCHES = (
    ("woomix_cal_tb", "rtl/woomix_cal_tb.sv", "failures"),
    ("woomix_cal_reset_tb", "rtl/woomix_cal_reset_tb.sv", "unknown_outputs"),
)

COMPILE_SECONDS = 60
RUN_SECONDS = 120


class BenchError(Exception):
    pass


def parse_summary(top, figure, log):
    """The figure of a testbench's one summary line, checked against its FAIL or UNKNOWN lines."""
    pattern = re.compile(rf"{re.escape(top)}: checks = (\d+), {re.escape(figure)} = (\d+)")
    lines = log.splitlines()
    found = [match for match in map(pattern.fullmatch, (line.strip() for line in lines)) if match]
    if len(found) != 1:
        raise BenchError(f"{top}: {len(found)} summary lines instead of one")

    checks, value = int(found[0][1]), int(found[0][2])
    if checks == 0:
        raise BenchError(f"{top}: no checks ran")

    # Every failure prints its own line first, so a count without lines, or lines without a count, is
    # a garbled log.
    reports = sum(1 for line in lines if line.startswith(("FAIL ", "UNKNOWN ")))
    if (value == 0) != (reports == 0):
        raise BenchError(f"{top}: {figure} = {value} but {reports} failure lines")
    return checks, value


def run(command, cwd, log, seconds):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {seconds} s") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode}, see {log}")
    return output


def run_testbench(root, folder, top, source, figure):
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), source, DESIGN],
        root, folder / f"{top}_build.log", COMPILE_SECONDS)
    if not image.is_file():
        raise BenchError(f"iverilog wrote no {image}")

    log = run(["vvp", "-n", str(image)], root, folder / f"{top}.log", RUN_SECONDS)
    return parse_summary(top, figure, log)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", type=Path, default=ROOT, help="project root holding rtl/")
    parser.add_argument("--out", type=Path, help="work folder (default $SIGNOFF_DIR, else build/sar)")
    args = parser.parse_args(argv)

    root = args.root.resolve()
    folder = args.out or Path(os.environ.get("SIGNOFF_DIR") or root / "build" / "sar")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    try:
        for tool in ("iverilog", "vvp"):
            if not shutil.which(tool):
                raise BenchError(f"{tool} is not installed")
        for top, source, figure in TESTBENCHES:
            checks, figures[figure] = run_testbench(root, folder, top, source, figure)
            print(f"{top}: {checks} checks")
    except (BenchError, OSError) as error:
        print(f"sar bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
