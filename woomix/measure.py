"""Waveform and noise measurements of the woomix benches."""

import re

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


# The least-squares grid is capped well below tone's, because each of its points carries a row of the basis
LEAST_SQUARES_POINTS = 1 << 18


def sinusoids(t, v, frequencies, start, length):
    """Mean and phasors at the given frequencies by a least-squares fit over [start, start + length].

    A phasor is the complex peak amplitude of a cosine at absolute time. The record is resampled
    linearly onto a uniform grid at least as fine as its own steps, so a uniform record whose window
    starts on a sample is fitted on its own samples. The frequencies must be distinct and positive.
    """
    t, v = check_waveform(t, v)
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or not frequencies.size or not np.all(frequencies > 0):
        raise MeasureError(f"frequencies must be positive, got {frequencies.tolist()}")

    inside = (t >= start) & (t <= start + length)
    step = np.median(np.diff(t[inside])) if np.count_nonzero(inside) > 1 else np.median(np.diff(t))
    points = max(int(np.ceil(length / step - 1e-6)), int(np.ceil(16 * frequencies.max() * length)))
    points = min(points, LEAST_SQUARES_POINTS)
    if points < 4 * frequencies.size + 2 or points < 4 * frequencies.max() * length:
        raise MeasureError(
            f"a window of {length:.4g} s cannot hold {frequencies.size} tones up to {frequencies.max():.6g} Hz"
        )

    grid = start + length * np.arange(points) / points
    angles = 2 * np.pi * np.outer(grid, frequencies)
    basis = np.hstack([np.ones((points, 1)), np.cos(angles), np.sin(angles)])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, np.interp(grid, t, v), rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError("the fitted tones cannot be told apart in the window")

    # v = mean + sum(c cos + s sin), and c cos + s sin = Re((c - js) exp(j 2 pi f t))
    count = frequencies.size
    return float(coefficients[0]), coefficients[1:count + 1] - 1j * coefficients[count + 1:]


def two_tone_iip3_dbm(t, v_out, f1, f2, pin_dbm, start=None, periods=None):
    """IIP3 from an output with tones at f1 and f2 of pin_dbm each.

    The window holds whole periods of the spacing f2 - f1, the last ones of the record unless start
    is given. The mean and every product up to third order are fitted over it together, so the result
    is exact for a cubic whether or not the tones are whole multiples of the spacing. Fundamentals and
    the IM3 products at 2f1-f2 and 2f2-f1 are averaged in dB.

    The window must hold at least one period of the smallest difference between two fitted
    frequencies, which is the spacing unless f1 lies near twice the spacing. At exactly twice the
    spacing each IM3 product falls on a second-order one, and the record fails. A product below 1e-9
    of the fundamentals, under the numerical floor of the fit, counts as absent and fails too.
    """
    if not 0 < f1 < f2 < 2 * f1:
        raise MeasureError(f"two-tone frequencies out of order: {f1} and {f2}")
    spacing = f2 - f1
    t, v_out = check_waveform(t, v_out)
    start, length = window(t, spacing, start, periods)

    # products up to third order, those that coincide taken once
    measured = (f1, f2, 2 * f1 - f2, 2 * f2 - f1)
    others = (f2 - f1, 2 * f1, 2 * f2, f1 + f2, 3 * f1, 3 * f2, 2 * f1 + f2, 2 * f2 + f1)
    same = 1e-6 / length
    for f in measured:
        if any(abs(f - other) < same for other in others):
            raise MeasureError(f"the product at {f:.6g} Hz falls on another product of {f1:.6g} and {f2:.6g} Hz")
    frequencies = list(measured)
    for f in others:
        if all(abs(f - kept) >= same for kept in frequencies):
            frequencies.append(f)

    closest = np.min(np.diff(np.sort([0.0] + frequencies)))
    if closest * length < 1 - 1e-9:
        raise MeasureError(
            f"a window of {length:.4g} s does not resolve products {closest:.6g} Hz apart, it needs {1 / closest:.4g} s"
        )

    _, phasors = sinusoids(t, v_out, frequencies, start, length)
    levels = np.abs(phasors[:4])
    floor = 1e-9 * max(levels[:2])
    for f, level in zip(measured, levels):
        if not level > floor:
            raise MeasureError(f"no component at {f:.6g} Hz")

    fund = (db20(levels[0]) + db20(levels[1])) / 2.0
    im3 = (db20(levels[2]) + db20(levels[3])) / 2.0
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


def window_average(t, v, start, stop):
    """Mean of v over [start, stop], linear between samples."""
    t, v = check_waveform(t, v)
    slack = 1e-9 * (t[-1] - t[0])
    if not stop > start or start < t[0] - slack or stop > t[-1] + slack:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record of {t[0]:g} to {t[-1]:g} s")
    start, stop = max(start, t[0]), min(stop, t[-1])
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start))


def settle_time(t, v, tolerance, final_from, target, target_tolerance):
    """Last time at which v lies further than tolerance from its final value.

    The final value is the mean of v from final_from to the end of the record, and it must lie
    within target_tolerance of target. So a node that never leaves its band has been at its target
    from the start and gives the record's first time, while a node that never moves from its start
    or rests on a clamp away from its target fails.
    """
    t, v = check_waveform(t, v)
    if not (tolerance > 0 and target_tolerance > 0 and np.isfinite(target)):
        raise MeasureError(f"bad tolerance {tolerance}, target {target} or target tolerance {target_tolerance}")
    if np.count_nonzero(t >= final_from) < 2 or final_from <= t[0]:
        raise MeasureError(f"no final window from {final_from:g} s in a record of {t[0]:g} to {t[-1]:g} s")
    final = window_average(t, v, final_from, t[-1])
    if abs(final - target) > target_tolerance:
        raise MeasureError(f"final value {final:.4f} V is {1000 * (final - target):+.1f} mV from its target {target:.4f} V")

    outside = np.nonzero(np.abs(v - final) > tolerance)[0]
    if outside.size and t[outside[-1]] >= final_from:
        raise MeasureError(f"still outside the band in the final window at {t[outside[-1]]:g} s")
    return float(t[outside[-1] + 1]) if outside.size else float(t[0])


def end_drift(t, v, length, spacing):
    """Slope of v at the end of the record (V/s), from its means over two windows of length spacing apart.

    The later window ends with the record.
    """
    t, v = check_waveform(t, v)
    if not (length > 0 and spacing > 0):
        raise MeasureError(f"window length {length} and spacing {spacing} must be positive")
    late = window_average(t, v, t[-1] - length, t[-1])
    early = window_average(t, v, t[-1] - spacing - length, t[-1] - spacing)
    return (late - early) / spacing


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


NOISE_GROUPS = ("transconductor_channel", "transconductor_flicker", "pair_channel", "pair_flicker",
                "bleeder", "ota", "r_f", "balun", "dac", "other")

MOS_NOISE_PARTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}


def noise_source(name):
    """Instance path, and whether the vector is a device's total or its flicker part, of an ngspice noise vector.

    ngspice names a MOS contribution onoise.m.PATH.ELEMENT[.PART] and any other onoise_ELEMENT[_PART]
    with dots in a hierarchical ELEMENT. Returns None for vectors that are neither a total nor flicker.
    """
    if name.startswith("onoise.m."):
        parts = name[len("onoise.m."):].split(".")
        if parts[-1] in MOS_NOISE_PARTS:
            return (".".join(parts[:-2]), "flicker") if parts[-1] == "1overf" else None
        return ".".join(parts[:-1]), "total"
    if name.startswith("onoise_") and name != "onoise_spectrum":
        element = name[len("onoise_"):]
        if element.endswith("_thermal") or element.endswith("_1overf"):
            return None
        return element.split(".", 1)[-1] if "." in element else element, "total"
    return None


# Schematic instance names of the core (circuits/mixer_core.spice), by group
CORE_NAMES = (
    (r"xg[pn]_[iq]", "transconductor"),
    (r"xp[ab][pn]_[iq]", "pair"),
    (r"(xb[pn]|xrd[pn])_[iq]", "bleeder"),
    (r"(x[pn][ab]|xrb[ab]|xcc[ab])_[iq]", "other"),
)

LO_INVERTER_INPUTS = ("lo0b", "lo45b", "lo180b", "lo225b")


def core_device_kind(model, nets):
    """Group of a mixer_core device from its model and nets, or None when no rule fits.

    Extracted devices are renumbered finger by finger (X0, X1, ...) and may have drain and
    source swapped, so only the gate of a MOS and the two ends of a resistor are read. A MOS
    with every terminal on one net is a row-end dummy.
    """
    model = model.lower()
    nets = [net.lower() for net in nets]
    if "fet" in model and len(nets) == 4:
        gate = nets[1]
        if len(set(nets)) == 1:
            return "other"
        if gate in ("rfp", "rfn"):
            return "transconductor"
        if gate.startswith(("ga_", "gb_")):
            return "pair"
        if "pfet" in model and gate.startswith("vbp_"):
            return "bleeder"
        if gate in LO_INVERTER_INPUTS:
            return "other"
        return None
    if "res" in model and len(nets) >= 2:
        ends = nets[:2]
        if any(net.startswith(("bsp_", "bsn_")) for net in ends):
            return "bleeder"
        if "vbpair" in ends:
            return "other"
        return None
    if "cap" in model:
        return "other"
    return None


def core_devices(text):
    """Group of every device of the mixer_core subcircuit in a netlist, by lower-case instance name.

    A device that no rule fits maps to None, so that noise_group can report it.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    starts = [index for index, line in enumerate(lines) if re.match(r"(?i)\.subckt\s+mixer_core\s", line)]
    if len(starts) != 1:
        raise MeasureError(f"the netlist holds {len(starts)} mixer_core subcircuits, not one")
    devices = {}
    for line in lines[starts[0] + 1:]:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword.startswith(".ends"):
            break
        if keyword.startswith(".subckt"):
            raise MeasureError("mixer_core has no .ends before the next subcircuit")
        if keyword.startswith("x"):
            terminals = [word for word in words[1:] if "=" not in word]
            if len(terminals) < 3:
                raise MeasureError(f"unreadable mixer_core device line: {line.strip()}")
            devices[keyword] = core_device_kind(terminals[-1], terminals[:-1])
    else:
        raise MeasureError("mixer_core has no .ends")
    if not devices:
        raise MeasureError("the netlist's mixer_core holds no devices")
    return devices


def noise_group(path, flicker=False, core=None, unknown=None):
    """Group of the woomix noise breakdown for a device's instance path (xdut.xcore.xgp_i, for example).

    A core device is found in core, the map that core_devices reads from the netlist that the run
    simulated, or by its schematic name when core is None. A core device that neither classifies
    is counted as other and its path is added to unknown.
    """
    parts = path.lower().split(".")
    if "xcore" in parts:
        at = parts.index("xcore") + 1
        device = parts[at] if at < len(parts) else ""
        if core is not None:
            kind = core.get(device)
        else:
            kind = next((group for pattern, group in CORE_NAMES if re.fullmatch(pattern, device)), None)
        if kind is None:
            if unknown is not None:
                unknown.add(path)
            return "other"
        if kind in ("transconductor", "pair"):
            return f"{kind}_flicker" if flicker else f"{kind}_channel"
        return kind
    if "xota" in parts:
        return "ota"
    if any(part.startswith("xrf_") for part in parts) and any(part.startswith("xtia") for part in parts):
        return "r_f"
    if "xbal" in parts:
        return "balun"
    if any(part.startswith("xdac") for part in parts):
        return "dac"
    return "other"


def noise_breakdown(contributions, total=None, tolerance=0.01, core=None, unknown=None):
    """Output noise power density by group (V^2/Hz) from one ngspice noise summary.

    contributions maps vector names to densities in V/sqrt(Hz). The flicker part of the transconductors
    and pairs is split off their total, and the groups must add up to the output noise. core and
    unknown are passed on to noise_group.
    """
    groups = dict.fromkeys(NOISE_GROUPS, 0.0)
    flicker = dict.fromkeys(NOISE_GROUPS, 0.0)
    for name, density in contributions.items():
        source = noise_source(name)
        if source is None:
            continue
        if not np.isfinite(density) or density < 0:
            raise MeasureError(f"{name} has a density of {density}")
        path, kind = source
        power = float(density) ** 2
        if kind == "total":
            groups[noise_group(path, core=core, unknown=unknown)] += power
        else:
            group = noise_group(path, flicker=True, core=core, unknown=unknown)
            if group in ("transconductor_flicker", "pair_flicker"):
                flicker[group] += power

    # a device's flicker part moves from its channel group to its flicker group
    for channel, part in (("transconductor_channel", "transconductor_flicker"), ("pair_channel", "pair_flicker")):
        groups[channel] -= flicker[part]
        groups[part] += flicker[part]

    output = contributions.get("onoise_spectrum") if total is None else total
    if output is None:
        raise MeasureError("the noise summary has no onoise_spectrum")
    output = float(output) ** 2
    added = sum(groups.values())
    if not output > 0 or abs(added - output) > tolerance * output:
        raise MeasureError(f"the groups add up to {added:.4g} V^2/Hz against an output noise of {output:.4g}")
    return groups
