# ------------------------------------------------------------------
# measure.py : figures from waveforms and sweeps
# ------------------------------------------------------------------
import math

import numpy as np


class MeasureError(Exception):
    pass


# ==================================================================
# Simulator output
# ==================================================================
def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames, by name. A missing file, column or number raises."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    header = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {}
    for name in names:
        if name not in header:
            raise MeasureError(f"{path}: no column {name}")
        columns[name] = rows[:, header.index(name)]
    return columns


def read_figures(path, names):
    """'name = number' lines of an ngspice log, by name."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    figures = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            try:
                figures[parts[0].strip()] = float(parts[1])
            except ValueError as error:
                raise MeasureError(f"{path}: {line.strip()} is no number") from error
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return figures


# ==================================================================
# Settling
# ==================================================================
def settling_time(time, v, final, band, t_edge, t_end):
    """Time from t_edge until v enters band around final for good.

    The last sample outside the band is interpolated with the next one.
    A waveform still outside the band at t_end, or never outside it, has
    no settling time and raises.
    """
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    window = np.nonzero((time >= t_edge) & (time <= t_end))[0]
    if len(window) < 2:
        raise MeasureError("settling window holds fewer than two samples")
    error = np.abs(v[window] - final)
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        raise MeasureError("output never leaves the band, no step seen")
    last = outside[-1]
    if last == len(window) - 1:
        raise MeasureError("output still outside the band at the end of the window")
    k = window[last]
    share = (error[last] - band) / (error[last] - error[last + 1])
    return time[k] + share * (time[k + 1] - time[k]) - t_edge


# ==================================================================
# Class-AB drive
# ==================================================================
def drive_characteristic(time, error, current, t_start, t_end, sign, least_error=0.5):
    """Current magnitude against error magnitude while the error ramps
    away from zero, from t_start to t_end, for a ramp of the given sign.

    The errors kept rise strictly. The currents are taken as a running
    maximum, so the characteristic rises, and its last point is the peak
    current of the whole window. A ramp that reaches less than
    least_error, or whose current has the other sign, raises.
    """
    time = np.asarray(time, dtype=float)
    window = (time >= t_start) & (time <= t_end)
    if window.sum() < 3:
        raise MeasureError("drive window holds fewer than three samples")
    size = sign * np.asarray(error, dtype=float)[window]
    drive = sign * np.asarray(current, dtype=float)[window]
    if size.max() < least_error:
        raise MeasureError(f"drive error reaches only {size.max():.3f} V")
    peak = drive.max()
    if peak <= 0:
        raise MeasureError("drive current has the wrong sign")
    keep = size > np.maximum.accumulate(np.concatenate(([-np.inf], size[:-1])))
    keep &= size >= 0
    errors = size[keep]
    currents = np.maximum(np.maximum.accumulate(drive)[keep], 0.0)
    currents[-1] = peak
    return errors, currents


# ==================================================================
# Loop gain poles
# ==================================================================
def loop_poles(freq, loop_gain):
    """DC gain, unity-gain frequency, phase margin and the two poles of
    a0 / ((1 + jf/f1)(1 + jf/f2)) that meet the loop gain in magnitude
    and phase at its last unity crossing.

    With a = atan(fu/f1), b = atan(fu/f2) and a + b = 180 - pm, unity
    magnitude needs cos a cos b = 1/a0, so cos(a - b) = 2/a0 - cos(a + b).
    """
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if len(freq) < 3 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise")
    magnitude = np.abs(loop_gain)
    a0 = magnitude[0]
    if a0 <= 1:
        raise MeasureError("loop gain below unity at the lowest frequency")
    phase = np.unwrap(np.angle(loop_gain))
    phase = phase - 2 * math.pi * round(phase[0] / (2 * math.pi))
    above = magnitude > 1
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(crossings) == 0:
        raise MeasureError("loop gain has no unity crossing")
    k = crossings[-1]
    share = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    fu = math.exp(math.log(freq[k]) + share * (math.log(freq[k + 1]) - math.log(freq[k])))
    theta = -(phase[k] + share * (phase[k + 1] - phase[k]))
    pm_deg = 180 - math.degrees(theta)
    if not 0 < theta < math.pi:
        raise MeasureError(f"phase margin {pm_deg:.1f} deg is outside 0 to 180")
    spread = 2 / a0 - math.cos(theta)
    if not -1 <= spread <= 1:
        raise MeasureError("no two-pole loop meets this gain and phase")
    difference = math.acos(spread)
    a = (theta + difference) / 2
    b = (theta - difference) / 2
    if b <= 0:
        raise MeasureError("second pole lies beyond any finite frequency")
    return {"a0": a0, "ugf_hz": fu, "pm_deg": pm_deg,
            "f1_hz": fu / math.tan(a), "f2_hz": fu / math.tan(b)}


# ==================================================================
# Noise
# ==================================================================
def noise_fit(freq, density, f_low, f_high):
    """White density and flicker corner of s^2 = w^2 (1 + fc/f), by least
    squares on the power density between f_low and f_high. Each point is
    weighted by its own power, so the fit is relative and the flicker
    region does not swamp the floor."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    band = (freq >= f_low) & (freq <= f_high)
    if band.sum() < 3:
        raise MeasureError("fewer than three noise points in the band")
    if np.any(density[band] <= 0):
        raise MeasureError("noise density is not positive")
    power = density[band] ** 2
    basis = np.column_stack([np.ones(band.sum()), 1 / freq[band]]) / power[:, None]
    (white_power, flicker), *_ = np.linalg.lstsq(basis, np.ones(band.sum()), rcond=None)
    if white_power <= 0:
        raise MeasureError("no white floor in the noise density")
    return math.sqrt(white_power), max(flicker, 0.0) / white_power


# ==================================================================
# Agreement
# ==================================================================
def error_pct(model, transistor):
    """Largest relative difference of the model's settling times from the
    transistors', over the edges named in both dicts, with its edge."""
    if set(model) != set(transistor) or not model:
        raise MeasureError("model and transistor figures name different edges")
    worst_edge, worst = None, -1.0
    for edge in sorted(transistor):
        if transistor[edge] <= 0:
            raise MeasureError(f"transistor settling time for {edge} is not positive")
        error = 100 * abs(model[edge] - transistor[edge]) / transistor[edge]
        if error > worst:
            worst_edge, worst = edge, error
    return worst, worst_edge
