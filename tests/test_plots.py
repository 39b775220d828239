"""Tests of the datasheet figures drawn from signoff output folders."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from woomix import measure, plots, post  # noqa: E402
from woomix.plots import PlotError, Skipped  # noqa: E402

# Records are written at low frequencies, so that a short file holds whole periods at 100 samples per RF cycle.
F_RF = 50e6
F_LO = 20e6
STEP = 0.2e-9
LENGTH = 300e-9
START = 100e-9
SMALL = 3.1e-3
LARGE = 31e-3
LIMITS = plots.read_limits()
CORNERS = LIMITS["corners"]
PNG = b"\x89PNG\r\n\x1a\n"


def write_record(path, port, gain_i, gain_q, f_rf=F_RF):
    """A tone record with known gains after START, and twice the IF before it, beside its .tone file."""
    t = np.arange(int(round(LENGTH / STEP)) + 1) * STEP
    f_if = abs(f_rf - 2 * F_LO)
    settle = np.where(t < START, 2.0, 1.0)
    columns = [t, port * np.cos(2 * np.pi * f_rf * t)]
    for gain in (gain_i, gain_q):
        half = 0.5 * port * 10 ** (gain / 20) * settle * np.cos(2 * np.pi * f_if * t + 0.3)
        columns += [0.9 + half, 0.9 - half]
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack(columns), header="time v(rf) v(if_ip) v(if_in) v(if_qp) v(if_qn)",
               comments="", fmt="%.12e")
    path.with_suffix(".tone").write_text(f"frf = {f_rf:.12e}\nflo = {F_LO:.12e}\nvemf = {2 * port:.12e}\n")


def write_run(run, extracted=True):
    run.mkdir(parents=True, exist_ok=True)
    header = "* mixer_core, extracted by the project\n" if extracted else ""
    (run / "cells.spice").write_text(f"* The cells of bench compression\n{header}* mixer_core\n.subckt mixer_core a b\n.ends\n")
    (run / "post.log.cmd").write_text(f"cd /x && bash -e -o pipefail -c 'python3 -m woomix.post compression --from {START:g}'\n")


def write_compression(folder, run_name, gains, f_rf=F_RF):
    """Small and large records of one compression run, gains as ((I, Q) small, (I, Q) large)."""
    run = folder / "spec" / "compression" / run_name
    write_run(run)
    write_record(run / "compression_small.txt", SMALL, *gains[0], f_rf=f_rf)
    write_record(run / "compression_large.txt", LARGE, *gains[1], f_rf=f_rf)


def write_values(folder, rows):
    path = folder / "spec" / "values.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"] + [f"{name},{where},{value},{unit},schematic" for name, where, value, unit in rows]
    path.write_text("\n".join(lines) + "\n")


def port_dbv(power_dbm):
    return 20 * np.log10(np.sqrt(2 * 50 * 1e-3 * 10 ** (np.asarray(power_dbm) / 10)))


def write_sweep(folder, gain_i=20.0, gain_q=19.5):
    """A model sweep from -50 to 0 dBm with 1 dB of compression near the top."""
    dbm = np.arange(-50.0, 0.5, 5.0)
    squash = 10 * np.log10(1 + 10 ** ((dbm + 6) / 10))
    rows = []
    for power, loss in zip(dbm, squash):
        amplitude = 10 ** (port_dbv(power) / 20)
        rows.append((power, amplitude * 10 ** ((gain_i - loss) / 20), amplitude * 10 ** ((gain_q - loss) / 20),
                     gain_i - loss, gain_q - loss))
    model = folder / "spec" / "model" / "tt"
    model.mkdir(parents=True, exist_ok=True)
    text = "dbm,if_i_v,if_q_v,gain_i_db,gain_q_db\n" + "".join(",".join(f"{value:.9g}" for value in row) + "\n" for row in rows)
    (model / "model_sweep.csv").write_text(text)
    return dbm, rows


MAIN_ROWS = [
    ("conversion_gain", "tt", 20.8, "dB"),
    ("conversion_gain", "ss_hot", 17.3, "dB"),
    ("conversion_gain", "ss_cold", 21.8, "dB"),
    ("conversion_gain", "ff_hot", 18.2, "dB"),
    ("nf", "tt", 20.7, "dB"),
    ("nf", "ss_hot", 24.1, "dB"),
] + [("residual_offset_mismatch", f"tt sample {n}", 0.5 + 0.25 * n, "mV") for n in range(1, 9)] + [
    ("offset_before_mismatch", f"tt sample {n}", 3.0 + 2 * n, "mV") for n in range(1, 9)
]


@pytest.fixture(scope="module")
def template(tmp_path_factory):
    folder = tmp_path_factory.mktemp("template") / "woomix"
    write_values(folder, MAIN_ROWS)
    write_compression(folder, "tt", ((21.0, 20.6), (20.9, 20.4)))
    write_compression(folder, "ss_hot", ((17.5, 17.3), (17.4, 17.1)))
    write_sweep(folder)
    write_record(folder / "spec" / "model" / "tt" / "whole" / "model_gain.txt", SMALL, 20.7, 20.2)
    return folder


@pytest.fixture
def main_folder(tmp_path, template):
    return shutil.copytree(template, tmp_path / "signoff" / "woomix")


def design(tmp_path, name, rows):
    folder = tmp_path / "design" / name
    write_values(folder, rows)
    return folder


def test_datasheet_writes_every_figure(tmp_path, main_folder, capsys):
    noise = design(tmp_path, "noise_extremes", [("nf", "ss_cold", 19.8, "dB")])
    low = design(tmp_path, "edge_low", [("conversion_gain", "tt flo=2e7 frf=4.6e7", 20.0, "dB")])
    for corner in ("tt", "ss_hot"):
        write_compression(low, f"{corner}_flo_2e7_frf_4.6e7", ((20.0, 20.2), (19.9, 20.1)), f_rf=46e6)
    out = tmp_path / "figures"

    status = plots.main(["datasheet", str(main_folder), "--design", str(noise), str(low), "--out", str(out)])

    printed = capsys.readouterr().out
    assert status == 0
    for name in ("if_output_tt.png", "gain_nf_corners.png", "offset_mismatch.png", "band_edges.png"):
        data = (out / name).read_bytes()
        assert data.startswith(PNG)
        assert len(data) < 60_000
    assert "NF at ff_hot not run" in printed
    assert "NF at ss_cold not run" not in printed


def test_if_output_points_equal_the_records(tmp_path, main_folder):
    dbm, rows = write_sweep(main_folder, gain_i=20.0, gain_q=19.5)
    drawn = plots.if_output(main_folder, tmp_path / "if.png")

    expected = {"compression_small": (SMALL, 21.0, 20.6), "compression_large": (LARGE, 20.9, 20.4), "model_gain": (SMALL, 20.7, 20.2)}
    assert [point["source"] for point in drawn["transistors"]] == list(expected)
    for point in drawn["transistors"]:
        port, gain_i, gain_q = expected[point["source"]]
        assert point["port_dbm"] == pytest.approx(measure.dbm(port), abs=0.01)
        assert point["gain_db"]["i"] == pytest.approx(gain_i, abs=0.01)
        assert point["gain_db"]["q"] == pytest.approx(gain_q, abs=0.01)
        assert point["if_dbv"]["i"] == pytest.approx(20 * np.log10(port) + gain_i, abs=0.01)
        assert point["if_dbv"]["q"] == pytest.approx(20 * np.log10(port) + gain_q, abs=0.01)

    assert drawn["model"]["dbm"] == pytest.approx(dbm)
    assert drawn["model"]["if_i_dbv"] == pytest.approx(20 * np.log10([row[1] for row in rows]))
    assert drawn["model"]["if_q_dbv"] == pytest.approx(20 * np.log10([row[2] for row in rows]))
    assert drawn["small_signal_gain_db"] == pytest.approx(20.6, abs=0.01)
    assert drawn["core"] == "extracted layout"


def test_if_output_small_signal_line_takes_the_lower_path_either_way(tmp_path, main_folder):
    write_compression(main_folder, "tt", ((19.0, 20.5), (18.9, 20.4)))
    drawn = plots.if_output(main_folder, tmp_path / "if.png")
    assert drawn["small_signal_gain_db"] == pytest.approx(19.0, abs=0.01)


def test_core_netlist_reads_the_cells_header(tmp_path):
    run = tmp_path / "run"
    write_run(run)
    assert plots.core_netlist(run) == "extracted layout"
    write_run(run, extracted=False)
    assert plots.core_netlist(run) == "schematic"
    (run / "cells.spice").write_text("* The cells of bench tia\n.subckt ota a b\n.ends\n")
    with pytest.raises(PlotError, match="cells.spice: no mixer_core"):
        plots.core_netlist(run)


def test_sweep_against_the_source_emf_fails(tmp_path, main_folder):
    path = main_folder / "spec" / "model" / "tt" / "model_sweep.csv"
    lines = path.read_text().splitlines()
    fields = lines[1].split(",")
    fields[3] = str(float(fields[3]) + 6.02)
    path.write_text("\n".join([lines[0], ",".join(fields), *lines[2:]]) + "\n")
    with pytest.raises(PlotError, match="model_sweep.csv: gain_i_db differs"):
        plots.if_output(main_folder, tmp_path / "if.png")


@pytest.mark.parametrize("header", ["dbm,if_q_v,if_i_v,gain_i_db,gain_q_db", "dbm,if_i_v,if_q_v,gain_i_db"])
def test_sweep_with_another_header_fails(tmp_path, main_folder, header):
    path = main_folder / "spec" / "model" / "tt" / "model_sweep.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([header, *lines[1:]]) + "\n")
    with pytest.raises(PlotError, match="model_sweep.csv: header"):
        plots.if_output(main_folder, tmp_path / "if.png")


@pytest.mark.parametrize("order", [(16.0, 17.0), (17.0, 16.0)])
def test_gain_nf_corners_takes_the_worst_rows(tmp_path, main_folder, order):
    rows = [row for row in MAIN_ROWS if not (row[0] == "conversion_gain" and row[1] == "ss_hot")]
    rows += [("conversion_gain", "ss_hot", value, "dB") for value in order]
    rows += [("nf", "tt", 21.5, "dB")]
    write_values(main_folder, rows)
    noise = design(tmp_path, "noise_extremes", [("nf", "ss_cold", 19.8, "dB"), ("nf", "tt", 20.1, "dB")])

    drawn = plots.gain_nf_corners(main_folder, [noise], tmp_path / "corners.png", LIMITS)

    assert drawn["gain_db"] == {"tt": 20.8, "ss_hot": 16.0, "ss_cold": 21.8, "ff_hot": 18.2}
    assert drawn["nf_db"] == {"tt": 21.5, "ss_hot": 24.1, "ss_cold": 19.8, "ff_hot": None}
    assert list(drawn["not_run"]) == ["ff_hot"]
    assert drawn["gain_min_db"] == plots.limit(LIMITS, "conversion_gain", "min")
    assert drawn["nf_max_db"] == plots.limit(LIMITS, "nf", "max")


def test_gain_nf_corners_draws_the_limits_of_the_file(tmp_path, main_folder):
    limits = tmp_path / "limits.toml"
    corners = "".join(f'[[corner]]\nname = "{corner}"\n' for corner in CORNERS)
    limits.write_text(corners + '[[spec]]\nname = "conversion_gain"\nmin = 15\n[[spec]]\nname = "nf"\nmax = 18\n')
    drawn = plots.gain_nf_corners(main_folder, [], tmp_path / "corners.png", plots.read_limits(limits))
    assert (drawn["gain_min_db"], drawn["nf_max_db"]) == (15, 18)
    assert set(drawn["not_run"]) == {"ss_cold", "ff_hot"}


def test_gain_at_a_missing_corner_fails(tmp_path, main_folder):
    write_values(main_folder, [row for row in MAIN_ROWS if row[:2] != ("conversion_gain", "ff_hot")])
    with pytest.raises(PlotError, match="values.csv: no conversion_gain at ff_hot"):
        plots.gain_nf_corners(main_folder, [], tmp_path / "corners.png", LIMITS)


def test_garbled_value_fails_with_its_line(tmp_path, main_folder):
    rows = [("conversion_gain", "tt", "20.8 dB", "dB") if row[:2] == ("conversion_gain", "tt") else row for row in MAIN_ROWS]
    write_values(main_folder, rows)
    with pytest.raises(PlotError, match=r"values.csv, line 2: unreadable value"):
        plots.gain_nf_corners(main_folder, [], tmp_path / "corners.png", LIMITS)


def test_offset_mismatch_draws_every_sample(tmp_path, main_folder):
    drawn = plots.offset_mismatch(main_folder, tmp_path / "offset.png", LIMITS)
    assert drawn["samples"] == [("tt", n) for n in range(1, 9)]
    assert drawn["residual_mv"] == {("tt", n): 0.5 + 0.25 * n for n in range(1, 9)}
    assert drawn["before_mv"] == {("tt", n): 3.0 + 2 * n for n in range(1, 9)}
    assert drawn["residual_max_mv"] == plots.limit(LIMITS, "residual_offset_mismatch", "max")


def test_offset_mismatch_with_a_sample_missing_fails(tmp_path, main_folder):
    write_values(main_folder, [row for row in MAIN_ROWS if row[:2] != ("residual_offset_mismatch", "tt sample 5")])
    with pytest.raises(PlotError, match="7 mismatch samples of residual_offset_mismatch"):
        plots.offset_mismatch(main_folder, tmp_path / "offset.png", LIMITS)


@pytest.mark.parametrize("edge", [((20.0, 19.2), (19.9, 19.1)), ((19.2, 20.0), (19.1, 19.9))])
def test_band_edges_take_the_lower_path_at_each_frequency(tmp_path, main_folder, edge):
    high = design(tmp_path, "edge_high", [("conversion_gain", "tt flo=2e7 frf=5.4e7", 19.2, "dB")])
    write_compression(high, "tt_flo_2e7_frf_5.4e7", edge, f_rf=54e6)
    write_compression(high, "ss_hot_flo_2e7_frf_5.4e7", ((16.0, 16.4), (15.9, 16.3)), f_rf=54e6)

    drawn = plots.band_edges(main_folder, [high], tmp_path / "edges.png", LIMITS)

    assert drawn["corners"] == ["tt", "ss_hot"]
    assert drawn["frequencies"] == [F_RF, 54e6]
    assert drawn["gain_db"]["tt"] == pytest.approx({F_RF: 20.6, 54e6: 19.2}, abs=0.01)
    assert drawn["gain_db"]["ss_hot"] == pytest.approx({F_RF: 17.3, 54e6: 16.0}, abs=0.01)


def test_band_edges_without_design_runs_are_skipped(tmp_path, main_folder):
    noise = design(tmp_path, "noise_extremes", [("nf", "ss_cold", 19.8, "dB")])
    with pytest.raises(Skipped, match="no finished design run of the compression bench"):
        plots.band_edges(main_folder, [noise], tmp_path / "edges.png", LIMITS)


def test_unfinished_design_is_skipped_and_its_corners_not_run(tmp_path, main_folder):
    running = tmp_path / "design" / "noise_extremes"
    (running / "spec" / "noise" / "ss_cold").mkdir(parents=True)
    absent = tmp_path / "design" / "edge_low"

    finished, notes = plots.finished_designs([running, absent])

    assert finished == []
    assert notes == [
        f"design folder {running} skipped, not finished (no spec/values.csv)",
        f"design folder {absent} skipped, no such folder",
    ]
    drawn = plots.gain_nf_corners(main_folder, finished, tmp_path / "corners.png", LIMITS)
    assert set(drawn["not_run"]) == {"ss_cold", "ff_hot"}
    with pytest.raises(Skipped):
        plots.band_edges(main_folder, finished, tmp_path / "edges.png", LIMITS)


def test_missing_values_fails_with_its_name(tmp_path, main_folder, capsys):
    (main_folder / "spec" / "values.csv").unlink()
    out = tmp_path / "figures"
    out.mkdir()
    (out / "band_edges.png").write_bytes(PNG)

    status = plots.main(["datasheet", str(main_folder), "--out", str(out)])

    printed = capsys.readouterr()
    assert status == 1
    assert f"gain_nf_corners.png: {main_folder / 'spec' / 'values.csv'}: no such file" in printed.err
    assert f"offset_mismatch.png: {main_folder / 'spec' / 'values.csv'}: no such file" in printed.err
    assert "band_edges.png: skipped" in printed.out
    assert not (out / "band_edges.png").exists()


def test_missing_record_fails_with_its_name(tmp_path, main_folder):
    record = main_folder / "spec" / "compression" / "tt" / "compression_large.txt"
    record.unlink()
    with pytest.raises(post.PostError, match=f"{record}: no such file"):
        plots.if_output(main_folder, tmp_path / "if.png")
    assert not (tmp_path / "if.png").exists()


def test_missing_model_sweep_fails_with_its_name(tmp_path, main_folder):
    sweep = main_folder / "spec" / "model" / "tt" / "model_sweep.csv"
    sweep.unlink()
    with pytest.raises(PlotError, match=f"{sweep}: no such file"):
        plots.if_output(main_folder, tmp_path / "if.png")


def test_corner_arguments_still_draw_x_waveform(monkeypatch):
    calls = []
    monkeypatch.setattr(plots, "x_waveform", lambda *arguments: calls.append(arguments))
    plots.main([])
    plots.main(["tt", "ss_hot"])
    plots.main(["x_waveform", "ff_hot"])
    assert calls == [(), (("tt", "ss_hot"),), (("ff_hot",),)]


def test_large_signal_design_runs_join_the_if_output_and_leave_the_band_edges(tmp_path, main_folder):
    write_sweep(main_folder, gain_i=20.0, gain_q=19.5)
    large = design(tmp_path, "large_signal", [("conversion_gain", "tt prf_dbm=-10.0", 18.9, "dB")])
    run = large / "spec" / "compression" / "tt_prf_dbm_-10.0"
    write_run(run)
    write_record(run / "compression_small.txt", 100e-3, 18.9, 19.0)
    write_record(run / "compression_large.txt", LARGE, 20.9, 20.4)

    drawn = plots.if_output(main_folder, tmp_path / "if.png", designs=[large], corners=CORNERS)

    added = [point for point in drawn["transistors"] if point["source"] == "compression_design"]
    assert len(added) == 1
    assert added[0]["port_dbm"] == pytest.approx(measure.dbm(100e-3), abs=0.01)
    assert added[0]["gain_db"] == pytest.approx({"i": 18.9, "q": 19.0}, abs=0.01)

    # at the main frequency and another level, it is not a band edge
    high = design(tmp_path, "edge_high", [("conversion_gain", "tt flo=2e7 frf=5.4e7", 19.2, "dB")])
    write_compression(high, "tt_flo_2e7_frf_5.4e7", ((20.0, 19.2), (19.9, 19.1)), f_rf=54e6)
    drawn = plots.band_edges(main_folder, [large, high], tmp_path / "edges.png", LIMITS)
    assert drawn["gain_db"]["tt"] == pytest.approx({F_RF: 20.6, 54e6: 19.2}, abs=0.01)
