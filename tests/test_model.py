"""Tests of the baseband model, its parameter fit and the two-tone and compression extraction."""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import baseband, fit  # noqa: E402
from model.baseband import ModelError, Parameters, PathParameters  # noqa: E402
from model.fit import FitError, Level  # noqa: E402
from woomix import measure  # noqa: E402

F_IF = 10e6
RATIO_1DB = 10 ** (-1 / 20)


def uneven_time(stop, step, seed=7):
    """Time points like a transient's, with steps between half and one and a half of step."""
    rng = np.random.default_rng(seed)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.5, 1.5, size=int(2 * stop / step)) * step)))
    return np.append(t[t < stop], stop)


def cosine(t, amplitude, f, phase_deg=0.0):
    return amplitude * np.cos(2 * np.pi * f * t + np.radians(phase_deg))


# extraction from cubic signals

A1 = 4.0


@pytest.mark.parametrize("f1, f2, stop", [(10e6, 11e6, 2e-6), (10.3e6, 11.2e6, 1.37e-6)])
@pytest.mark.parametrize("a3", [-0.5, 0.5])
def test_two_tone_extraction_of_a_cubic(f1, f2, stop, a3):
    amplitude = math.sqrt(4 / 3 * abs(A1 / a3)) / 30
    t = uneven_time(stop, 0.2e-9)
    x = cosine(t, amplitude, f1, -50.0) + cosine(t, amplitude, f2, 30.0)

    result = measure.two_tone_iip3_dbm(t, A1 * x + a3 * x**3, f1, f2, measure.dbm(amplitude))

    fundamental = abs(A1 * amplitude + 9 / 4 * a3 * amplitude**3)
    im3 = 3 / 4 * abs(a3) * amplitude**3
    assert result == pytest.approx(measure.dbm(amplitude) + 10 * math.log10(fundamental / im3), abs=0.002)


def test_compression_extraction_of_a_cubic_one_db_down():
    small, large = 0.01, 0.5
    # the fundamental A1 a + 3/4 a3 a^3 of the large tone lies exactly 1 dB below the small one's
    a3 = A1 * (RATIO_1DB - 1) / (0.75 * (large**2 - RATIO_1DB * small**2))
    t = uneven_time(300e-9, 0.1e-9)

    gains = []
    for amplitude in (small, large):
        x = cosine(t, amplitude, F_IF, 40.0)
        gains.append(measure.db20(measure.tone(t, A1 * x + a3 * x**3, F_IF)[0] / amplitude))

    assert measure.gain_change_db(*gains) == pytest.approx(1.0, abs=0.005)


# the model's figures against closed forms

def model_parameters(g1=(2e-3, 2e-3), g3=(-0.012, -0.012), angle=(12.0, -80.0), offset=(3e-3, -5e-3), g5=0.0):
    paths = {path: PathParameters(g1[index], g3[index], g5, angle[index], offset[index])
             for index, path in enumerate(("i", "q"))}
    return Parameters(balun_gain=2.8, rt_ohm=5e3, pole_hz=40e6, paths=paths)


def gate(dbm, params):
    return params.balun_gain * baseband.port_amplitude(dbm)


def z_mag(params, f):
    return params.rt_ohm / math.hypot(1, f / params.pole_hz)


def gc(g1, g3, amplitude):
    return g1 + g3 * amplitude**2


def test_port_amplitude_is_the_inverse_of_dbm():
    assert baseband.port_amplitude(0.0) == pytest.approx(math.sqrt(0.1))
    assert measure.dbm(baseband.port_amplitude(-37.5)) == pytest.approx(-37.5)


@pytest.mark.parametrize("g3", [-0.012, 0.02])
def test_model_gain(g3):
    params = model_parameters(g3=(g3, g3))

    exact = 20 * math.log10(2.8 * abs(gc(2e-3, g3, gate(-40, params))) * z_mag(params, F_IF))
    assert baseband.gain_db(params, "i") == pytest.approx(exact, abs=1e-4)

    # small signal
    assert baseband.gain_db(params, "q", dbm=-70) == pytest.approx(20 * math.log10(2.8 * 2e-3 * z_mag(params, F_IF)),
                                                                    abs=1e-4)


@pytest.mark.parametrize("g3", [-0.012, 0.02])
def test_model_iip3(g3):
    params = model_parameters(g3=(g3, g3))
    a = gate(-40, params)

    # two tones of gate amplitude a give g1 a + 3 g3 a^3 at 10 and 11 MHz and g3 a^3 at 9 and 12 MHz
    tia_slope = 10 * math.log10(z_mag(params, 10e6) * z_mag(params, 11e6) / (z_mag(params, 9e6) * z_mag(params, 12e6)))
    exact = -40 + 10 * math.log10(abs((2e-3 + 3 * g3 * a**2) / (g3 * a**2))) + tia_slope / 2
    assert baseband.iip3_dbm(params, "i") == pytest.approx(exact, abs=1e-4)

    # A_IIP3^2 = |g1 / g3| at the gates
    assert baseband.iip3_dbm(params, "q") == pytest.approx(measure.dbm(math.sqrt(abs(2e-3 / g3)) / 2.8), abs=0.02)


def test_model_gain_change_and_p1db():
    params = model_parameters(g3=(-0.012, -0.03))
    small, large = gate(-40, params), gate(-20, params)

    for path, g3 in (("i", -0.012), ("q", -0.03)):
        change = 20 * math.log10(gc(2e-3, g3, large) / gc(2e-3, g3, small))
        assert baseband.gain_change_db(params, path) == pytest.approx(abs(change), abs=1e-4)

        # G_c(A) = 10^(-1/20) G_c at -40 dBm
        p1db = math.sqrt((RATIO_1DB * gc(2e-3, g3, small) - 2e-3) / g3)
        assert baseband.p1db_dbm(params, path) == pytest.approx(measure.dbm(p1db / 2.8), abs=1e-4)


def test_model_one_db_between_minus_40_and_minus_20_dbm():
    probe = model_parameters()
    small, large = gate(-40, probe), gate(-20, probe)
    g3 = 2e-3 * (RATIO_1DB - 1) / (large**2 - RATIO_1DB * small**2)
    params = model_parameters(g3=(g3, g3))

    assert baseband.gain_change_db(params, "i") == pytest.approx(1.0, abs=0.005)
    assert baseband.p1db_dbm(params, "q") == pytest.approx(-20.0, abs=0.005)


@pytest.mark.parametrize("g3", [0.01, -1e-5])
def test_model_without_p1db_in_range_fails(g3):
    # expansion never falls, and -1e-5 S/V^2 falls 1 dB only near +15 dBm
    with pytest.raises(ModelError, match="does not fall 1 dB"):
        baseband.p1db_dbm(model_parameters(g3=(g3, g3)), "i")


def test_model_sweep_rows():
    params = model_parameters()
    rows = baseband.sweep(params, [-50, -20])

    assert [row[0] for row in rows] == [-50.0, -20.0]
    dbm, if_i, if_q, gain_i, gain_q = rows[1]
    expected = gate(-20, params) * gc(2e-3, -0.012, gate(-20, params)) * z_mag(params, F_IF)
    assert if_i == pytest.approx(expected, rel=1e-5)
    assert if_q == pytest.approx(expected, rel=1e-5)
    assert gain_i == pytest.approx(baseband.gain_db(params, "i", -20), abs=1e-9)
    assert gain_q == pytest.approx(measure.db20(if_q / baseband.port_amplitude(-20)), abs=1e-9)


@pytest.mark.parametrize("offset, angle, worst_mv, error_deg",
                         [((3e-3, -5e-3), (12.0, -80.0), 5.0, 2.0), ((-5e-3, 3e-3), (-80.0, 12.0), 5.0, 2.0),
                          ((7e-3, 1e-3), (0.0, 95.5), 7.0, 5.5)])
def test_model_offset_and_phase_error(offset, angle, worst_mv, error_deg):
    params = model_parameters(offset=offset, angle=angle)
    assert baseband.offset_mv(params) == pytest.approx(worst_mv)
    assert baseband.phase_error_deg(params) == pytest.approx(error_deg)


@pytest.mark.parametrize("worse", ["i", "q"])
def test_summary_takes_the_worse_path(worse):
    better = "q" if worse == "i" else "i"
    g1 = {worse: 1.5e-3, better: 2e-3}
    g3 = {worse: -0.03, better: -0.01}
    offset = {worse: -6e-3, better: 2e-3}
    params = model_parameters(g1=(g1["i"], g1["q"]), g3=(g3["i"], g3["q"]), offset=(offset["i"], offset["q"]))

    figures = baseband.summary(params)

    for worst, each in (("iip3_dbm", "iip3_{}_dbm"), ("gain_db", "gain_{}_db"), ("p1db_dbm", "p1db_{}_dbm")):
        assert figures[each.format(worse)] < figures[each.format(better)] - 0.5
        assert figures[worst] == figures[each.format(worse)]
    assert figures["gain_change_db"] == figures[f"gain_change_{worse}_db"] > figures[f"gain_change_{better}_db"]
    assert figures["offset_mv"] == pytest.approx(6.0)
    assert figures[f"offset_{worse}_mv"] == pytest.approx(-6.0)
    assert figures["phase_error_deg"] == pytest.approx(2.0)


@pytest.mark.parametrize("change", [
    {"balun_gain": 0.0}, {"rt_ohm": -5e3}, {"pole_hz": 0.0}, {"pole_hz": math.inf},
    {"paths": {"i": {"g1_s": 0.0}}}, {"paths": {"q": {"g1_s": -1e-3}}}, {"paths": {"i": {"g3_s_per_v2": math.nan}}},
    {"paths": {"q": {"offset_v": math.inf}}}, {"paths": {"i": {"angle_deg": "12"}}},
])
def test_model_rejects_bad_parameters(change):
    data = model_parameters().to_dict()
    for name, value in change.items():
        if name == "paths":
            for path, entries in value.items():
                data["paths"][path].update(entries)
        else:
            data[name] = value
    with pytest.raises(ModelError):
        Parameters.from_dict(data)


def test_parameters_round_trip_through_json():
    params = model_parameters(g5=0.3)
    assert Parameters.from_dict(json.loads(json.dumps(params.to_dict()))) == params

    data = params.to_dict()
    del data["paths"]["q"]["g5_s_per_v4"]
    with pytest.raises(ModelError, match="exactly"):
        Parameters.from_dict(data)
    with pytest.raises(ModelError, match="exactly"):
        Parameters.from_dict({**params.to_dict(), "paths": {"i": data["paths"]["i"]}})


# the fit from synthetic block records

F_LO = 1.215e9
LO_PERIOD = 1 / F_LO
WINDOW_PERIODS = 4
SETTLE_PERIODS = 1
RF_SAMPLES = 250

TRUE = {
    "balun_gain": 2.8,
    "balun_deg": 35.0,
    "g1": {"i": 2.1e-3, "q": 1.9e-3},
    "g3": {"i": -0.015, "q": -0.02},
    "angle": {"i": 20.0, "q": -72.0},
    "offset_a": {"i": 2e-6, "q": -1e-6},
    "rt_ohm": 5e3,
    "pole_hz": 40e6,
    "tia_offset_v": 3e-3,
}


def schedule(levels_dbm):
    """Level schedule with the RF off first; each level settles for one LO period, then holds windows a and b."""
    levels = []
    for index, name in enumerate(["off"] + [f"{dbm:g} dBm" for dbm in levels_dbm]):
        start = (index * (SETTLE_PERIODS + 2 * WINDOW_PERIODS) + SETTLE_PERIODS) * LO_PERIOD
        middle = start + WINDOW_PERIODS * LO_PERIOD
        levels.append(Level(name, (start, middle), (middle, middle + WINDOW_PERIODS * LO_PERIOD)))
    return levels


def write_core(folder, phase, levels_dbm, g5=0.0, unsteady=None, columns=None, rows=None, stop=None, nan=False):
    """A core record of one RF phase following the block's equations, with leakage and LO ripple.

    unsteady = (level, path) scales that path's conversion by 2% in window a of that level.
    """
    levels = schedule(levels_dbm)
    end = levels[-1].window_b[1] if stop is None else stop
    t = uneven_time(end, LO_PERIOD / 2 / RF_SAMPLES, seed=int(phase) + 1)
    omega = 4 * np.pi * F_LO

    # port amplitude of the level each point lies in, stepped halfway through the level's settling
    index = np.zeros(t.size, dtype=int)
    for number, level in enumerate(levels[1:], start=1):
        index[t >= level.window_a[0] - SETTLE_PERIODS * LO_PERIOD / 2] = number
    amplitudes = np.array([0.0] + [baseband.port_amplitude(dbm) for dbm in levels_dbm])[index]

    # leakage at 2 f_lo that does not follow the RF phase
    port = amplitudes * np.cos(omega * t + np.radians(phase)) + 1e-3 * np.cos(omega * t + np.radians(10.0))
    phase_gate = phase + TRUE["balun_deg"]
    gate_amplitude = TRUE["balun_gain"] * amplitudes
    gate = gate_amplitude * np.cos(omega * t + np.radians(phase_gate)) + 5e-3 * np.cos(omega * t + np.radians(70.0))

    data = {"time": t, "v(rf)": port, "v(rfp)": 0.6 + gate / 2, "v(rfn)": 0.6 - gate / 2}
    for path, (plus, minus) in fit.PATH_CURRENTS.items():
        conversion = TRUE["g1"][path] + TRUE["g3"][path] * gate_amplitude**2 + g5 * gate_amplitude**4
        if unsteady and unsteady[1] == path:
            level = next(level for level in levels if level.name == unsteady[0])
            conversion = np.where((t >= level.window_a[0]) & (t < level.window_a[1]), 1.02, 1.0) * conversion
        signal = np.real(conversion * gate_amplitude * np.exp(1j * np.radians(phase_gate + TRUE["angle"][path])))
        difference = TRUE["offset_a"][path] + signal + 3e-6 * np.cos(omega * t + np.radians(20.0))
        data[plus] = -50e-6 + difference / 2
        data[minus] = -50e-6 - difference / 2

    names = [name for name in data if columns is None or name in columns]
    table = np.column_stack([data[name] for name in names])
    if rows is not None:
        table = table[:rows]
    if nan:
        table[table.shape[0] // 2, -1] = np.nan
    record = folder / f"model_core_{phase}.txt"
    np.savetxt(record, table, fmt="%.12e", header=" ".join(names), comments="")
    return record


def write_tia(folder, z=None, text=None):
    f = np.logspace(3, 10, 281)
    if z is None:
        z = TRUE["rt_ohm"] / (1 + 1j * f / TRUE["pole_hz"])
    record = folder / "tia_zt.txt"
    if text is None:
        np.savetxt(record, np.column_stack([f, z.real, z.imag]), fmt="%.12e", header="frequency zt_re zt_im",
                   comments="")
    else:
        record.write_text(text)
    return record


def core_records(folder, phases, levels_dbm, **options):
    return {phase: write_core(folder, phase, levels_dbm, **options) for phase in phases}


@pytest.mark.parametrize("phases, levels_dbm, g5", [
    ((0, 120, 240), (-40, -24, -18, -12), 0.08),
    ((30, 120, 210, 300), (-40, -20, -14), 0.0),
])
def test_fit_recovers_the_block_parameters(tmp_path, phases, levels_dbm, g5):
    records = core_records(tmp_path, phases, levels_dbm, g5=g5)
    core = fit.core(records, F_LO, schedule(levels_dbm))
    tia = fit.tia(write_tia(tmp_path), TRUE["tia_offset_v"])
    params = fit.parameters(core, tia)

    assert params.balun_gain == pytest.approx(TRUE["balun_gain"], rel=1e-5)
    assert params.rt_ohm == pytest.approx(TRUE["rt_ohm"], rel=1e-6)
    assert params.pole_hz == pytest.approx(TRUE["pole_hz"], rel=1e-6)
    assert tia.error_10mhz_db == pytest.approx(0.0, abs=1e-6)
    for path in ("i", "q"):
        fitted = params.paths[path]
        assert fitted.g1_s == pytest.approx(TRUE["g1"][path], rel=2e-4)
        assert fitted.g3_s_per_v2 == pytest.approx(TRUE["g3"][path], rel=1e-3)
        assert fitted.g5_s_per_v4 == pytest.approx(g5, abs=1e-3)
        assert fitted.angle_deg == pytest.approx(TRUE["angle"][path], abs=1e-3)
        # 1 A drawn out of the positive node gives +R_t, and the core draws -i(vsip)
        offset = TRUE["tia_offset_v"] - TRUE["rt_ohm"] * TRUE["offset_a"][path]
        assert fitted.offset_v == pytest.approx(offset, abs=1e-8)

    for level, dbm in zip(core.levels, levels_dbm):
        assert level.name == f"{dbm:g} dBm"
        assert level.port_v == pytest.approx(baseband.port_amplitude(dbm), rel=1e-4)
        assert level.gate_v == pytest.approx(TRUE["balun_gain"] * baseband.port_amplitude(dbm), rel=1e-4)
        assert f"{dbm:g} dBm: A_port" in str(level)


def test_phase_fourier_of_currents_and_phasors():
    phases = np.array([0.0, 120.0, 240.0])
    c = 2e-5 * np.exp(1j * np.radians(50.0))
    currents = 1e-6 + np.real(c * np.exp(1j * np.radians(phases)))
    phasors = 0.3 * np.exp(1j * 0.4) + c * np.exp(1j * np.radians(phases))

    assert fit.phase_fourier(phases, currents) == pytest.approx(c, rel=1e-12)
    assert fit.phase_fourier(phases, phasors) == pytest.approx(c, rel=1e-12)


LEVELS_DBM = (-40, -20)


@pytest.mark.parametrize("how, message", [
    ("missing", "no such file"),
    ("column", r"no column i\(vsqn\)"),
    ("nan", "NaN"),
    ("rows", "3 rows"),
    ("short", "level -20 dBm, window b"),
    ("unsteady", "level -20 dBm, path Q: G_c moves"),
])
def test_fit_fails_on_missing_or_garbled_core_records(tmp_path, how, message):
    options = {
        "column": {"columns": ("time", "v(rf)", "v(rfp)", "v(rfn)", "i(vsip)", "i(vsin)", "i(vsqp)")},
        "nan": {"nan": True},
        "rows": {"rows": 3},
        "short": {"stop": schedule(LEVELS_DBM)[-1].window_b[0] + 2.5 * LO_PERIOD},
        "unsteady": {"unsteady": ("-20 dBm", "q")},
    }.get(how, {})
    records = core_records(tmp_path, (0, 120), LEVELS_DBM)
    records[240] = write_core(tmp_path, 240, LEVELS_DBM, **options)
    if how == "missing":
        records[240].unlink()

    with pytest.raises(FitError, match=message):
        fit.core(records, F_LO, schedule(LEVELS_DBM))


def test_fit_fails_on_a_bad_schedule_or_phases(tmp_path):
    levels = schedule(LEVELS_DBM)
    records = {phase: tmp_path / f"model_core_{phase}.txt" for phase in (0, 120, 240)}

    with pytest.raises(FitError, match="evenly spaced"):
        fit.core({0: records[0], 90: records[120], 240: records[240]}, F_LO, levels)
    with pytest.raises(FitError, match="three or more"):
        fit.core({0: records[0], 180: records[120]}, F_LO, levels)
    with pytest.raises(FitError, match="RF off"):
        fit.core(records, F_LO, levels[1:])
    with pytest.raises(FitError, match="two or more distinct RF levels"):
        fit.core(records, F_LO, levels[:2])
    crooked = Level("-20 dBm", levels[2].window_a, (levels[2].window_b[0], levels[2].window_b[1] - 0.5 * LO_PERIOD))
    with pytest.raises(FitError, match="not whole LO periods"):
        fit.core(records, F_LO, levels[:2] + [crooked])


def test_tia_fit_fails_on_bad_data(tmp_path):
    f = np.logspace(3, 10, 281)
    with pytest.raises(FitError, match="never falls 3 dB"):
        fit.tia(write_tia(tmp_path, z=5e3 / (1 + 1j * f / 1e12)), 0.0)

    z = TRUE["rt_ohm"] / (1 + 1j * f / TRUE["pole_hz"])
    z[100] = np.nan
    with pytest.raises(FitError, match="NaN"):
        fit.tia(write_tia(tmp_path, z=z), 0.0)
    with pytest.raises(FitError, match="unreadable"):
        fit.tia(write_tia(tmp_path, text="frequency zt_re zt_im\n1e3 5e3 0\n1e4 5e3 oops\n1e5 5e3 0\n1e6 5e3 0\n"), 0.0)
    with pytest.raises(FitError, match="no column zt_im"):
        fit.tia(write_tia(tmp_path, text="frequency zt_re\n1e3 5e3\n1e4 5e3\n1e5 5e3\n1e6 5e3\n"), 0.0)
    with pytest.raises(FitError, match="no such file"):
        fit.tia(tmp_path / "absent.txt", 0.0)
    with pytest.raises(FitError, match="not finite"):
        fit.tia(write_tia(tmp_path), math.nan)


def test_tia_fit_takes_the_pole_from_the_magnitude(tmp_path):
    # a single pole with extra phase from a delay, as the closed loop has: the magnitude sets the pole
    f = np.logspace(3, 10, 281)
    z = TRUE["rt_ohm"] / (1 + 1j * f / TRUE["pole_hz"]) * np.exp(-2j * np.pi * f * 2e-9)

    result = fit.tia(write_tia(tmp_path, z=z), 0.0)

    assert result.pole_hz == pytest.approx(TRUE["pole_hz"], rel=1e-6)
    assert result.error_10mhz_db == pytest.approx(0.0, abs=1e-6)


def test_summary_of_an_expanding_path_has_no_p1db():
    figures = baseband.summary(model_parameters(g3=(0.01, -0.01)))
    assert figures["p1db_i_dbm"] is None
    assert figures["p1db_dbm"] == figures["p1db_q_dbm"]

    figures = baseband.summary(model_parameters(g3=(0.01, 0.01)))
    assert figures["p1db_dbm"] is None
