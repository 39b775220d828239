"""Tests of the one-path characterization's window check and conversion arithmetic."""

import math
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "tests" / "cases" / "mixer_core_extracted.spice"
CORE = (EXTRACTED, "x2")
sys.path.insert(0, str(ROOT))

from woomix import characterize  # noqa: E402
from woomix.characterize import CharacterizeError  # noqa: E402


def phase_results(gc_ms, angle_deg, branch_ma=0.3, arf=0.02, offset_ma=0.01, suffix=""):
    """Summing-node currents of an ideal path with the given G_c and angle, sunk (negative) into the bench sources."""
    results = {}
    for phase in characterize.PHASES:
        diff = gc_ms * 1e-3 * arf * math.cos(math.radians(angle_deg - phase))
        row = {}
        for plus, minus in (("isp", "isn"), ("iqp", "iqn")):
            row[plus + suffix] = -(branch_ma * 1e-3 - offset_ma * 1e-3) + diff / 2
            row[minus + suffix] = -(branch_ma * 1e-3 + offset_ma * 1e-3) - diff / 2
        results[phase] = row
    return results


def test_conversion_recovers_gain_angle_and_branch_current():
    rows = characterize.conversion(phase_results(1.1, 30.0), 0.02)
    for path in ("I", "Q"):
        assert rows[path]["gc_ms"] == pytest.approx(1.1, rel=1e-9)
        assert rows[path]["angle_deg"] == pytest.approx(30.0, abs=1e-6)
        assert rows[path]["branch_ma"] == pytest.approx(0.3, rel=1e-9)


def test_conversion_sign_of_angle():
    assert characterize.conversion(phase_results(0.9, -60.0), 0.02)["I"]["angle_deg"] == pytest.approx(-60.0)


def test_conversion_scales_with_amplitude():
    rows = characterize.conversion(phase_results(1.0, 0.0, arf=0.0885), 0.0885)
    assert rows["I"]["gc_ms"] == pytest.approx(1.0)
    assert characterize.conversion(phase_results(1.0, 0.0, arf=0.0885), 0.02)["I"]["gc_ms"] == pytest.approx(4.425)


def rows_of(gc_i, gc_q):
    return {"I": {"gc_ms": gc_i}, "Q": {"gc_ms": gc_q}}


def test_windows_that_agree_pass():
    characterize.check_windows(rows_of(1.000, 0.900), rows_of(1.005, 0.895))


@pytest.mark.parametrize("early, late", [
    (rows_of(1.000, 0.900), rows_of(1.020, 0.900)),
    (rows_of(1.020, 0.900), rows_of(1.000, 0.900)),
    (rows_of(1.000, 0.900), rows_of(1.000, 0.880)),
    (rows_of(1.000, 0.880), rows_of(1.000, 0.900)),
])
def test_windows_that_drift_fail_in_either_direction_and_path(early, late):
    with pytest.raises(CharacterizeError, match="not in steady state"):
        characterize.check_windows(early, late)


@pytest.mark.parametrize("late", [rows_of(float("nan"), 0.9), rows_of(0.0, 0.9), rows_of(-1.0, 0.9)])
def test_windows_without_a_gain_fail(late):
    with pytest.raises(CharacterizeError):
        characterize.check_windows(rows_of(1.0, 0.9), late)


def test_port_to_gate_at_minus_20_dbm():
    # 10 uW available into 50 ohm is 31.6 mV peak at the matched port
    assert characterize.port_to_gate(-20, 1.0) == pytest.approx(0.031623, rel=1e-4)
    assert characterize.port_to_gate(-20, 2.8) == pytest.approx(0.088544, rel=1e-4)
    assert characterize.port_to_gate(-40, 2.8) == pytest.approx(0.0088544, rel=1e-4)


def test_missing_measure_fails(tmp_path, monkeypatch):
    class Done:
        returncode = 0
        stdout = "isp = 1e-4\n"
        stderr = ""

    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    monkeypatch.setattr(characterize.corners, "header", lambda corner, root: "* stub\n")
    monkeypatch.setattr(characterize.corners.subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(CharacterizeError, match="measures missing"):
        characterize.run_phase("tt", 0, {}, tmp_path, CORE)


def test_run_phase_simulates_the_extracted_core(tmp_path, monkeypatch):
    class Done:
        returncode = 0
        stdout = "".join(f"{name} = 1e-4\n" for name in characterize.MEASURES)
        stdout += "@m.xm.x2.msky130_fd_pr__nfet_01v8[vdsat] = 1.8e-01\n"
        stderr = ""

    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    monkeypatch.setattr(characterize.corners, "header", lambda corner, root: "* stub\n")
    monkeypatch.setattr(characterize.corners.subprocess, "run", lambda *args, **kwargs: Done())
    found = characterize.run_phase("tt", 0, {}, tmp_path, CORE)

    deck = (tmp_path / "tt_0" / "run.sp").read_text()
    assert f".include {EXTRACTED}\n" in deck
    assert "circuits/mixer_core.spice" not in deck
    assert "print @m.xm.x2.msky130_fd_pr__nfet_01v8[vdsat]" in deck
    assert found["vdsat"] == pytest.approx(0.18)
    assert (tmp_path / "tt_0" / ".spiceinit").read_text() == "set ngbehavior=hsa\n"


def test_transconductor_finger_in_extracted_and_schematic_cores():
    assert characterize.transconductor_finger(EXTRACTED.read_text()) == "x2"
    assert characterize.transconductor_finger((ROOT / "circuits" / "mixer_core.spice").read_text()) == "xgp_i"
    with pytest.raises(CharacterizeError):
        characterize.transconductor_finger((ROOT / "circuits" / "balun.spice").read_text())


def test_extracted_core_missing_or_older_than_the_layout_fails(tmp_path):
    netlist = tmp_path / "mixer_core.spice"
    gds = tmp_path / "mixer_core.gds"
    with pytest.raises(CharacterizeError, match="run make layout"):
        characterize.extracted_core(netlist, gds)

    netlist.write_text(EXTRACTED.read_text())
    gds.write_text("")
    os.utime(netlist, (1000, 1000))
    with pytest.raises(CharacterizeError, match="older"):
        characterize.extracted_core(netlist, gds)

    os.utime(gds, (500, 500))
    assert characterize.extracted_core(netlist, gds) == (netlist, "x2")


def test_main_fails_plainly_without_the_extracted_core(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(characterize, "CORE_NETLIST", tmp_path / "mixer_core_merged.spice")
    monkeypatch.setattr(characterize, "CORE_GDS", tmp_path / "mixer_core.gds")
    assert characterize.main(["tt", "--out", str(tmp_path)]) == 1
    assert "missing; run make layout" in capsys.readouterr().err


def test_parse_output_reads_measures_and_vdsat():
    text = "isp                 =  -3.20000e-04 at= 1e-9\n@m.xm.x2.msky130_fd_pr__nfet_01v8[vdsat] = 1.782126e-01\n"
    found = characterize.parse_output(text)
    assert float(found["isp"]) == pytest.approx(-3.2e-4)
    assert float(found["vdsat"]) == pytest.approx(0.1782126)


def fake_runs(monkeypatch, early_gc, late_gc):
    results = phase_results(late_gc, 20.0)
    early = phase_results(early_gc, 20.0, suffix="_a")
    monkeypatch.setattr(characterize, "run_phase", lambda corner, phase, params, folder, core, balun=False: {**results[phase], **early[phase]})


def test_characterize_reports_a_run_not_in_steady_state(monkeypatch, tmp_path):
    fake_runs(monkeypatch, 1.00, 1.03)
    rows, _, problem = characterize.characterize("tt", {}, tmp_path, CORE, jobs=1)
    assert rows["I"]["gc_ms"] == pytest.approx(1.03)
    assert "not in steady state" in problem


def test_characterize_accepts_a_settled_run(monkeypatch, tmp_path):
    fake_runs(monkeypatch, 1.000, 1.004)
    assert characterize.characterize("tt", {}, tmp_path, CORE, jobs=1)[2] is None


def test_main_exits_non_zero_when_not_settled(monkeypatch, tmp_path, capsys):
    first = {name: 0.1 for name in characterize.MEASURES + ("vdsat",)}
    rows = {"I": {"gc_ms": 1.0, "angle_deg": 0.0, "branch_ma": 0.5}, "Q": {"gc_ms": 1.0, "angle_deg": 90.0, "branch_ma": 0.5}}
    monkeypatch.setattr(characterize, "extracted_core", lambda: CORE)
    monkeypatch.setattr(characterize, "characterize", lambda *args: (rows, first, "path I: G_c moved, not in steady state"))
    assert characterize.main(["tt", "--out", str(tmp_path)]) == 1
    assert "FAILED" in capsys.readouterr().err
    monkeypatch.setattr(characterize, "characterize", lambda *args: (rows, first, None))
    assert characterize.main(["tt", "--out", str(tmp_path)]) == 0
    assert "mixer core extracted from the layout" in capsys.readouterr().out
