"""Tests of the model bench's deck handling and its level schedule."""

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_deck_takes_signoff_cells_and_keeps_the_levels_above():
    text = bench.deck("model_gain.sp", "/run/header.spice", "/run/cells.spice", {"prf_dbm": -30})
    lines = text.splitlines()

    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    for cell in bench.LIBRARY:
        assert f"circuits/{cell}.spice" not in text
    assert f".include {ROOT}/circuits/tia.spice" in lines
    assert f".include {ROOT}/circuits/woomix.spice" in lines
    assert f".include {ROOT}/benches/whole_circuit.inc" in lines
    assert lines.index(".param prf_dbm=-30") == lines.index(".control") - 1


def test_deck_without_a_control_block_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "plain.sp").write_text("title\nr1 a 0 1k\n.end\n")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(bench.BenchError, match="no control block"):
        bench.deck("plain.sp", "h", "n", {"phase": 0})


def test_schedule_matches_the_core_deck():
    text = (ROOT / "benches" / "model_core.sp").read_text()
    params = dict(re.findall(r"(\w+)=(\{[^}]*\}|\S+)", " ".join(re.findall(r"(?m)^\.param (.*)$", text))))
    assert params["toff"] == f"{{{bench.OFF_PERIODS}*tlo}}"
    assert params["tstep"] == f"{{{bench.STEP_PERIODS}*tlo}}"
    levels = [int(params[f"dbm{index + 1}"]) for index in range(len(bench.LEVELS_DBM))]
    assert tuple(levels) == bench.LEVELS_DBM
    assert f"dbm{len(levels) + 1}" not in params

    # the record must reach the end of the last window b
    stop = float(re.search(r"(?m)^tran 5p ([0-9.]+)n", text)[1]) * 1e-9
    schedule = bench.schedule()
    assert schedule[0].name == "off"
    assert len(schedule) == len(bench.LEVELS_DBM) + 1
    assert 0 <= stop - schedule[-1].window_b[1] < 0.1e-9
    for level in schedule[1:]:
        assert level.window_a[1] == level.window_b[0]
        assert (level.window_b[1] - level.window_a[0]) * bench.F_LO == pytest.approx(2 * bench.WINDOW_PERIODS)


def test_printed_figures():
    assert bench.printed("x = 1\noffset_mid_mv = 1.25\n", "offset_mid_mv") == 1.25
    with pytest.raises(bench.BenchError, match="expected one"):
        bench.printed("x = 1\n", "offset_mid_mv")
    with pytest.raises(bench.BenchError, match="expected one"):
        bench.printed("offset_mid_mv = 1\noffset_mid_mv = 2\n", "offset_mid_mv")
    with pytest.raises(bench.BenchError, match="unreadable"):
        bench.printed("offset_mid_mv = nan)\n", "offset_mid_mv")
    with pytest.raises(bench.BenchError, match="not finite"):
        bench.printed("offset_mid_mv = nan\n", "offset_mid_mv")


def test_bench_fails_outside_signoff():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=ROOT, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode == 1
    assert "is not set" in done.stderr


def test_simulate_leaves_signoff_start_up_file_in_charge(tmp_path, monkeypatch):
    # a .spiceinit in the run folder would replace the one that signoff points SPICE_USERINIT_DIR at
    class Done:
        returncode = 0
        stdout = "offset_mid_mv = 1.0\n"
        stderr = ""

    monkeypatch.setattr(bench.subprocess, "run", lambda *args, **kwargs: Done())
    log = bench.simulate(tmp_path / "run", "deck", "title\n.end\n")

    assert bench.printed(log, "offset_mid_mv") == 1.0
    assert not (tmp_path / "run" / ".spiceinit").exists()

    Done.stdout = "Error: unknown subckt: mixer_core\n"
    with pytest.raises(bench.BenchError, match="unknown subckt"):
        bench.simulate(tmp_path / "run", "deck", "title\n.end\n")
