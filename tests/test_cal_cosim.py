"""woomix_cal in ngspice d_cosim against a behavioural IF offset (logic and wrapper, no transistors)."""

import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from woomix.post import read_wrdata  # noqa: E402

VDD = 1.8
LSB = 2.4e-3
PERIOD = 40e-9

# timing of tests/cases/cal_cosim.sp
FIRST_RELEASE_EDGE = 140e-9
RESET_AGAIN = 710e-9
SECOND_RELEASE_EDGE = 820e-9
STOP = 1200e-9

COLUMNS = ("clk", "rst_n", "strobe", "done", "code_i", "code_q", "if_i", "if_q")

# what ngspice prints when d_cosim did not load the SAR, after which ivlng can deadlock
LOAD_FAILURE = re.compile(r"Unable to open input file|mismatched XSPICE/co-simulator")


def expected_code(offset):
    """Highest code whose IF output is not positive, the code the search must end on."""
    codes = [code for code in range(64) if offset + LSB * (code - 32) <= 0]
    return max(codes, default=0)


def rising_edges(t, v, level=VDD / 2):
    above = v > level
    index = np.flatnonzero(~above[:-1] & above[1:])
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def value_at(t, v, time):
    return float(np.interp(time, t, v))


@pytest.fixture(scope="module")
def checkout(tmp_path_factory):
    """The project copied under a folder whose name has capitals, with the SAR built there."""
    for tool in ("make", "iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    copy = tmp_path_factory.mktemp("cosim") / "WoomixCheckout"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))
    subprocess.run(["make", "-C", str(copy / "rtl"), "cosim"], check=True, capture_output=True)
    assert (copy / "build" / "rtl" / "woomix_cal.vvp").is_file()
    return copy


def run_ngspice(folder, deck):
    """ngspice in batch mode in folder, killed at the first sign that the SAR did not load."""
    # The 300 s limit only ends a hang that prints nothing, which no run seen so far has done.
    with subprocess.Popen(
        ["ngspice", "-b", deck], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True
    ) as process:
        watchdog = threading.Timer(300, process.kill)
        watchdog.start()
        lines, unloaded = [], False
        try:
            for line in process.stdout:
                lines.append(line)
                if LOAD_FAILURE.search(line):
                    unloaded = True
                    process.kill()
            process.wait()
        finally:
            watchdog.cancel()
    log = "".join(lines)
    assert not unloaded, f"the SAR did not load:\n{log}"
    return process.returncode, log


def run_deck(checkout, folder, offset_i, offset_q):
    folder.mkdir()
    shutil.copy(checkout / "tests" / "cases" / "cal_cosim.sp", folder)
    logic = (checkout / "benches" / "cal_logic.inc").read_text().replace("$ROOT", str(checkout))
    (folder / "cal_logic.inc").write_text(logic)
    (folder / "cal_offsets.inc").write_text(f".param offset_i={offset_i!r}\n.param offset_q={offset_q!r}\n")

    returncode, log = run_ngspice(folder, "cal_cosim.sp")
    assert returncode == 0, log
    assert "error" not in log.lower(), log
    return read_wrdata(folder / "cal_cosim.txt", COLUMNS)


# offsets sit half an LSB from a code boundary, the last case beyond the DAC span
OFFSETS = [(39.6e-3, -27.6e-3), (-51.6e-3, 10.8e-3), (80e-3, -80e-3)]


@pytest.mark.parametrize("offset_i, offset_q", OFFSETS)
def test_search_converges(tmp_path, checkout, offset_i, offset_q):
    data = run_deck(checkout, tmp_path / "RunFolder", offset_i, offset_q)
    t = data["scale"]

    # mid code during reset, both times
    for time in (100e-9, RESET_AGAIN + 20e-9):
        assert value_at(t, data["code_i"], time) == pytest.approx(32, abs=0.01)
        assert value_at(t, data["code_q"], time) == pytest.approx(32, abs=0.01)
        assert value_at(t, data["done"], time) < 0.1

    # done seven cycles after the first edge that sees rst_n high
    done = rising_edges(t, data["done"])
    assert done == pytest.approx([FIRST_RELEASE_EDGE + 7 * PERIOD, SECOND_RELEASE_EDGE + 7 * PERIOD], abs=0.5e-9)

    # six strobes per search, each in the low half of its cycle, none after done
    strobes = rising_edges(t, data["strobe"])
    first = FIRST_RELEASE_EDGE + PERIOD + PERIOD / 2 + PERIOD * np.arange(6)
    second = SECOND_RELEASE_EDGE + PERIOD + PERIOD / 2 + PERIOD * np.arange(6)
    assert strobes == pytest.approx(np.concatenate((first, second)), abs=0.5e-9)
    for start, stop in ((done[0] + 0.5e-9, RESET_AGAIN), (done[1] + 0.5e-9, STOP)):
        after = (t > start) & (t < stop)
        assert np.max(data["strobe"][after]) < 0.1

    # codes held until reset, the same after the second search
    for start, stop in ((done[0], RESET_AGAIN), (done[1], STOP)):
        after = (t > start + 1e-9) & (t < stop)
        for path, offset in (("i", offset_i), ("q", offset_q)):
            code = data[f"code_{path}"][after]
            assert np.all(np.abs(code - expected_code(offset)) < 0.01), (path, offset, code.min(), code.max())
