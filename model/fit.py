"""Model parameters from the block simulations of the model bench."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from model.baseband import PATHS, ModelError, Parameters, PathParameters
from woomix import measure, post

CORE_COLUMNS = ("rf", "rfp", "rfn", "i(vsip)", "i(vsin)", "i(vsqp)", "i(vsqn)")
PATH_CURRENTS = {"i": ("i(vsip)", "i(vsin)"), "q": ("i(vsqp)", "i(vsqn)")}
TIA_COLUMNS = ("zt_re", "zt_im")
OFF = "off"
STEADY_TOLERANCE = 0.01
TIA_ERROR_HZ = 10e6


class FitError(Exception):
    pass


@dataclass(frozen=True)
class Level:
    """One step of the RF level schedule, with two windows (start, stop) of whole LO periods."""

    name: str
    window_a: tuple
    window_b: tuple


@dataclass(frozen=True)
class LevelFit:
    name: str
    port_v: float
    gate_v: float
    balun_gain: float
    gc_s: dict
    angle_deg: dict

    def __str__(self):
        paths = ", ".join(f"G_c {path.upper()} {1e3 * self.gc_s[path]:.4f} mS at {self.angle_deg[path]:+.2f} deg"
                          for path in PATHS)
        return (f"{self.name}: A_port {1e3 * self.port_v:.4f} mV, A_gate {1e3 * self.gate_v:.4f} mV, "
                f"A_b {self.balun_gain:.4f}, {paths}")


@dataclass(frozen=True)
class CorePath:
    g1_s: float
    g3_s_per_v2: float
    g5_s_per_v4: float
    angle_deg: float
    offset_a: float
    residual: float


@dataclass(frozen=True)
class CoreFit:
    balun_gain: float
    paths: dict
    levels: tuple


@dataclass(frozen=True)
class TiaFit:
    rt_ohm: float
    pole_hz: float
    z_low: complex
    corner_hz: float
    error_10mhz_db: float
    offset_v: float


def phase_fourier(phases_deg, values):
    """The phasor c of the part of values that turns with the source phase, as c exp(j phase).

    Complex values (RF phasors) are c exp(j phase) beside a leakage that does not follow the phase.
    Real values (DC currents) are an offset plus Re(c exp(j phase)), whose c splits evenly between
    exp(j phase) and exp(-j phase), hence the factor 2. Three or more evenly spaced phases separate
    both exactly.
    """
    values = np.asarray(values)
    coefficient = np.mean(values * np.exp(-1j * np.radians(phases_deg)))
    return 2 * coefficient if np.isrealobj(values) else coefficient


def check_phases(phases):
    phases = sorted(float(phase) for phase in phases)
    count = len(phases)
    if count < 3:
        raise FitError(f"the core fit needs three or more RF phases, got {phases}")
    steps = np.diff(phases + [phases[0] + 360.0])
    if np.any(np.abs(steps - 360.0 / count) > 1e-6):
        raise FitError(f"RF phases {phases} are not evenly spaced over 360 deg")
    return phases


def check_levels(levels, f_lo):
    levels = list(levels)
    names = [level.name for level in levels]
    if not levels or names[0] != OFF:
        raise FitError(f"the level schedule must begin with the RF off, got {names}")
    if len(levels) < 3 or len(set(names)) != len(names):
        raise FitError(f"the level schedule needs two or more distinct RF levels, got {names}")
    for level in levels:
        for label, (start, stop) in (("a", level.window_a), ("b", level.window_b)):
            periods = (stop - start) * f_lo
            if not periods >= 1 or abs(periods - round(periods)) > 1e-3:
                raise FitError(f"level {level.name}: window {label} of {start:g} to {stop:g} s is not whole LO periods")
    return levels


def read_core(path):
    try:
        return post.read_wrdata(path, CORE_COLUMNS)
    except post.PostError as error:
        raise FitError(str(error)) from None


def window_values(table, f_lo, window):
    """DC differential currents and the phasors at 2 f_lo of gate difference and port over one window."""
    start, stop = window
    t = table["scale"]
    currents = {path: measure.window_average(t, table[plus] - table[minus], start, stop)
                for path, (plus, minus) in PATH_CURRENTS.items()}

    periods = 2 * round((stop - start) * f_lo)
    phasors = {}
    for name, v in (("gate", table["rfp"] - table["rfn"]), ("port", table["rf"])):
        amplitude, phase = measure.tone(t, v, 2 * f_lo, start, periods)
        phasors[name] = amplitude * np.exp(1j * np.radians(phase))
    return currents, phasors


def level_fit(name, phases, values):
    """Amplitudes, balun gain, G_c and angles of one window from its values at every phase."""
    gate = phase_fourier(phases, [phasors["gate"] for _, phasors in values])
    port = phase_fourier(phases, [phasors["port"] for _, phasors in values])
    if not (abs(gate) > 0 and abs(port) > 0):
        raise FitError(f"level {name}: no RF at the gates or the port")

    gc, angle = {}, {}
    for path in PATHS:
        current = phase_fourier(phases, [currents[path] for currents, _ in values])
        gc[path] = abs(current) / abs(gate)
        angle[path] = float(measure.wrap_deg(np.degrees(np.angle(current) - np.angle(gate))))
    return LevelFit(name, abs(port), abs(gate), abs(gate) / abs(port), gc, angle)


def check_steady(early, late):
    def change(before, after):
        return abs(after - before) / abs(after)

    for path in PATHS:
        if change(early.gc_s[path], late.gc_s[path]) > STEADY_TOLERANCE:
            raise FitError(
                f"level {late.name}, path {path.upper()}: G_c moves from {1e3 * early.gc_s[path]:.4f} to "
                f"{1e3 * late.gc_s[path]:.4f} mS between windows a and b, so the core is not in steady state"
            )
    if change(early.balun_gain, late.balun_gain) > STEADY_TOLERANCE:
        raise FitError(
            f"level {late.name}, balun: A_b moves from {early.balun_gain:.4f} to {late.balun_gain:.4f} "
            f"between windows a and b, so the core is not in steady state"
        )


def conversion_fit(amplitudes, gains):
    """g1, g3 and g5 of G_c(A) = g1 + g3 A^2 + g5 A^4, least squares on relative errors.

    g5 is fitted only from four levels up and is 0 otherwise. Returns the worst relative residual too.
    """
    amplitudes, gains = np.asarray(amplitudes), np.asarray(gains)
    terms = 3 if amplitudes.size >= 4 else 2
    powers = np.column_stack([amplitudes ** (2 * k) for k in range(terms)])
    coefficients, _, rank, _ = np.linalg.lstsq(powers / gains[:, None], np.ones(gains.size), rcond=None)
    if rank < terms:
        raise FitError(f"G_c cannot be fitted from gate amplitudes {amplitudes.tolist()} V")
    residual = float(np.max(np.abs(powers @ coefficients / gains - 1)))
    coefficients = np.append(coefficients, [0.0] * (3 - terms))
    return (*(float(value) for value in coefficients), residual)


def core(records, f_lo, levels):
    """G_c, its cubic (and fifth-order) term, the balun gain, the angles and the offset currents of both paths.

    records maps each RF phase (degrees) to its core record, all run through the same level schedule.
    """
    phases = check_phases(records)
    levels = check_levels(levels, f_lo)
    by_phase = {float(phase): record for phase, record in records.items()}

    measured = {}
    for phase in phases:
        table = read_core(by_phase[phase])
        for level in levels:
            for label, window in (("a", level.window_a), ("b", level.window_b)):
                try:
                    measured.setdefault((level.name, label), []).append(window_values(table, f_lo, window))
                except measure.MeasureError as error:
                    raise FitError(f"{by_phase[phase]}: level {level.name}, window {label}: {error}") from None

    # offset currents with the RF off
    offsets = {path: float(np.mean([currents[path] for currents, _ in measured[OFF, "b"]])) for path in PATHS}

    # G_c of every RF level, from window b once a and b agree
    fits = []
    for level in levels[1:]:
        early = level_fit(level.name, phases, measured[level.name, "a"])
        late = level_fit(level.name, phases, measured[level.name, "b"])
        check_steady(early, late)
        fits.append(late)

    lowest = min(fits, key=lambda fit: fit.port_v)
    paths = {}
    for path in PATHS:
        g1, g3, g5, residual = conversion_fit([fit.gate_v for fit in fits], [fit.gc_s[path] for fit in fits])
        if not g1 > 0:
            raise FitError(f"path {path.upper()}: the G_c fit gives g1 = {g1:.4g} S")
        paths[path] = CorePath(g1, g3, g5, lowest.angle_deg[path], offsets[path], residual)
    return CoreFit(lowest.balun_gain, paths, tuple(fits))


def tia(record, offset_v):
    """R_t, the pole and the transimpedance at the lowest frequency from the TIA's closed-loop Z_t.

    The pole is fitted to the magnitude of Z_t at every point down to 3 dB below R_t, and
    error_10mhz_db is the single pole's magnitude less the data's at 10 MHz. The closed loop has
    more phase than one pole (about 19 degrees at 10 MHz at tt against 13 for its -3 dB frequency),
    and a fit to the phase as well pulled the pole down to 30 MHz and the gain at 10 MHz 0.27 dB
    low. The model's figures need only the magnitude, because both paths have the same TIA.
    """
    try:
        table = post.read_wrdata(record, TIA_COLUMNS)
    except post.PostError as error:
        raise FitError(str(error)) from None
    if not math.isfinite(offset_v):
        raise FitError(f"TIA offset {offset_v} is not finite")
    f = table["scale"]
    z = table["zt_re"] + 1j * table["zt_im"]
    if not f[0] > 0 or np.any(np.diff(f) <= 0):
        raise FitError(f"{record}: frequencies are not positive and rising")

    rt = abs(z[0])
    below = np.flatnonzero(np.abs(z) < rt / math.sqrt(2))
    if not rt > 0 or not below.size:
        raise FitError(f"{record}: Z_t never falls 3 dB below its {rt:.4g} ohm at {f[0]:.4g} Hz")
    edge = below[0]
    if edge < 3:
        raise FitError(f"{record}: only {edge} points above the -3 dB frequency")
    around = slice(edge, edge - 2, -1)
    corner = float(np.exp(np.interp(measure.db20(1 / math.sqrt(2)), measure.db20(np.abs(z[around]) / rt),
                                    np.log(f[around]))))

    # the data's own sign at low frequency, so that an inverting TIA fits as well
    sign = 1.0 if z[0].real >= 0 else -1.0

    def pole(frequency, hz):
        return sign * rt / (1 + 1j * frequency / hz)

    def residual(log_pole):
        return (np.abs(z[:edge]) - np.abs(pole(f[:edge], math.exp(log_pole[0])))) / rt

    solution = least_squares(residual, [math.log(corner)], xtol=1e-12, ftol=1e-12, gtol=1e-12)
    pole_hz = math.exp(solution.x[0])

    if not f[0] <= TIA_ERROR_HZ <= f[-1]:
        raise FitError(f"{record}: the data does not reach {TIA_ERROR_HZ / 1e6:g} MHz")
    data_db = np.interp(math.log(TIA_ERROR_HZ), np.log(f), measure.db20(np.abs(z)))
    error_10mhz_db = float(measure.db20(abs(pole(TIA_ERROR_HZ, pole_hz))) - data_db)
    return TiaFit(float(rt), pole_hz, complex(z[0]), corner, error_10mhz_db, float(offset_v))


def parameters(core_fit, tia_fit):
    """Model parameters from the core and TIA fits.

    The core draws -i(vsip) out of the positive summing node, so its offset current enters the TIA
    with the opposite sign of i(vsip) - i(vsin).
    """
    paths = {}
    try:
        for name in PATHS:
            path = core_fit.paths[name]
            offset = tia_fit.offset_v + tia_fit.z_low.real * -path.offset_a
            paths[name] = PathParameters(path.g1_s, path.g3_s_per_v2, path.g5_s_per_v4, path.angle_deg, offset)
        return Parameters(core_fit.balun_gain, tia_fit.rt_ohm, tia_fit.pole_hz, paths)
    except ModelError as error:
        raise FitError(f"fitted parameters: {error}") from None
