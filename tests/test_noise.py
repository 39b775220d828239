"""Tests of the noise bench post step and the frozen-phase average."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from woomix import measure  # noqa: E402
from woomix.measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
F_IF = 10e6
F_LO = 2.43e9
T_LO_HALF = 1 / 1.215e9
EMF = 6.32e-3
KT0_50 = 4 * 1.380649e-23 * 290 * 50

PHASE_HEADER = "phase_time n_dev error_xi error_xq error_gai error_gbi error_gaq error_gbq error_sum"


def source_noise(g_emf):
    return 2 * g_emf**2 * KT0_50


def tone_record(g_emf, emf=EMF, length=101e-9, step=25.72e-12):
    """The settled IF tone as the deck writes it, with LO ripple on both outputs and unequal on each."""
    t = 30e-9 + np.arange(int(length / step)) * step
    half = g_emf * emf / 2 * np.cos(2 * np.pi * F_IF * t + 0.7)
    ripple = 0.004 * np.cos(2 * np.pi * F_LO * t)
    leak = 0.001 * np.cos(2 * np.pi * F_LO * t + 1.0)
    return np.column_stack([t, 0.89 + half + ripple + leak, 0.89 - half + ripple, np.full_like(t, emf)])


def phase_record(n_dev, x_errors=None, gate_errors=None, start=19.75e-9):
    count = len(n_dev)
    t = start + np.arange(count) * T_LO_HALF / count
    x_errors = np.zeros((count, 2)) if x_errors is None else np.asarray(x_errors)
    gate_errors = np.full((count, 4), 1e-3) if gate_errors is None else np.asarray(gate_errors)
    return np.column_stack([t, n_dev, x_errors, gate_errors, np.full(count, 20.0)])


def write(path, data, header):
    np.savetxt(path, data, header=header, comments="", fmt="%.10e")


def write_tone(path, g_emf, f_lo=1 / T_LO_HALF):
    """The tone record and the frequencies that the deck prints beside it."""
    write(path, tone_record(g_emf), "time if_ip if_in emf")
    path.with_suffix(".tone").write_text(f"frf = {2 * f_lo + F_IF:.12e}\nflo = {f_lo:.12e}\nvemf = {EMF:.12e}\n")


# Shares of the output noise by device, with one device of each group under its ngspice name on the
# extracted core (fingers X0, X1, ... of tests/cases/mixer_core_extracted.spice). Two devices are
# given as a total with a flicker part, and their channel part is the rest.
SHARES = {
    "onoise.m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8": 0.30,
    "onoise.m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8": 0.33,
    "onoise.m.xdut.xcore.x5.msky130_fd_pr__nfet_01v8": 0.12,
    "onoise.m.xdut.xcore.x14.msky130_fd_pr__nfet_01v8": 0.12,
    "onoise.m.xdut.xcore.x23.msky130_fd_pr__pfet_01v8": 0.06,
    "onoise_r.xdut.xcore.x8.x0.rbody": 0.02,
    "onoise.m.xdut.xtia_i.xota.xm1.msky130_fd_pr__nfet_01v8": 0.02,
    "onoise_r.xdut.xtia_i.xrf_p.rbody": 0.015,
    "onoise_r.xdut.xbal.rshunt": 0.004,
    "onoise.m.xdut.xdac_i.xu5.msky130_fd_pr__nfet_01v8": 0.006,
    "onoise_rrf": 0.005,
}
FLICKER = {
    "onoise.m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8.1overf": 0.25,
    "onoise.m.xdut.xcore.x14.msky130_fd_pr__nfet_01v8.1overf": 0.10,
}
EXPECTED_PCT = {
    "transconductor_channel": 38.0, "transconductor_flicker": 25.0, "pair_channel": 14.0, "pair_flicker": 10.0,
    "bleeder": 8.0, "ota": 2.0, "r_f": 1.5, "balun": 0.4, "dac": 0.6, "other": 0.5,
}


def summary(n_dev):
    """One noise summary as ngspice names its vectors, in V/sqrt(Hz), for a phase of output noise n_dev."""
    plot = {"inoise_spectrum": 1.0, "onoise_spectrum": np.sqrt(n_dev)}
    for name, share in {**SHARES, **FLICKER}.items():
        plot[name] = np.sqrt(share * n_dev)
    # parts that are already in a total and must not count twice
    plot["onoise.m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8.id"] = plot["onoise.m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8"]
    plot["onoise_r.xdut.xcore.x8.x0.rbody_1overf"] = plot["onoise_r.xdut.xcore.x8.x0.rbody"] / 2
    plot["onoise_r.xdut.xtia_i.xrf_p.rbody_thermal"] = plot["onoise_r.xdut.xtia_i.xrf_p.rbody"]
    return plot


def write_summaries(path, n_dev, plots=None):
    plots = [summary(value) for value in n_dev] if plots is None else plots
    with open(path, "w") as handle:
        for plot in plots:
            names = ["frequency"] + list(plot)
            handle.write("Title: noise\nPlotname: Noise Spectral Density Curves\nFlags: real\n")
            handle.write(f"No. Variables: {len(names)}\nNo. Points: 1\nVariables:\n")
            for index, name in enumerate(names):
                handle.write(f"\t{index}\t{name}\tvoltage-density\n")
            handle.write(f"Values:\n 0\t1.0e+07\n")
            for name in names[1:]:
                handle.write(f"\t{plot[name]:.12e}\n")


# The run folder's deck as signoff writes it: kit models by absolute path, the library cells in
# cells.spice and the levels above inline.
RUN_DECK = """* run at tt, 1.8 V, 27 C
.include /nonexistent/sky130A/libs.tech/combined/continuous/models_fet.spice
.temp 27
.include cells.spice
.subckt woomix rf vdd vss
xcore rfp rfn lo0b lo45b lo180b lo225b sum_ip sum_in sum_qp sum_qn vbpair vbp_i vbp_q vdd vss mixer_core
.ends
"""


def write_netlist(folder, core=None):
    core = (CASES / "mixer_core_extracted.spice").read_text() if core is None else core
    (folder / "run.sp").write_text(RUN_DECK)
    (folder / "cells.spice").write_text(core)


def write_run(folder, g_emf, n_dev, **phases):
    write_tone(folder / "noise_tone.txt", g_emf)
    write(folder / "noise_phases.txt", phase_record(n_dev, **phases), PHASE_HEADER)
    write_summaries(folder / "noise_devices.raw", n_dev)
    write_netlist(folder)


def run_post(folder, temp_c="27"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.pop("SIGNOFF_TEMP", None)
    if temp_c is not None:
        env["SIGNOFF_TEMP"] = temp_c
    result = subprocess.run(
        [sys.executable, "-m", "woomix.post", "noise"], cwd=ROOT, env=env, capture_output=True, text=True
    )
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


# known answers

@pytest.mark.parametrize("temp_c", [27.0, 85.0])
def test_nf_from_tone_and_phases(tmp_path, temp_c):
    g_emf = 4.0
    n_dev = np.full(32, 100.0 * source_noise(g_emf))
    write_run(tmp_path, g_emf, n_dev)

    result, figures = run_post(tmp_path, str(temp_c))

    assert result.returncode == 0, result.stderr
    expected = 10 * np.log10(1 + (temp_c + 273.15) / 290 + 100)
    assert figures["nf_dsb_db"] == pytest.approx(expected, abs=0.01)
    assert figures["g_emf"] == pytest.approx(g_emf, rel=1e-3)
    assert figures["n_dev_v2_per_hz"] == pytest.approx(n_dev[0], rel=1e-9)
    assert figures["phases_averaged"] == 32


def test_nf_follows_the_gain_squared(tmp_path):
    # the same device noise over half the gain is four times the source-referred noise
    n_dev = np.full(32, 100.0 * source_noise(4.0))
    write_run(tmp_path, 2.0, n_dev)

    result, figures = run_post(tmp_path)

    assert result.returncode == 0, result.stderr
    assert figures["nf_dsb_db"] == pytest.approx(10 * np.log10(1 + 300.15 / 290 + 400), abs=0.01)


def test_nf_from_the_phases_ngspice_wrote(tmp_path):
    # phases from the deck at tt, with a tone of known gain
    shutil.copy(CASES / "noise_phases_tt.txt", tmp_path / "noise_phases.txt")
    write_tone(tmp_path / "noise_tone.txt", 5.0)
    phases = np.loadtxt(CASES / "noise_phases_tt.txt", skiprows=1)[:, 1]
    write_summaries(tmp_path / "noise_devices.raw", phases)
    write_netlist(tmp_path)
    n_dev = phases.mean()

    result, figures = run_post(tmp_path)

    assert result.returncode == 0, result.stderr
    expected = 10 * np.log10(1 + 300.15 / 290 + n_dev / source_noise(5.0))
    assert figures["nf_dsb_db"] == pytest.approx(expected, abs=0.01)
    assert figures["phases_averaged"] == 32


def test_breakdown_by_device_group(tmp_path):
    # unequal phases, so that a share taken from one phase or a plain mean of shares would differ
    n_dev = np.linspace(20.0, 180.0, 32) * source_noise(4.0)
    write_run(tmp_path, 4.0, n_dev)

    result, figures = run_post(tmp_path)

    assert result.returncode == 0, result.stderr
    for group, share in EXPECTED_PCT.items():
        assert figures[f"noise_{group}_pct"] == pytest.approx(share, abs=1e-3), group
    assert "note:" not in result.stderr


def test_breakdown_on_the_schematic_core(tmp_path):
    # the same shares under the schematic's instance names, with the schematic core in the run folder
    names = {"x2": "xgp_i", "x3": "xgn_i", "x5": "xpap_i", "x14": "xpan_i", "x23": "xbp_i", "x8.x0": "xrdn_q"}
    n_dev = np.linspace(20.0, 180.0, 32) * source_noise(4.0)
    plots = []
    for value in n_dev:
        plot = {}
        for name, density in summary(value).items():
            for extracted, schematic in names.items():
                name = name.replace(f".xcore.{extracted}.", f".xcore.{schematic}.")
            plot[name] = density
        plots.append(plot)
    write_run(tmp_path, 4.0, n_dev)
    write_summaries(tmp_path / "noise_devices.raw", n_dev, plots)
    write_netlist(tmp_path, (ROOT / "circuits" / "mixer_core.spice").read_text())

    result, figures = run_post(tmp_path)

    assert result.returncode == 0, result.stderr
    for group, share in EXPECTED_PCT.items():
        assert figures[f"noise_{group}_pct"] == pytest.approx(share, abs=1e-3), group


def test_unclassified_core_device_is_other_with_a_note(tmp_path):
    # a pair-sized device whose gate sits on a net that no rule knows
    n_dev = np.full(32, 100.0 * source_noise(4.0))
    plots = []
    for value in n_dev:
        plot = summary(value)
        plot["onoise.m.xdut.xcore.x5.msky130_fd_pr__nfet_01v8"] = np.sqrt(0.115 * value)
        plot["onoise.m.xdut.xcore.x400.msky130_fd_pr__nfet_01v8"] = np.sqrt(0.005 * value)
        plots.append(plot)
    write_run(tmp_path, 4.0, n_dev)
    write_summaries(tmp_path / "noise_devices.raw", n_dev, plots)
    core = (CASES / "mixer_core_extracted.spice").read_text()
    core = core.replace(".ends", "X400 xp_i lo_stray sum_ip vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.2\n.ends", 1)
    write_netlist(tmp_path, core)

    result, figures = run_post(tmp_path)

    assert result.returncode == 0, result.stderr
    assert "note: core device xdut.xcore.x400 fits no noise group" in result.stderr
    assert figures["noise_other_pct"] == pytest.approx(1.0, abs=1e-3)
    assert figures["noise_pair_channel_pct"] == pytest.approx(13.5, abs=1e-3)


def test_breakdown_weights_loud_phases(tmp_path):
    # the transconductors own every loud phase and the pairs every quiet one
    n_dev = np.tile([3.0, 1.0], 16) * source_noise(4.0)
    plots = []
    for value in n_dev:
        name = "x2" if value > 2 * source_noise(4.0) else "x5"
        plots.append({"onoise_spectrum": np.sqrt(value),
                      f"onoise.m.xdut.xcore.{name}.msky130_fd_pr__nfet_01v8": np.sqrt(value)})
    write_run(tmp_path, 4.0, n_dev)
    write_summaries(tmp_path / "noise_devices.raw", n_dev, plots)

    result, figures = run_post(tmp_path)

    assert result.returncode == 0, result.stderr
    assert figures["noise_transconductor_channel_pct"] == pytest.approx(75.0)
    assert figures["noise_pair_channel_pct"] == pytest.approx(25.0)


@pytest.mark.parametrize("path, group", [
    ("xdut.xcore.xgn_q", "transconductor_channel"),
    ("xdut.xcore.xpbp_i", "pair_channel"),
    ("xdut.xcore.xbn_q", "bleeder"),
    ("xdut.xcore.xrdp_i.rbody", "bleeder"),
    ("xdut.xcore.xna_i", "other"),
    ("xdut.xcore.xpa_i", "other"),
    ("xdut.xcore.xrba_q.rbody", "other"),
    ("xdut.xtia_q.xota.xm2", "ota"),
    ("xdut.xtia_i.xrf_n.rhead", "r_f"),
    ("xdut.xtia_i.xra_p.rbody", "other"),
    ("xdut.xbal.xrtp.rbody", "balun"),
    ("xdut.xdac_q.xs3p", "dac"),
    ("rrf", "other"),
])
def test_noise_groups(path, group):
    unknown = set()
    assert measure.noise_group(path, unknown=unknown) == group
    assert not unknown


@pytest.mark.parametrize("path, group", [
    ("xdut.xcore.x2", "transconductor_channel"),
    ("xdut.xcore.x20", "transconductor_channel"),
    ("xdut.xcore.x5", "pair_channel"),
    ("xdut.xcore.x74", "pair_channel"),
    ("xdut.xcore.x23", "bleeder"),
    ("xdut.xcore.x16", "bleeder"),
    ("xdut.xcore.x8.x0.rbody", "bleeder"),
    ("xdut.xcore.x0", "other"),
    ("xdut.xcore.x78.x0.rbody", "other"),
    ("xdut.xcore.x182", "other"),
])
def test_noise_groups_of_extracted_fingers(path, group):
    core = measure.core_devices((CASES / "mixer_core_extracted.spice").read_text())
    unknown = set()
    assert measure.noise_group(path, core=core, unknown=unknown) == group
    assert not unknown
    assert measure.noise_group(path, flicker=True, core=core) == group.replace("channel", "flicker")


def test_schematic_core_classifies_by_nets_as_by_names():
    core = measure.core_devices((ROOT / "circuits" / "mixer_core.spice").read_text())
    assert None not in core.values()
    for device in core:
        path = f"xdut.xcore.{device}"
        assert measure.noise_group(path, core=core) == measure.noise_group(path), device


@pytest.mark.parametrize("path, core", [
    ("xdut.xcore.x7", None),
    ("xdut.xcore.x999", {"x2": "transconductor"}),
    ("xdut.xcore.xgp_i", {"x2": "transconductor"}),
    ("xdut.xcore", None),
])
def test_core_device_that_fits_no_group_is_reported(path, core):
    unknown = set()
    assert measure.noise_group(path, core=core, unknown=unknown) == "other"
    assert unknown == {path}


@pytest.mark.parametrize("text", [
    "",
    ".subckt balun rf rfp rfn vbrf vss\n.ends\n",
    ".subckt mixer_core rfp rfn vss\nX0 a rfp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5\n",
    ".subckt mixer_core rfp rfn vss\n.ends\n",
    ".subckt mixer_core rfp vss\nX0 a b\n.ends\n",
])
def test_unreadable_core_netlist_fails(text):
    with pytest.raises(MeasureError):
        measure.core_devices(text)


# averages and worst values over the phases

@pytest.mark.parametrize("order", [1, -1])
def test_phase_average_of_unequal_values(tmp_path, order):
    g_emf = 4.0
    n_dev = np.linspace(50.0, 150.0, 32)[::order] * source_noise(g_emf)
    x_errors = np.zeros((32, 2))
    x_errors[0 if order > 0 else 31, 1] = -111.0
    x_errors[5, 0] = 60.0
    write_run(tmp_path, g_emf, n_dev, x_errors=x_errors)

    result, figures = run_post(tmp_path)

    assert result.returncode == 0, result.stderr
    assert figures["nf_dsb_db"] == pytest.approx(10 * np.log10(1 + 300.15 / 290 + 100), abs=0.01)
    assert figures["frozen_x_error_max_mv"] == pytest.approx(111.0)
    assert figures["frozen_sum_error_max_mv"] == pytest.approx(20.0)


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0, 6.0], [6.0, 2.0, 3.0, 1.0]])
def test_phase_mean(values):
    t = 1e-9 + np.arange(4) * T_LO_HALF / 4

    assert measure.phase_mean(t, values, T_LO_HALF, minimum=4) == pytest.approx(3.0)


def test_phase_mean_rejects_uneven_or_short_sets():
    t = np.arange(32) * T_LO_HALF / 32
    with pytest.raises(MeasureError):
        measure.phase_mean(t[:31], np.ones(31), T_LO_HALF)
    with pytest.raises(MeasureError):
        measure.phase_mean(np.delete(np.arange(33) * T_LO_HALF / 32, 7), np.ones(32), T_LO_HALF)
    with pytest.raises(MeasureError):
        measure.phase_mean(t / 2, np.ones(32), T_LO_HALF)
    with pytest.raises(MeasureError):
        measure.phase_mean(t, np.append(np.ones(31), np.nan), T_LO_HALF)


# missing or garbled input

def test_post_fails_without_files(tmp_path):
    result, _ = run_post(tmp_path)
    assert result.returncode == 1
    assert "no such file" in result.stderr

    write_tone(tmp_path / "noise_tone.txt", 4.0)
    result, _ = run_post(tmp_path)
    assert result.returncode == 1
    assert "noise_phases.txt" in result.stderr


@pytest.mark.parametrize("temp_c", [None, "", "hot"])
def test_post_fails_without_corner_temperature(tmp_path, temp_c):
    write_run(tmp_path, 4.0, np.full(32, 1e-15))

    result, figures = run_post(tmp_path, temp_c)

    assert result.returncode == 1
    assert "nf_dsb_db" not in figures


def garble(folder, how):
    tone = folder / "noise_tone.txt"
    phases = folder / "noise_phases.txt"
    if how == "nan":
        phases.write_text(phases.read_text().replace("1.0000000000e-03", "nan", 1))
    elif how == "text":
        lines = phases.read_text().splitlines()
        lines[10] = "phase noise did not converge"
        phases.write_text("\n".join(lines) + "\n")
    elif how == "ragged":
        lines = phases.read_text().splitlines()
        lines[3] = " ".join(lines[3].split()[:-1])
        phases.write_text("\n".join(lines) + "\n")
    elif how == "column":
        phases.write_text(phases.read_text().replace("error_xq", "error_x", 1))
    elif how == "short":
        lines = phases.read_text().splitlines()
        phases.write_text("\n".join(lines[:-1]) + "\n")
    elif how == "missing_phase":
        data = np.loadtxt(phases, skiprows=1)
        step = data[1, 0] - data[0, 0]
        extra = data[-1].copy()
        extra[0] += step
        write(phases, np.vstack([np.delete(data, 9, axis=0), extra]), PHASE_HEADER)
    elif how == "zero_noise":
        data = np.loadtxt(phases, skiprows=1)
        data[4, 1] = 0.0
        write(phases, data, PHASE_HEADER)
    elif how == "gate_missed":
        data = np.loadtxt(phases, skiprows=1)
        data[12, 6] = -3.0
        write(phases, data, PHASE_HEADER)
    elif how == "emf":
        data = np.loadtxt(tone, skiprows=1)
        data[100:, 3] *= 2
        write(tone, data, "time if_ip if_in emf")
    elif how == "short_tone":
        data = np.loadtxt(tone, skiprows=1)
        write(tone, data[: len(data) // 2], "time if_ip if_in emf")
    elif how == "tone_column":
        tone.write_text(tone.read_text().replace("if_in", "if_qn", 1))


def garble_summaries(folder, how):
    raw = folder / "noise_devices.raw"
    n_dev = np.loadtxt(folder / "noise_phases.txt", skiprows=1)[:, 1]
    if how == "missing":
        raw.unlink()
    elif how == "fewer":
        write_summaries(raw, n_dev[:-1])
    elif how == "other_run":
        write_summaries(raw, 1.5 * n_dev)
    elif how == "device_missing":
        plots = [summary(value) for value in n_dev]
        del plots[7]["onoise.m.xdut.xcore.x5.msky130_fd_pr__nfet_01v8"]
        write_summaries(raw, n_dev, plots)
    elif how == "cut":
        lines = raw.read_text().splitlines()
        raw.write_text("\n".join(lines[:-3]) + "\n")
    elif how == "text":
        raw.write_text(raw.read_text().replace("Values:\n 0\t1.0e+07\n\t", "Values:\n 0\t1.0e+07\n\tfailed ", 1))
    elif how == "no_deck":
        (folder / "run.sp").unlink()
    elif how == "no_cells":
        (folder / "cells.spice").unlink()
    elif how == "no_core":
        (folder / "cells.spice").write_text((ROOT / "circuits" / "balun.spice").read_text())


@pytest.mark.parametrize("spoil, how",
                         [(garble_summaries, how) for how in ("missing", "fewer", "other_run", "device_missing", "cut", "text",
                                                                "no_deck", "no_cells", "no_core")]
                         + [(garble, how) for how in ("nan", "text", "ragged", "column", "short", "missing_phase", "zero_noise",
                                                      "gate_missed", "emf", "short_tone", "tone_column")])
def test_post_fails_on_garbled_input(tmp_path, spoil, how):
    write_run(tmp_path, 4.0, np.full(32, 1e-15))
    spoil(tmp_path, how)

    result, figures = run_post(tmp_path)

    assert result.returncode == 1, result.stdout
    assert "nf_dsb_db" not in figures
    assert result.stderr.startswith("woomix.post noise:")
