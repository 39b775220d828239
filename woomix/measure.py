"""Waveform and noise measurements of the woomix benches."""

import numpy as np

BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0
SOURCE_OHM = 50.0
MAX_GRID_POINTS = 1 << 22


class MeasureError(ValueError):
    pass


def check_waveform(t, v, minimum_points=4):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError(f"time and value shapes differ: {t.shape} and {v.shape}")
    if t.size < minimum_points:
        raise MeasureError(f"record has {t.size} points, needs at least {minimum_points}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("record holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    return t, v


def window(t, f, start=None, periods=None):
    """Start and length of a whole number of periods of f inside the record.

    Without start the window ends at the last sample, where the circuit has settled longest.
    """
    if not f > 0:
        raise MeasureError(f"frequency must be positive, got {f}")
    period = 1.0 / f
    slack = 1e-9 * (t[-1] - t[0])

    if start is None:
        if periods is None:
            periods = int(np.floor((t[-1] - t[0] + slack) / period))
        start = t[-1] - periods * period
    elif periods is None:
        periods = int(np.floor((t[-1] - start + slack) / period))

    length = periods * period
    if periods < 1 or start < t[0] - slack or start + length > t[-1] + slack:
        raise MeasureError(f"record of {t[-1] - t[0]:.4g} s holds no whole period of {f:.6g} Hz at the window asked")
    return max(start, t[0]), length


def tone(t, v, f, start=None, periods=None):
    """Amplitude and phase (degrees, cosine at absolute time) of the component of v at f."""
    t, v = check_waveform(t, v)
    start, length = window(t, f, start, periods)

    # grid as fine as the record's typical step so that no other tone aliases onto f
    inside = (t >= start) & (t <= start + length)
    step = np.median(np.diff(t[inside])) if np.count_nonzero(inside) > 1 else np.median(np.diff(t))
    points = int(np.clip(np.ceil(length / step), 64 * round(length * f), MAX_GRID_POINTS))

    grid = start + length * np.arange(points) / points
    samples = np.interp(grid, t, v)
    phasor = 2.0 / points * np.sum(samples * np.exp(-2j * np.pi * f * grid))
    return float(np.abs(phasor)), float(np.degrees(np.angle(phasor)))


def db20(ratio):
    return 20.0 * np.log10(ratio)


def dbm(amplitude, resistance=SOURCE_OHM):
    """Power in dBm of a sine of peak amplitude (V) in resistance."""
    return 10.0 * np.log10(amplitude**2 / (2.0 * resistance) / 1e-3)


def gain_db(t, v_rf, v_if_p, v_if_n, f_rf, f_if, start=None):
    """Conversion gain, differential IF amplitude at f_if over RF port amplitude at f_rf."""
    v_if = np.asarray(v_if_p, dtype=float) - np.asarray(v_if_n, dtype=float)
    if_amplitude, _ = tone(t, v_if, f_if, start)
    rf_amplitude, _ = tone(t, v_rf, f_rf, start)
    if rf_amplitude <= 0:
        raise MeasureError("no RF tone at the port")
    return float(db20(if_amplitude / rf_amplitude))


def wrap_deg(angle):
    """Angle wrapped into [-180, 180)."""
    return (np.asarray(angle, dtype=float) + 180.0) % 360.0 - 180.0


def iq_phase_error_deg(phase_i, phase_q):
    """Departure from quadrature, whichever path leads."""
    return float(abs(abs(wrap_deg(phase_i - phase_q)) - 90.0))


def worst_abs(values):
    """Largest magnitude, for figures where either sign is as bad (offsets, gain change)."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"cannot pick a worst value from {values.tolist()}")
    return float(np.max(np.abs(values)))


def lowest(values):
    """Smallest value, for figures with a lower limit (gain)."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"cannot pick a worst value from {values.tolist()}")
    return float(np.min(values))


def gain_change_db(small_db, large_db):
    return float(abs(large_db - small_db))


def iip3_dbm(pin_dbm, p_fund_dbm, p_im3_dbm):
    """Input IP3 from one tone's input power and the output powers of fundamental and IM3."""
    return float(pin_dbm + (p_fund_dbm - p_im3_dbm) / 2.0)


def two_tone_iip3_dbm(t, v_out, f1, f2, pin_dbm, start=None, periods=None):
    """IIP3 from an output with tones at f1 and f2 of pin_dbm each.

    Fundamentals and the IM3 products at 2f1-f2 and 2f2-f1 are averaged in dB. Both tones must be
    whole multiples of the spacing f2 - f1, so that one window of whole spacing periods holds whole
    periods of all four components.
    """
    if not 0 < f1 < f2 < 2 * f1:
        raise MeasureError(f"two-tone frequencies out of order: {f1} and {f2}")
    spacing = f2 - f1
    if abs(f1 / spacing - round(f1 / spacing)) > 1e-6:
        raise MeasureError(f"{f1} Hz is not a whole multiple of the tone spacing {spacing} Hz")
    t, v_out = check_waveform(t, v_out)
    start, length = window(t, spacing, start, periods)
    periods = int(round(length * spacing))

    def level(f):
        amplitude, _ = tone(t, v_out, f, start, int(round(periods * f / spacing)))
        if amplitude <= 0:
            raise MeasureError(f"no component at {f:.6g} Hz")
        return db20(amplitude)

    fund = (level(f1) + level(f2)) / 2.0
    im3 = (level(2 * f1 - f2) + level(2 * f2 - f1)) / 2.0
    return iip3_dbm(pin_dbm, fund, im3)


def nf_dsb_db(n_dev, g_emf, temp_k):
    """DSB noise figure from the device output noise density (V^2/Hz, averaged over frozen LO phases).

    The source noise reaches the output from RF and image, hence the factor 2, and the matched
    termination adds T/T0 because its noise reaches the gates as the source's does.
    """
    n_dev = np.asarray(n_dev, dtype=float)
    if n_dev.size == 0 or not np.all(np.isfinite(n_dev)) or np.any(n_dev < 0):
        raise MeasureError(f"device noise must be finite and non-negative, got {n_dev.tolist()}")
    if not np.isfinite(g_emf) or abs(g_emf) == 0 or not temp_k > 0:
        raise MeasureError(f"bad gain {g_emf} or temperature {temp_k}")
    n_source = 2.0 * abs(g_emf) ** 2 * 4.0 * BOLTZMANN * T0_KELVIN * SOURCE_OHM
    factor = 1.0 + temp_k / T0_KELVIN + float(np.mean(n_dev)) / n_source
    return float(10.0 * np.log10(factor))


def settle_time(t, v, tolerance, final_from):
    """Last time at which v lies further than tolerance from its final value.

    The final value is the mean of v from final_from to the end of the record. A node that never
    leaves the band gives the record's first time.
    """
    t, v = check_waveform(t, v)
    if not tolerance > 0:
        raise MeasureError(f"tolerance must be positive, got {tolerance}")
    tail = t >= final_from
    if np.count_nonzero(tail) < 2 or final_from <= t[0]:
        raise MeasureError(f"no final window from {final_from:g} s in a record of {t[0]:g} to {t[-1]:g} s")
    final = float(np.mean(v[tail]))

    outside = np.nonzero(np.abs(v - final) > tolerance)[0]
    if outside.size and t[outside[-1]] >= final_from:
        raise MeasureError(f"still outside the band in the final window at {t[outside[-1]]:g} s")
    return float(t[outside[-1] + 1]) if outside.size else float(t[0])


def phase_mean(times, values, period, minimum=32):
    """Mean of a quantity over frozen phases that must sample one period evenly.

    The phases may start anywhere in the period, but they must be equally spaced and n of them must
    span n steps of period / n, so that a missing or repeated phase is caught rather than averaged.
    """
    times, values = check_waveform(times, values, minimum)
    if not period > 0:
        raise MeasureError(f"period must be positive, got {period}")

    step = period / times.size
    spacing = np.diff(times)
    if np.any(np.abs(spacing - step) > 0.01 * step):
        raise MeasureError(f"phases are not spaced evenly by {step:.4g} s over one period of {period:.4g} s")
    return float(np.mean(values))
