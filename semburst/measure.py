"""Waveform measurements"""

import numpy as np


class MeasurementError(ValueError):
    """A waveform that cannot give the figure asked for."""


def _checked(t, *signals):
    t = np.asarray(t, dtype=float)
    out = [np.asarray(s, dtype=float) for s in signals]
    if t.ndim != 1 or t.size < 2:
        raise MeasurementError("time axis has fewer than two points")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time axis is not monotonic")
    for signal in out:
        if signal.shape != t.shape:
            raise MeasurementError("signal and time axis differ in length")
        if not np.all(np.isfinite(signal)):
            raise MeasurementError("signal holds NaN or infinite values")
    return (t, *out)


def prbs7(count, state=0x7F):
    """PRBS7 bits (x^7 + x^6 + 1), starting from a non-zero 7-bit state."""
    if not 0 < state < 128:
        raise MeasurementError("PRBS7 state must be a non-zero 7-bit value")
    bits = np.empty(count, dtype=int)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[index] = new
    return bits


def crossing(t, v, level, edge="fall", after=None):
    """Time of the first crossing of level in the given direction, after a time."""
    t, v = _checked(t, v)
    start = 0 if after is None else np.searchsorted(t, after)
    above = v[start:] > level
    if edge == "fall":
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    elif edge == "rise":
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        raise MeasurementError(f"unknown edge {edge!r}")
    if hits.size == 0:
        raise MeasurementError(f"no {edge} crossing of {level}")
    i = start + hits[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def residual_offset(offset_applied, map_offset, map_vint, vint, static_residual):
    """Input-referred residual from the integrator state.

    The DC map gives the integrator state for each TIA offset with the loop closed. The
    residual is the applied offset less the offset that the map assigns to vint, plus the
    map's own static residual at the applied offset.
    """
    map_offset = np.asarray(map_offset, dtype=float)
    map_vint = np.asarray(map_vint, dtype=float)
    if map_offset.size < 3 or map_offset.shape != map_vint.shape:
        raise MeasurementError("DC map needs at least three matching points")
    if not (np.all(np.isfinite(map_offset)) and np.all(np.isfinite(map_vint))):
        raise MeasurementError("DC map holds NaN values")
    order = np.argsort(map_vint)
    steps = np.diff(map_vint[order])
    if np.any(steps <= 0):
        raise MeasurementError("DC map is not monotonic in vint")
    vint = np.asarray(vint, dtype=float)
    if not np.all(np.isfinite(vint)):
        raise MeasurementError("vint holds NaN values")
    if vint.min() < map_vint.min() or vint.max() > map_vint.max():
        raise MeasurementError("vint leaves the range of the DC map")
    offset_seen = np.interp(vint, map_vint[order], map_offset[order])
    return offset_applied - offset_seen + static_residual


def settle_time(t, residual, t_start, window, limit):
    """Last time inside [t_start, t_start + window] that |residual| exceeds limit, from t_start.

    Zero when the residual never leaves the band in the window. Excursions after the window
    (identical-digit runs) do not count.
    """
    t, residual = _checked(t, residual)
    if window <= 0 or limit <= 0:
        raise MeasurementError("window and limit must be positive")
    if t[0] > t_start or t[-1] < t_start + window:
        raise MeasurementError("waveform does not cover the settling window")
    inside = (t >= t_start) & (t <= t_start + window)
    outside = inside & (np.abs(residual) > limit)
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last + 1 < t.size and t[last + 1] <= t_start + window:
        a, b = abs(residual[last]), abs(residual[last + 1])
        fraction = (a - limit) / (a - b) if a != b else 0.0
        return t[last] + fraction * (t[last + 1] - t[last]) - t_start
    return t[last] - t_start


def run_shift(t, residual, t_run, duration):
    """Largest move of the residual from its value at t_run, over [t_run, t_run + duration]."""
    t, residual = _checked(t, residual)
    if t[0] > t_run or t[-1] < t_run + duration:
        raise MeasurementError("waveform does not cover the run")
    start = np.interp(t_run, t, residual)
    inside = (t >= t_run) & (t <= t_run + duration)
    return float(np.max(np.abs(residual[inside] - start)))


def sample_at(t, v, times):
    t, v = _checked(t, v)
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasurementError("sample time outside the waveform")
    return np.interp(times, t, v)


def slice_errors(t, vout, centres, bits):
    """Bits whose sign at the bit centre disagrees with the sent bit (1 is positive)."""
    bits = np.asarray(bits)
    if len(centres) != bits.size or bits.size == 0:
        raise MeasurementError("bit centres and bits differ in count")
    sliced = sample_at(t, vout, centres) > 0
    return int(np.count_nonzero(sliced != (bits == 1)))


def swing_pp(t, vout, centres, bits):
    """Differential swing: mean level of ones less mean level of zeros at bit centres."""
    bits = np.asarray(bits)
    if len(centres) != bits.size or not np.any(bits == 1) or not np.any(bits == 0):
        raise MeasurementError("swing needs ones and zeros")
    levels = sample_at(t, vout, centres)
    return float(levels[bits == 1].mean() - levels[bits == 0].mean())


def worst(values, key=abs):
    """The value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise MeasurementError("no values to pick from")
    if any(not np.isfinite(v) for v in values):
        raise MeasurementError("a value is NaN")
    return max(values, key=key)
