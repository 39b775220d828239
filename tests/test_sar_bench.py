"""benches/sar.py: summary parsing and a run on the SAR and on a broken copy."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sar  # noqa: E402


def test_summary_read():
    log = "FAIL a at 1.000 ns: x\nFAIL b at 2.000 ns: y\nwoomix_cal_tb: checks = 1208, failures = 2\n"
    assert sar.parse_summary("woomix_cal_tb", "failures", log) == (1208, 2)
    log = "woomix_cal_reset_tb: checks = 72, unknown_outputs = 0\n$finish called\n"
    assert sar.parse_summary("woomix_cal_reset_tb", "unknown_outputs", log) == (72, 0)


@pytest.mark.parametrize(
    "log",
    [
        "",
        "woomix_cal_tb: timed out\n",
        "woomix_cal_tb: checks = 1208, failures = \n",
        "woomix_cal_tb: checks = 1208, failures = -1\n",
        "woomix_cal_tb: checks = 12x, failures = 0\n",
        "woomix_cal_tb: checks = 1208, failures = 0\nwoomix_cal_tb: checks = 1208, failures = 0\n",
        "woomix_cal_tb: checks = 0, failures = 0\n",
        "woomix_cal_reset_tb: checks = 72, failures = 0\n",
        "FAIL a at 1.000 ns: x\nwoomix_cal_tb: checks = 1208, failures = 0\n",
        "woomix_cal_tb: checks = 1208, failures = 3\n",
    ],
)
def test_summary_garbled_or_missing(log):
    with pytest.raises(sar.BenchError):
        sar.parse_summary("woomix_cal_tb", "failures", log)


def run_bench(root, folder):
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "sar.py"), "--root", str(root), "--out", str(folder)],
        capture_output=True, text=True, timeout=300,
    )


@pytest.fixture(scope="module")
def tools():
    for tool in ("iverilog", "vvp", "patch"):
        assert shutil.which(tool), f"{tool} is not installed"


def test_design_passes(tmp_path, tools):
    result = run_bench(ROOT, tmp_path)
    assert result.returncode == 0, result.stderr
    assert "failures = 0" in result.stdout.splitlines()
    assert "unknown_outputs = 0" in result.stdout.splitlines()


def broken_copy(tmp_path, patch):
    """The RTL under a path with capitals and a space, with a deliberate test bug from tests/cases applied."""
    copy = tmp_path / "Project Copy"
    (copy / "rtl").mkdir(parents=True)
    for path in (ROOT / "rtl").glob("*.sv"):
        shutil.copy(path, copy / "rtl")
    subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(ROOT / "tests" / "cases" / patch)],
                   check=True, capture_output=True)
    return copy


def figure(stdout, name):
    values = [line.split("=")[1] for line in stdout.splitlines() if line.startswith(f"{name} = ")]
    assert len(values) == 1, stdout
    return int(values[0])


def test_swapped_comparators_fail(tmp_path, tools):
    copy = broken_copy(tmp_path, "sar_swapped_comparators.patch")
    result = run_bench(copy, tmp_path / "out")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") > 0
    assert figure(result.stdout, "unknown_outputs") == 0


def test_unreset_register_is_unknown(tmp_path, tools):
    copy = broken_copy(tmp_path, "sar_done_unreset.patch")
    result = run_bench(copy, tmp_path / "out")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unknown_outputs") > 0


def test_compile_error_fails(tmp_path, tools):
    copy = broken_copy(tmp_path, "sar_unterminated.patch")
    result = run_bench(copy, tmp_path / "out")
    assert result.returncode != 0
    assert "failures" not in result.stdout
