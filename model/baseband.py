"""Baseband model of a woomix mixer path and its TIA, and the figures it gives."""

import math
from dataclasses import dataclass, fields

import numpy as np
from scipy.optimize import brentq

from woomix import measure

PATHS = ("i", "q")
F_LO = 1.215e9
F_RF = 2.44e9
SMALL_DBM = -40.0
LARGE_DBM = -20.0

# measure.tone resamples the record linearly, and at this density its error stays below 1e-4 dB
SAMPLES_PER_PERIOD = 1024
MAX_SAMPLES = 1 << 22

# P1dB search, from the small-signal end up
P1DB_RANGE_DBM = (-60.0, 10.0)
P1DB_STEP_DB = 1.0


class ModelError(Exception):
    pass


def check_finite(name, value):
    try:
        finite = math.isfinite(value)
    except TypeError:
        finite = False
    if not finite:
        raise ModelError(f"{name} is {value!r}, not a finite number")


@dataclass(frozen=True)
class PathParameters:
    g1_s: float
    g3_s_per_v2: float
    g5_s_per_v4: float
    angle_deg: float
    offset_v: float

    def __post_init__(self):
        for item in fields(self):
            check_finite(item.name, getattr(self, item.name))
        if not self.g1_s > 0:
            raise ModelError(f"g1 of {self.g1_s} S is not positive")

    def to_dict(self):
        return {item.name: float(getattr(self, item.name)) for item in fields(self)}

    @classmethod
    def from_dict(cls, data):
        names = [item.name for item in fields(cls)]
        if not isinstance(data, dict) or sorted(data) != sorted(names):
            raise ModelError(f"path parameters {data!r} do not hold exactly {', '.join(names)}")
        return cls(**data)


@dataclass(frozen=True)
class Parameters:
    balun_gain: float
    rt_ohm: float
    pole_hz: float
    paths: dict

    def __post_init__(self):
        for name in ("balun_gain", "rt_ohm", "pole_hz"):
            value = getattr(self, name)
            check_finite(name, value)
            if not value > 0:
                raise ModelError(f"{name} of {value} is not positive")
        if not isinstance(self.paths, dict) or sorted(self.paths) != sorted(PATHS):
            raise ModelError(f"paths must be exactly {', '.join(PATHS)}")
        if not all(isinstance(path, PathParameters) for path in self.paths.values()):
            raise ModelError("every path needs its PathParameters")

    def to_dict(self):
        return {
            "balun_gain": float(self.balun_gain),
            "rt_ohm": float(self.rt_ohm),
            "pole_hz": float(self.pole_hz),
            "paths": {name: self.paths[name].to_dict() for name in PATHS},
        }

    @classmethod
    def from_dict(cls, data):
        names = ("balun_gain", "rt_ohm", "pole_hz", "paths")
        if not isinstance(data, dict) or sorted(data) != sorted(names):
            raise ModelError(f"parameters do not hold exactly {', '.join(names)}")
        paths = data["paths"]
        if not isinstance(paths, dict) or sorted(paths) != sorted(PATHS):
            raise ModelError(f"paths must be exactly {', '.join(PATHS)}")
        return cls(data["balun_gain"], data["rt_ohm"], data["pole_hz"],
                   {name: PathParameters.from_dict(paths[name]) for name in PATHS})


# equations

def port_amplitude(dbm):
    """Peak voltage at the matched 50 ohm port for a tone of dbm, the inverse of measure.dbm."""
    return math.sqrt(2 * measure.SOURCE_OHM * 1e-3 * 10 ** (dbm / 10))


def conversion(path, amplitude):
    """G_c at a gate amplitude (V peak)."""
    return path.g1_s + path.g3_s_per_v2 * amplitude**2 + path.g5_s_per_v4 * amplitude**4


def transimpedance(params, f):
    return params.rt_ohm / (1 + 1j * np.asarray(f) / params.pole_hz)


def record_times(if_frequencies):
    """One common period of the IF tones, sampled so densely that products up to fifth order do not alias."""
    hz = [round(abs(f)) for f in if_frequencies]
    if not all(h > 0 and abs(abs(f) - h) < 1e-3 for f, h in zip(if_frequencies, hz)):
        raise ModelError(f"IF tones at {list(if_frequencies)} Hz must be whole, non-zero numbers of Hz")
    base = math.gcd(*hz)
    count = SAMPLES_PER_PERIOD * (max(hz) // base)
    if count > MAX_SAMPLES:
        raise ModelError(f"IF tones at {hz} Hz share a period of {1 / base:.4g} s, too long to simulate")
    return np.arange(count) / (count * base), 1.0 / base


def if_output(params, path, tones, f_lo=F_LO):
    """Differential IF voltage of one path over one common period of its IF tones.

    tones holds (dBm, Hz) of each tone at the port. The record ends with its own first sample again,
    one period on, so that measurements take the whole period as their window.
    """
    if path not in PATHS:
        raise ModelError(f"no path {path!r}")
    mixer = params.paths[path]
    offsets = [f - 2 * f_lo for _, f in tones]
    t, period = record_times(offsets)

    # gate envelope about the doubled LO
    gate = params.balun_gain * sum(
        port_amplitude(dbm) * np.exp(2j * np.pi * offset * t) for (dbm, _), offset in zip(tones, offsets)
    )

    # mixer path
    current = np.real(np.exp(1j * np.radians(mixer.angle_deg)) * conversion(mixer, np.abs(gate)) * gate)

    # TIA on the periodic record, then the offset
    f = np.fft.rfftfreq(t.size, period / t.size)
    v = np.fft.irfft(transimpedance(params, f) * np.fft.rfft(current), t.size) + mixer.offset_v

    return np.append(t, period), np.append(v, v[0])


def if_amplitude(params, path, dbm, f_rf=F_RF, f_lo=F_LO):
    t, v = if_output(params, path, [(dbm, f_rf)], f_lo)
    amplitude, _ = measure.tone(t, v, abs(f_rf - 2 * f_lo))
    return amplitude


# figures of one path

def gain_db(params, path, dbm=SMALL_DBM, f_rf=F_RF, f_lo=F_LO):
    """Differential IF peak voltage over the port's, in dB, for one tone."""
    return float(measure.db20(if_amplitude(params, path, dbm, f_rf, f_lo) / port_amplitude(dbm)))


def gain_change_db(params, path, small_dbm=SMALL_DBM, large_dbm=LARGE_DBM):
    return measure.gain_change_db(gain_db(params, path, small_dbm), gain_db(params, path, large_dbm))


def iip3_dbm(params, path, dbm=SMALL_DBM, f_rf=F_RF, spacing=1e6, f_lo=F_LO):
    """Two-tone IIP3 at the port, tones of dbm each at f_rf and f_rf + spacing."""
    tones = [(dbm, f_rf), (dbm, f_rf + spacing)]
    t, v = if_output(params, path, tones, f_lo)
    f1, f2 = sorted(abs(f - 2 * f_lo) for _, f in tones)
    try:
        return measure.two_tone_iip3_dbm(t, v, f1, f2, dbm)
    except measure.MeasureError as error:
        raise ModelError(f"path {path.upper()}: {error}") from None


def p1db_dbm(params, path):
    """Port level where the gain has fallen 1 dB below its value at -40 dBm."""
    reference = gain_db(params, path, SMALL_DBM)

    def margin(dbm):
        return gain_db(params, path, dbm) - reference + 1.0

    # the first crossing from the small-signal end, as a gain that falls through zero rises again
    low, high = P1DB_RANGE_DBM
    levels = np.arange(low, high + P1DB_STEP_DB / 2, P1DB_STEP_DB)
    above = margin(levels[0])
    if above > 0:
        for lower, upper in zip(levels[:-1], levels[1:]):
            below = margin(upper)
            if below <= 0:
                return float(brentq(margin, lower, upper, xtol=1e-6))
    raise ModelError(f"path {path.upper()}: the gain does not fall 1 dB below its value at {SMALL_DBM:g} dBm "
                     f"between {low:g} and {high:+g} dBm")


# figures of both paths

def offset_mv(params):
    return 1e3 * measure.worst_abs([params.paths[path].offset_v for path in PATHS])


def phase_error_deg(params):
    return measure.iq_phase_error_deg(params.paths["i"].angle_deg, params.paths["q"].angle_deg)


def sweep(params, dbm_values, f_rf=F_RF, f_lo=F_LO):
    """Rows of (dBm, IF amplitude of I and Q in V, gain of I and Q in dB) for the plot of IF output against input."""
    rows = []
    for dbm in dbm_values:
        amplitude = {path: if_amplitude(params, path, dbm, f_rf, f_lo) for path in PATHS}
        gains = [float(measure.db20(amplitude[path] / port_amplitude(dbm))) for path in PATHS]
        rows.append((float(dbm), amplitude["i"], amplitude["q"], *gains))
    return rows


def lowest_found(values):
    """The lowest of the values that exist, or None where no path has one (an expanding path)."""
    found = [value for value in values if value is not None]
    return measure.lowest(found) if found else None


def summary(params):
    """Every figure of both paths, with the worst of I and Q under the plain name."""
    each = {}
    for path in PATHS:
        each[f"gain_{path}_db"] = gain_db(params, path)
        each[f"gain_change_{path}_db"] = gain_change_db(params, path)
        each[f"iip3_{path}_dbm"] = iip3_dbm(params, path)
        try:
            each[f"p1db_{path}_dbm"] = p1db_dbm(params, path)
        except ModelError:
            each[f"p1db_{path}_dbm"] = None
        each[f"offset_{path}_mv"] = 1e3 * params.paths[path].offset_v
        each[f"angle_{path}_deg"] = params.paths[path].angle_deg

    def both(name):
        return [each[name.format(path)] for path in PATHS]

    return {
        "iip3_dbm": measure.lowest(both("iip3_{}_dbm")),
        "gain_db": measure.lowest(both("gain_{}_db")),
        "gain_change_db": measure.worst_abs(both("gain_change_{}_db")),
        "p1db_dbm": lowest_found(both("p1db_{}_dbm")),
        "offset_mv": offset_mv(params),
        "phase_error_deg": phase_error_deg(params),
        **each,
    }
