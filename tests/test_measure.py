"""Tests of the woomix measurement code and bench post steps on synthetic signals."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from woomix import measure, post  # noqa: E402
from woomix.measure import MeasureError  # noqa: E402

F_RF = 2.44e9
F_LO = 2.43e9
F_IF = 10e6


def uneven_time(stop, step, seed=7):
    """Time points like a transient's, with steps between half and one and a half of step."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, size=int(2 * stop / step)) * step
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < stop]
    return np.append(t, stop)


def cosine(t, amplitude, f, phase_deg=0.0):
    return amplitude * np.cos(2 * np.pi * f * t + np.radians(phase_deg))


# tone

def test_tone_amplitude_and_phase_on_uneven_steps():
    t = uneven_time(300e-9, 20e-12)
    v = 0.7 + cosine(t, 0.25, F_IF, 37.0) + cosine(t, 0.4, F_LO) + cosine(t, 0.05, 3 * F_IF, -80.0)

    amplitude, phase = measure.tone(t, v, F_IF)

    assert amplitude == pytest.approx(0.25, rel=1e-3)
    assert phase == pytest.approx(37.0, abs=0.05)


def test_tone_at_rf_within_the_same_record():
    t = uneven_time(100e-9, 4e-12)
    v = cosine(t, 0.1, F_RF, -120.0) + cosine(t, 0.3, F_LO, 15.0)

    amplitude, phase = measure.tone(t, v, F_RF)

    assert amplitude == pytest.approx(0.1, rel=1e-3)
    assert phase == pytest.approx(-120.0, abs=0.2)


def test_tone_takes_the_last_whole_periods_by_default():
    # a step at 40 ns lies outside the last two whole periods of a 250 ns record
    t = uneven_time(250e-9, 50e-12)
    v = cosine(t, 0.2, F_IF) + np.where(t < 40e-9, 1.0, 0.0)

    amplitude, _ = measure.tone(t, v, F_IF)

    assert amplitude == pytest.approx(0.2, rel=1e-3)


def test_tone_in_a_given_window():
    t = uneven_time(300e-9, 50e-12)
    v = np.where(t < 100e-9, cosine(t, 0.5, F_IF), cosine(t, 0.1, F_IF, 90.0))

    early = measure.tone(t, v, F_IF, start=0.0, periods=1)
    late = measure.tone(t, v, F_IF, start=150e-9, periods=1)

    assert early[0] == pytest.approx(0.5, rel=1e-3)
    assert early[1] == pytest.approx(0.0, abs=0.1)
    assert late[0] == pytest.approx(0.1, rel=1e-3)
    assert late[1] == pytest.approx(90.0, abs=0.1)


def test_tone_rejects_bad_records():
    t = uneven_time(200e-9, 100e-12)
    v = cosine(t, 0.1, F_IF)

    with pytest.raises(MeasureError, match="whole period"):
        measure.tone(t[t < 90e-9], v[t < 90e-9], F_IF)
    with pytest.raises(MeasureError, match="whole period"):
        measure.tone(t, v, F_IF, start=150e-9, periods=1)
    with pytest.raises(MeasureError, match="NaN"):
        measure.tone(t, np.where(t > 50e-9, np.nan, v), F_IF)
    with pytest.raises(MeasureError, match="increasing"):
        measure.tone(t[::-1], v, F_IF)
    with pytest.raises(MeasureError, match="shapes"):
        measure.tone(t, v[:-1], F_IF)
    with pytest.raises(MeasureError, match="points"):
        measure.tone(t[:3], v[:3], F_IF)
    with pytest.raises(MeasureError, match="positive"):
        measure.tone(t, v, 0.0)


# gain and phase

def test_gain_is_differential_if_over_rf_port():
    t = uneven_time(100e-9, 4e-12)
    rf = cosine(t, 0.1, F_RF)
    if_p = 0.9 + cosine(t, 0.25, F_IF, 10.0) + cosine(t, 0.02, F_LO)
    if_n = 0.9 - cosine(t, 0.25, F_IF, 10.0) + cosine(t, 0.02, F_LO)

    # 0.5 V differential over 0.1 V at the port
    assert measure.gain_db(t, rf, if_p, if_n, F_RF, F_IF) == pytest.approx(20 * np.log10(5.0), abs=0.01)


@pytest.mark.parametrize(
    "phase_i, phase_q, error",
    [
        (0.0, 90.0, 0.0),
        (0.0, -90.0, 0.0),
        (10.0, -83.0, 3.0),
        (-83.0, 10.0, 3.0),
        (10.0, -77.5, 2.5),
        (-170.0, 97.0, 3.0),
        (97.0, -170.0, 3.0),
        (175.0, -92.0, 3.0),
        (0.0, 0.0, 90.0),
    ],
)
def test_iq_phase_error(phase_i, phase_q, error):
    assert measure.iq_phase_error_deg(phase_i, phase_q) == pytest.approx(error, abs=1e-9)


# worst of paths

@pytest.mark.parametrize("values", [[-5.0, 3.0], [3.0, -5.0], [5.0, -3.0], [-3.0, 5.0]])
def test_worst_abs_takes_magnitudes_first(values):
    assert measure.worst_abs(values) == 5.0


@pytest.mark.parametrize("values", [[12.5, 14.0], [14.0, 12.5]])
def test_lowest_gain(values):
    assert measure.lowest(values) == 12.5


@pytest.mark.parametrize("pick", [measure.worst_abs, measure.lowest])
def test_worst_rejects_empty_or_nan(pick):
    with pytest.raises(MeasureError):
        pick([])
    with pytest.raises(MeasureError):
        pick([1.0, np.nan])


@pytest.mark.parametrize("small, large", [(20.0, 19.3), (19.3, 20.0)])
def test_gain_change_is_a_magnitude(small, large):
    assert measure.gain_change_db(small, large) == pytest.approx(0.7)


# cubic signals

A1 = 4.0


def cubic(x, a3):
    return A1 * x + a3 * x**3


def iip3_amplitude(a3):
    return np.sqrt(4.0 / 3.0 * abs(A1 / a3))


def compression_db(a3, amplitude):
    return 20 * np.log10(1 + 0.75 * (a3 / A1) * amplitude**2)


def test_iip3_formula():
    assert measure.iip3_dbm(-30.0, -10.0, -70.0) == pytest.approx(0.0)
    assert measure.iip3_dbm(-40.0, -25.0, -85.0) == pytest.approx(-10.0)


def test_dbm_of_a_sine_in_50_ohm():
    # 1 mW in 50 ohm is 0.3162 V peak
    assert measure.dbm(np.sqrt(0.1)) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("f1, f2, stop", [(10e6, 11e6, 2e-6), (10.3e6, 11.2e6, 1.37e-6)])
@pytest.mark.parametrize("a3", [-0.5, 0.5, -0.05])
def test_two_tone_iip3_of_a_cubic(a3, f1, f2, stop):
    amplitude = iip3_amplitude(a3) / 30
    t = uneven_time(stop, 0.2e-9)
    x = cosine(t, amplitude, f1) + cosine(t, amplitude, f2, 30.0)

    result = measure.two_tone_iip3_dbm(t, cubic(x, a3), f1, f2, measure.dbm(amplitude))

    # exact for the tones given, then the small-signal intercept within the fundamental's own compression
    fundamental = A1 * amplitude + 9 / 4 * a3 * amplitude**3
    im3 = 0.75 * abs(a3) * amplitude**3
    assert result == pytest.approx(measure.dbm(amplitude) + 10 * np.log10(fundamental / im3), abs=0.002)
    assert result == pytest.approx(measure.dbm(iip3_amplitude(a3)), abs=0.02)


def test_two_tone_rejects_bad_records():
    t = uneven_time(2e-6, 1e-9)
    x = cosine(t, 0.1, 10e6) + cosine(t, 0.1, 11e6)
    with pytest.raises(MeasureError, match="order"):
        measure.two_tone_iip3_dbm(t, cubic(x, -0.5), 11e6, 10e6, -30.0)

    # shorter than one period of the 1 MHz spacing
    with pytest.raises(MeasureError, match="no whole period"):
        measure.two_tone_iip3_dbm(t[t < 0.9e-6], cubic(x, -0.5)[t < 0.9e-6], 10e6, 11e6, -30.0)

    # 10.1 and 15.1 MHz put 2f1-f2 100 kHz from f2-f1, which 2 us cannot resolve
    x = cosine(t, 0.1, 10.1e6) + cosine(t, 0.1, 15.1e6)
    with pytest.raises(MeasureError, match="resolve"):
        measure.two_tone_iip3_dbm(t, cubic(x, -0.5), 10.1e6, 15.1e6, -30.0)

    # at f1 = 2 (f2 - f1) each IM3 product lies on a second-order one
    x = cosine(t, 0.1, 10e6) + cosine(t, 0.1, 15e6)
    with pytest.raises(MeasureError, match="falls on"):
        measure.two_tone_iip3_dbm(t, cubic(x, -0.5), 10e6, 15e6, -30.0)

    # a linear output has no IM3, and a silent one no fundamental
    t = np.linspace(0.0, 2e-6, 20001)
    x = cosine(t, 0.1, 10e6) + cosine(t, 0.1, 11e6)
    with pytest.raises(MeasureError, match="no component at 9e"):
        measure.two_tone_iip3_dbm(t, A1 * x, 10e6, 11e6, -30.0)
    with pytest.raises(MeasureError, match="no component at 1e"):
        measure.two_tone_iip3_dbm(t, 0 * x, 10e6, 11e6, -30.0)


@pytest.mark.parametrize("a3", [-0.5, 0.2])
def test_compression_of_a_cubic(a3):
    t = uneven_time(200e-9, 0.2e-9)
    small, large = 0.01, 1.0
    gains = [measure.db20(measure.tone(t, cubic(cosine(t, a, F_IF), a3), F_IF)[0] / a) for a in (small, large)]

    expected = abs(compression_db(a3, large) - compression_db(a3, small))
    assert measure.gain_change_db(*gains) == pytest.approx(expected, abs=0.002)
    assert gains[0] == pytest.approx(20 * np.log10(A1), abs=0.002)


# noise figure

def source_noise(g_emf):
    return 2 * abs(g_emf) ** 2 * 4 * 1.380649e-23 * 290 * 50


def test_nf_dsb_averages_over_phases():
    g_emf = 5.0
    n_dev = np.array([4.0, 12.0]) * source_noise(g_emf)

    # F = 1 + 1 + 8 at T = T0
    assert measure.nf_dsb_db(n_dev, g_emf, 290.0) == pytest.approx(10.0, abs=1e-9)


def test_nf_dsb_termination_term_follows_temperature():
    g_emf = 2.0 + 1.0j
    n_dev = 3.0 * source_noise(g_emf)

    assert measure.nf_dsb_db(n_dev, g_emf, 358.15) == pytest.approx(10 * np.log10(4.0 + 358.15 / 290), abs=1e-9)


def test_nf_dsb_rejects_bad_input():
    with pytest.raises(MeasureError):
        measure.nf_dsb_db([], 5.0, 290.0)
    with pytest.raises(MeasureError):
        measure.nf_dsb_db([1e-15, np.nan], 5.0, 290.0)
    with pytest.raises(MeasureError):
        measure.nf_dsb_db([-1e-15], 5.0, 290.0)
    with pytest.raises(MeasureError):
        measure.nf_dsb_db([1e-15], 0.0, 290.0)


# bench post steps

HEADER = "time v(rf) v(if_ip) v(if_in) v(if_qp) v(if_qn) v(done) v(strobe)"


def tone_record(rf_amplitude, gains, phases, ratios=(0.0, 0.0), f_rf=F_RF, f_if=F_IF):
    """RF tone and both IF outputs, each path the fundamental of a cubic with a3/a1 = ratio."""
    t = uneven_time(100e-9, 4e-12)
    columns = [t, cosine(t, rf_amplitude, f_rf)]
    for gain, phase, ratio in zip(gains, phases, ratios):
        amplitude = rf_amplitude * gain * (1 + 0.75 * ratio * rf_amplitude**2)
        half = cosine(t, amplitude / 2, f_if, phase)
        columns += [0.9 + half + cosine(t, 0.01, F_LO), 0.9 - half + cosine(t, 0.01, F_LO)]
    columns.append(np.full_like(t, 1.8))
    columns.append(np.where((t > 50e-9) & (t < 70e-9), 1.8, 0.0))
    return np.column_stack(columns)


def write_record(path, data, header=HEADER, f_rf=F_RF, f_lo=F_LO / 2, emf=None):
    """A record and the tone file that the deck prints beside it, the EMF twice the port tone."""
    np.savetxt(path, data, header=header, comments="", fmt="%.12e")
    if emf is None:
        emf = 2 * measure.tone(data[:, 0], data[:, 1], f_rf)[0]
    write_tones(path, f_rf, f_lo, emf)


def write_tones(record, f_rf, f_lo, emf):
    Path(record).with_suffix(".tone").write_text(f"frf = {f_rf:.12e}\nflo = {f_lo:.12e}\nvemf = {emf:.12e}\n")


def run_post(bench, folder, *options):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run(
        [sys.executable, "-m", "woomix.post", bench, *options], cwd=ROOT, env=env, capture_output=True, text=True
    )
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


@pytest.mark.parametrize("gain_i, gain_q", [(4.0, 5.0), (5.0, 4.0)])
@pytest.mark.parametrize("phase_i, phase_q", [(20.0, -72.0), (-72.0, 20.0), (20.0, 112.0)])
def test_post_system(tmp_path, gain_i, gain_q, phase_i, phase_q):
    write_record(tmp_path / "system_tone.txt", tone_record(0.01, (gain_i, gain_q), (phase_i, phase_q)))

    result, figures = run_post("system", tmp_path)

    assert result.returncode == 0, result.stderr
    assert figures["gain_db"] == pytest.approx(20 * np.log10(4.0), abs=0.01)
    assert figures["gain_i_db"] == pytest.approx(20 * np.log10(gain_i), abs=0.01)
    assert figures["gain_q_db"] == pytest.approx(20 * np.log10(gain_q), abs=0.01)
    assert figures["phase_error_deg"] == pytest.approx(2.0, abs=0.05)
    assert "first_cycle_drift_mv" in figures


def test_post_system_measures_only_after_start(tmp_path):
    data = tone_record(0.01, (4.0, 5.0), (20.0, -72.0))

    # a search transient ahead of the window would move both gains
    data[:, 0] += 400e-9
    early = data.copy()
    early[:, 0] -= 100e-9
    early[:, 2] += 0.3
    early[:, 6] = 0.0
    write_record(tmp_path / "system_tone.txt", np.vstack([early[:-1], data]))

    result, figures = run_post("system", tmp_path, "--from", "400e-9")

    assert result.returncode == 0, result.stderr
    assert figures["gain_i_db"] == pytest.approx(20 * np.log10(4.0), abs=0.01)
    assert figures["gain_q_db"] == pytest.approx(20 * np.log10(5.0), abs=0.01)


def test_post_system_fails_when_done_is_low(tmp_path):
    data = tone_record(0.01, (4.0, 4.0), (0.0, 90.0))
    data[: len(data) // 2, 6] = 0.0
    write_record(tmp_path / "system_tone.txt", data)

    result, figures = run_post("system", tmp_path)

    assert result.returncode != 0 and "done" in result.stderr
    assert not figures


@pytest.mark.parametrize("ratio_i, ratio_q", [(-12.0, -5.0), (-5.0, -12.0), (5.0, -12.0), (-12.0, 5.0)])
def test_post_compression(tmp_path, ratio_i, ratio_q):
    small, large = 0.001, 0.1
    for name, amplitude in (("small", small), ("large", large)):
        data = tone_record(amplitude, (6.0, 5.0), (0.0, 90.0), (ratio_i, ratio_q))
        write_record(tmp_path / f"compression_{name}.txt", data)

    result, figures = run_post("compression", tmp_path)

    # expansion by 0.32 dB in one path must not hide compression by 0.82 dB in the other
    changes = [abs(compression_db(ratio * A1, large) - compression_db(ratio * A1, small)) for ratio in (ratio_i, ratio_q)]
    assert result.returncode == 0, result.stderr
    assert figures["gain_db"] == pytest.approx(20 * np.log10(5.0), abs=0.01)
    assert figures["gain_change_i_db"] == pytest.approx(changes[0], abs=0.005)
    assert figures["gain_change_q_db"] == pytest.approx(changes[1], abs=0.005)
    assert figures["gain_change_db"] == pytest.approx(max(changes), abs=0.005)
    assert figures["gain_change_db"] == pytest.approx(0.82, abs=0.01)


def garble(path, how):
    lines = path.read_text().splitlines()
    if how == "missing column":
        lines = [" ".join(line.split()[:-1]) for line in lines]
    elif how == "nan":
        lines[500] = " ".join(["nan"] * 7)
    elif how == "text":
        lines[500] = lines[500].replace("e", "x", 1)
    elif how == "ragged":
        lines[500] = " ".join(lines[500].split()[:4])
    elif how == "short":
        lines = lines[:3]
    elif how == "time order":
        lines[500], lines[501] = lines[501], lines[500]
    elif how == "no header":
        lines = lines[1:]
    elif how == "empty":
        lines = []
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize(
    "how", ["missing column", "nan", "text", "ragged", "short", "time order", "no header", "empty"]
)
def test_post_system_fails_on_garbled_input(tmp_path, how):
    path = tmp_path / "system_tone.txt"
    write_record(path, tone_record(0.01, (4.0, 4.0), (0.0, 90.0)))
    garble(path, how)

    result, figures = run_post("system", tmp_path)

    assert result.returncode != 0
    assert "woomix.post system" in result.stderr
    assert not figures


def test_post_fails_on_missing_files(tmp_path):
    result, _ = run_post("system", tmp_path)
    assert result.returncode != 0 and "no such file" in result.stderr

    write_record(tmp_path / "compression_small.txt", tone_record(0.001, (4.0, 4.0), (0.0, 90.0)))
    result, _ = run_post("compression", tmp_path)
    assert result.returncode != 0 and "compression_large.txt" in result.stderr


def test_post_fails_without_run_folder_or_bench():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(
        [sys.executable, "-m", "woomix.post", "system"], cwd=ROOT, env=env, capture_output=True, text=True
    )
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr

    result, _ = run_post("nonesuch", ROOT)
    assert result.returncode != 0


# tones of the run

# band edges with the LO moved along, and an RF tone giving 11 MHz with the LO at its usual place
EDGES = [(2.402e9, 1.196e9, 10e6), (2.480e9, 1.235e9, 10e6), (2.441e9, 1.215e9, 11e6)]


@pytest.mark.parametrize("f_rf, f_lo, f_if", EDGES)
def test_post_compression_takes_the_run_frequencies(tmp_path, f_rf, f_lo, f_if):
    for name, amplitude in (("small", 0.001), ("large", 0.1)):
        data = tone_record(amplitude, (6.0, 5.0), (0.0, 90.0), (-5.0, -12.0), f_rf=f_rf, f_if=f_if)
        write_record(tmp_path / f"compression_{name}.txt", data, f_rf=f_rf, f_lo=f_lo)

    result, figures = run_post("compression", tmp_path)

    assert result.returncode == 0, result.stderr
    assert figures["gain_db"] == pytest.approx(20 * np.log10(5.0), abs=0.01)
    assert figures["gain_change_q_db"] == pytest.approx(0.82, abs=0.01)


@pytest.mark.parametrize("f_rf, f_lo, f_if", EDGES)
def test_post_system_takes_the_run_frequencies(tmp_path, f_rf, f_lo, f_if):
    data = tone_record(0.01, (4.0, 5.0), (20.0, -72.0), f_rf=f_rf, f_if=f_if)
    write_record(tmp_path / "system_tone.txt", data, f_rf=f_rf, f_lo=f_lo)

    result, figures = run_post("system", tmp_path)

    assert result.returncode == 0, result.stderr
    assert figures["gain_i_db"] == pytest.approx(20 * np.log10(4.0), abs=0.01)
    assert figures["gain_q_db"] == pytest.approx(20 * np.log10(5.0), abs=0.01)
    assert figures["phase_error_deg"] == pytest.approx(2.0, abs=0.05)


@pytest.mark.parametrize("recorded, claimed", [(2.402e9, 2.44e9), (2.44e9, 2.402e9)])
def test_post_fails_when_the_rf_tone_is_absent(tmp_path, recorded, claimed):
    data = tone_record(0.001, (6.0, 5.0), (0.0, 90.0), f_rf=recorded)
    for name in ("small", "large"):
        write_record(tmp_path / f"compression_{name}.txt", data, f_rf=claimed, f_lo=1.215e9, emf=0.002)

    result, figures = run_post("compression", tmp_path)

    assert result.returncode != 0 and "no RF tone" in result.stderr
    assert not figures


def test_post_fails_on_a_silent_port(tmp_path):
    data = tone_record(0.001, (6.0, 5.0), (0.0, 90.0))
    data[:, 1] = 0.0
    write_record(tmp_path / "system_tone.txt", data, emf=0.002)

    result, figures = run_post("system", tmp_path)

    assert result.returncode != 0 and "no RF tone" in result.stderr
    assert not figures


@pytest.mark.parametrize(
    "text",
    [
        None,
        "",
        "frf = 2.44e9\nflo = 1.215e9\n",
        "frf = 2.44e9\nflo = 1.215e9\nvemf = 0.004\nflo = 1.22e9\n",
        "frf = 2.44e9\nflo = 1.215e9\nvemf = four\n",
        "frf = 2.44e9\nflo = 1.215e9\nvemf = -0.004\n",
        "frf = 2.44e9\nflo = 1.215e9\nvemf = nan\n",
        "frf = 2.43e9\nflo = 1.215e9\nvemf = 0.004\n",
        "frf 2.44e9\nflo = 1.215e9\nvemf = 0.004\n",
        "frf = 2.44e9\nflo = 1.215e9\nvemf = 0.004\nprf = -40\n",
    ],
)
def test_post_fails_on_a_missing_or_garbled_tone_file(tmp_path, text):
    path = tmp_path / "system_tone.txt"
    write_record(path, tone_record(0.002, (4.0, 4.0), (0.0, 90.0)))
    tones = path.with_suffix(".tone")
    if text is None:
        tones.unlink()
    else:
        tones.write_text(text)

    result, figures = run_post("system", tmp_path)

    assert result.returncode != 0 and "system_tone.tone" in result.stderr
    assert not figures


# drift in the first search cycle

def search_record(slopes, strobe_at=120e-9):
    """Differential IF ramps of the given slopes (V/s) under LO ripple, strobe high for 20 ns."""
    t = np.arange(0.0, 200e-9, 5e-12)
    columns = [t, np.zeros_like(t)]
    for slope in slopes:
        ripple = cosine(t, 0.02, 2 * F_LO / 2) + cosine(t, 0.005, F_LO / 2)
        columns += [0.9 + slope * t / 2 + ripple, 0.9 - slope * t / 2 - 0.5 * ripple]
    columns.append(np.full_like(t, 1.8))
    columns.append(np.where((t >= strobe_at) & (t < strobe_at + 20e-9), 1.8, 0.0))
    return np.column_stack(columns)


@pytest.mark.parametrize("slope_i, slope_q", [(1e6, -2.5e6), (-2.5e6, 1e6)])
def test_first_cycle_drift_of_a_ramp(slope_i, slope_q):
    data = search_record((slope_i, slope_q))
    names = ("scale", "rf", "if_ip", "if_in", "if_qp", "if_qn", "done", "strobe")
    table = {name: data[:, index] for index, name in enumerate(names)}

    # means over one LO period at each end, so the ramp is seen over 20 ns less that period
    expected = 2.5e6 * (20e-9 - 1 / 1.215e9) * 1000
    assert post.first_cycle_drift_mv(table) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("strobe_at", [5e-9, 300e-9])
def test_first_cycle_drift_needs_a_whole_cycle(strobe_at):
    data = search_record((1e6, 1e6), strobe_at)
    names = ("scale", "rf", "if_ip", "if_in", "if_qp", "if_qn", "done", "strobe")
    table = {name: data[:, index] for index, name in enumerate(names)}
    with pytest.raises(post.PostError):
        post.first_cycle_drift_mv(table)


# settling

def settling_record(tau):
    t = np.linspace(0.0, 3e-6, 3001)
    return t, 1.1 * (1 - np.exp(-t / tau))


def test_settle_time_of_an_exponential():
    t, v = settling_record(100e-9)

    # 1.1 V e^(-t/tau) falls under 10 mV at tau ln(110)
    assert measure.settle_time(t, v, 0.01, 2.7e-6, 1.1, 0.01) == pytest.approx(100e-9 * np.log(110), abs=2e-9)


@pytest.mark.parametrize("level", [0.0, 1.45])
def test_settle_time_fails_for_a_node_away_from_its_target(level):
    # a node stuck at zero or resting on a clamp never leaves its band
    t = np.linspace(0.0, 3e-6, 3001)
    with pytest.raises(MeasureError, match="from its target"):
        measure.settle_time(t, np.full_like(t, level), 0.01, 2.7e-6, 1.1, 0.01)


def test_settle_time_of_a_node_at_its_target_from_the_start():
    t = np.linspace(0.0, 3e-6, 3001)
    assert measure.settle_time(t, np.full_like(t, 1.104), 0.01, 2.7e-6, 1.1, 0.01) == 0.0


@pytest.mark.parametrize("offset", [-0.015, 0.015])
def test_settle_time_holds_the_final_value_to_its_target(offset):
    t, v = settling_record(100e-9)
    with pytest.raises(MeasureError, match="from its target"):
        measure.settle_time(t, v + offset, 0.01, 2.7e-6, 1.1, 0.01)

    # inside the target's tolerance an offset leaves the settling time alone
    settled = measure.settle_time(t, v + offset / 3, 0.01, 2.7e-6, 1.1, 0.01)
    assert settled == pytest.approx(100e-9 * np.log(110), abs=2e-9)


def test_settle_time_fails_when_still_moving():
    t = np.linspace(0.0, 3e-6, 3001)
    with pytest.raises(MeasureError, match="still outside"):
        measure.settle_time(t, 0.1 * t / 1e-6, 0.01, 2.7e-6, 0.285, 0.01)
    with pytest.raises(MeasureError):
        measure.settle_time(t, np.ones_like(t), 0.01, 4e-6, 1.0, 0.01)


@pytest.mark.parametrize("slope", [3e4, -1.5e4])
def test_end_drift_of_a_ramp(slope):
    t = uneven_time(500e-9, 20e-12)
    assert measure.end_drift(t, 0.9 + slope * t, 50e-9, 100e-9) == pytest.approx(slope, rel=1e-6)


def exponential_mean(amplitude, tau, start, stop):
    """Mean of amplitude e^(-t/tau) from start to stop."""
    return amplitude * tau * (np.exp(-start / tau) - np.exp(-stop / tau)) / (stop - start)


def test_end_drift_of_an_exponential_tail():
    t = np.linspace(0.0, 500e-9, 25001)
    v = 1.1 - 0.04 * np.exp(-t / 150e-9)

    late = exponential_mean(0.04, 150e-9, 450e-9, 500e-9)
    early = exponential_mean(0.04, 150e-9, 350e-9, 400e-9)
    assert measure.end_drift(t, v, 50e-9, 100e-9) == pytest.approx((early - late) / 100e-9, rel=1e-4)


def test_end_drift_needs_both_windows():
    t = np.linspace(0.0, 120e-9, 1001)
    with pytest.raises(MeasureError):
        measure.end_drift(t, np.ones_like(t), 50e-9, 100e-9)


# start-up post step

STARTUP_POINT = {"vbn": 0.70, "vbrf": 0.85, "vbpair": 0.54, "vbdac": 0.92}
STARTUP_TARGETS = {"vocm": 0.9, "vsum": 1.1, "vbp_i": 0.55, "vbp_q": 0.55, **STARTUP_POINT,
                   **dict.fromkeys(post.STARTUP_SUMMING, 1.1)}

# LO start, reference current start and record length of each case, as in the deck
STARTUP_RUNS = {"running": (0.0, 1e-12, 400e-9), "late_lo": (200e-9, 1e-12, 500e-9),
                "late_reference": (0.0, 200e-9, 500e-9)}


def write_operating_point(folder, text=None):
    if text is None:
        text = "".join(f"{name} = {value:.10e}\n" for name, value in STARTUP_POINT.items())
    (folder / "startup_op.txt").write_text(text)


def startup_case(folder, case, slow=None, tails=(), levels=None, offsets=None, stop=None, columns=None):
    """One record of the startup deck under LO ripple.

    Every node settles with 10 ns from the latest of supply valid, reference current valid and
    LO start, and the differential I output with 40 ns from 50 mV. slow is (node, tau), tails add
    amplitude e^(-t/tau) to a node as (node, amplitude, tau), levels hold nodes at a voltage and
    offsets move nodes off their targets.
    """
    lo_start, reference_start, length = STARTUP_RUNS[case]
    t = np.arange(0.0, stop or length, 20e-12)
    vdd = np.clip(t / 20e-9, 0.0, 1.0) * 1.8
    iref = 10e-6 * np.clip((t - reference_start) / 20e-9, 0.0, 1.0) + 0.1e-6
    after = np.clip(t - max(20e-9, lo_start, reference_start + 20e-9), 0.0, None)
    ripple = cosine(t, 0.02, F_LO) * (t >= lo_start)

    taus = dict.fromkeys(post.STARTUP_NODES, 10e-9)
    if slow:
        taus[slow[0]] = slow[1]
    nodes = {node: STARTUP_TARGETS[node] * (1 - np.exp(-after / taus[node])) + ripple for node in post.STARTUP_NODES}
    for node, amplitude, tau in tails:
        nodes[node] = nodes[node] + amplitude * np.exp(-after / tau)
    for node, level in (levels or {}).items():
        nodes[node] = np.full_like(t, level)
    for node, offset in (offsets or {}).items():
        nodes[node] = nodes[node] + offset
    nodes["if_ip"] = 0.9 + 0.05 * np.exp(-after / 40e-9) + ripple
    nodes["if_in"] = 0.9 + ripple
    nodes["if_qp"] = nodes["if_qn"] = 0.9 + ripple

    names = {"vdd": "v(vdd)", "lo0": "v(lo0)", "iref": "i(vref)"}
    names.update((node, f"v(xdut.{node})") for node in post.STARTUP_NODES)
    names.update((node, f"v({node})") for node in post.STARTUP_OUTPUTS)
    lo0 = np.where((t >= lo_start) & (np.sin(2 * np.pi * F_LO / 2 * (t - lo_start)) >= 0), vdd, 0.0)
    data = {"vdd": vdd, "lo0": lo0, "iref": iref, **nodes}
    keep = [name for name in names if columns is None or name in columns]
    header = "time " + " ".join(names[name] for name in keep)
    np.savetxt(folder / f"startup_{case}.txt", np.column_stack([t] + [data[name] for name in keep]),
               header=header, comments="", fmt="%.12e")


def startup_run(folder, **changes):
    """All three records and the operating point, with changes = {case: startup_case arguments}."""
    write_operating_point(folder)
    for case in post.STARTUP_CASES:
        startup_case(folder, case, **changes.get(case, {}))


@pytest.mark.parametrize("case", post.STARTUP_CASES)
def test_post_startup_takes_the_slowest_node_of_any_case(tmp_path, case):
    startup_run(tmp_path, **{case: {"slow": ("vbdac", 20e-9)}})

    result, figures = run_post("startup", tmp_path)

    assert result.returncode == 0, result.stderr
    # each case counts from its own reference: 0.92 V e^(-t/20 ns) falls under 10 mV at 20 ns ln(92)
    assert figures["settle_ns"] == pytest.approx(20 * np.log(92), abs=2.0)
    assert f"vbdac ({case})" in result.stderr
    # 50 mV of differential IF falls under one DAC step of 2.4 mV at 40 ns ln(50/2.4)
    assert figures["if_settle_ns"] == pytest.approx(40 * np.log(50 / 2.4), abs=2.0)
    assert figures["reset_release_ns"] == pytest.approx(40 * np.log(50 / 2.4) - 60, abs=2.0)


@pytest.mark.parametrize("case", post.STARTUP_CASES)
@pytest.mark.parametrize("node, level", [("vbdac", 0.0), ("vbn", 0.0), ("sum_ip", 1.45), ("vocm", 0.85)])
def test_post_startup_fails_for_a_node_away_from_its_target(tmp_path, case, node, level):
    startup_run(tmp_path, **{case: {"levels": {node: level}}})

    result, figures = run_post("startup", tmp_path)

    assert result.returncode != 0 and not figures
    assert f"{case}, {node}: final value" in result.stderr


@pytest.mark.parametrize("first, second", [(0.012, -0.008), (-0.008, 0.012)])
def test_post_startup_gives_the_farthest_final_value(tmp_path, first, second):
    offsets = {"sum_qn": first, "vocm": second}
    startup_run(tmp_path, **{case: {"offsets": offsets} for case in post.STARTUP_CASES})

    result, figures = run_post("startup", tmp_path)

    assert result.returncode == 0, result.stderr
    assert figures["target_error_mv"] == pytest.approx(12.0, abs=0.1)


@pytest.mark.parametrize("offset", [0.025, -0.025])
def test_post_startup_fails_for_a_final_value_past_the_target_tolerance(tmp_path, offset):
    startup_run(tmp_path, late_reference={"offsets": {"vbrf": offset}})

    result, _ = run_post("startup", tmp_path)

    assert result.returncode != 0 and "late_reference, vbrf: final value" in result.stderr


def test_post_startup_fails_for_servo_gates_away_from_the_running_case(tmp_path):
    startup_run(tmp_path, late_lo={"levels": {"vbp_q": 0.58}})

    result, _ = run_post("startup", tmp_path)

    assert result.returncode != 0 and "late_lo, vbp_q: final value" in result.stderr


def tail_drift_mv(amplitude, case="running"):
    """Change of amplitude e^(-t/150 ns) between the two end windows of a case's record, in mV."""
    _, reference_start, length = STARTUP_RUNS[case]
    end = length - max(20e-9, reference_start + 20e-9)
    late = exponential_mean(amplitude, 150e-9, end - 50e-9, end)
    early = exponential_mean(amplitude, 150e-9, end - 150e-9, end - 100e-9)
    return 1e3 * abs(late - early)


def test_post_startup_fails_on_a_slow_tail(tmp_path):
    # 40 mV e^(-t/150 ns) lies within the band before the final window, but moves 3.6 mV in 100 ns at the end
    assert tail_drift_mv(0.04) > 2
    startup_run(tmp_path, running={"tails": [("sum_qp", 0.04, 150e-9)]})

    result, figures = run_post("startup", tmp_path)

    assert result.returncode != 0 and not figures
    assert "running, sum_qp: drifts" in result.stderr


@pytest.mark.parametrize("first, second", [(0.01, -0.007), (-0.007, 0.01)])
def test_post_startup_gives_the_steepest_end_drift(tmp_path, first, second):
    tails = [("vbp_i", first, 150e-9), ("sum_in", second, 150e-9)]
    startup_run(tmp_path, late_reference={"tails": tails})

    result, figures = run_post("startup", tmp_path)

    assert result.returncode == 0, result.stderr
    assert figures["end_drift_mv"] == pytest.approx(tail_drift_mv(0.01, "late_reference"), rel=0.02)


def test_post_startup_fails_on_missing_or_short_records(tmp_path):
    startup_run(tmp_path)
    (tmp_path / "startup_late_reference.txt").unlink()
    result, _ = run_post("startup", tmp_path)
    assert result.returncode != 0 and "startup_late_reference.txt" in result.stderr

    startup_case(tmp_path, "late_reference", stop=400e-9)
    result, _ = run_post("startup", tmp_path)
    assert result.returncode != 0 and "ends 180 ns after the reference" in result.stderr

    startup_case(tmp_path, "late_reference", columns=("vdd", "lo0") + post.STARTUP_NODES + post.STARTUP_OUTPUTS)
    result, _ = run_post("startup", tmp_path)
    assert result.returncode != 0 and "i(vref)" in result.stderr

    startup_case(tmp_path, "late_lo", stop=180e-9)
    result, _ = run_post("startup", tmp_path)
    assert result.returncode != 0 and "LO never starts" in result.stderr


@pytest.mark.parametrize(
    "text",
    [None, "", "vbn = 0.7\nvbrf = 0.85\nvbpair = 0.54\n", "vbn = 0.7\nvbrf = 0.85\nvbpair = 0.54\nvbdac = high\n",
     "vbn = 0.7\nvbrf = 0.85\nvbpair = 0.54\nvbdac = 0.92\nvbn = 0.7\n",
     "vbn = 0.7\nvbrf = 0.85\nvbpair = 0.54\nvbdac = nan\n", "vbn 0.7\nvbrf = 0.85\nvbpair = 0.54\nvbdac = 0.92\n"],
)
def test_post_startup_fails_on_a_missing_or_garbled_operating_point(tmp_path, text):
    startup_run(tmp_path)
    if text is None:
        (tmp_path / "startup_op.txt").unlink()
    else:
        write_operating_point(tmp_path, text)

    result, figures = run_post("startup", tmp_path)

    assert result.returncode != 0 and "startup_op.txt" in result.stderr
    assert not figures
