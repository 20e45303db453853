import numpy as np


class MeasureError(ValueError):
    pass


def crossings(time, value, level, direction):
    """Times where value passes level, rising (+1) or falling (-1), by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("waveform needs equal time and value vectors of two or more samples")
    above = value >= level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction < 0:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError("direction must be +1 or -1")
    return np.array([_cubic_crossing(time, value, level, i) for i in index])


def _cubic_crossing(time, value, level, i):
    # a cubic through the four samples around the bracket, refined by bisection inside it;
    # linear interpolation alone is off by a fifth of a step on fast edges
    t0, t1 = time[i], time[i + 1]
    v0, v1 = value[i], value[i + 1]
    linear = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    lo, hi = max(i - 1, 0), min(i + 3, len(time))
    if hi - lo < 4:
        return linear
    ts, vs = time[lo:hi], value[lo:hi]
    scale = t1 - t0
    if scale <= 0:
        return linear
    coeffs = np.polyfit((ts - t0) / scale, vs - level, 3)
    a, b = 0.0, 1.0
    fa = np.polyval(coeffs, a)
    fb = np.polyval(coeffs, b)
    if fa * fb > 0:
        return linear
    for _ in range(50):
        mid = 0.5 * (a + b)
        fm = np.polyval(coeffs, mid)
        if fa * fm <= 0:
            b = mid
        else:
            a, fa = mid, fm
    return t0 + 0.5 * (a + b) * scale


def last_crossing(time, value, level, direction, start, stop):
    found = crossings(time, value, level, direction)
    found = found[(found >= start) & (found <= stop)]
    if found.size == 0:
        sense = "rising" if direction > 0 else "falling"
        raise MeasureError(f"no {sense} crossing of {level:.4g} V between {start:.4g} s and {stop:.4g} s")
    return float(found[-1])


def _inside(time, at):
    slack = 1e-6 * (time[-1] - time[0])
    return time[0] - slack <= at <= time[-1] + slack


def window(time, start, stop, *vectors):
    """Samples from start to stop, with both ends interpolated in."""
    time = np.asarray(time, dtype=float)
    if not (_inside(time, start) and _inside(time, stop)) or stop <= start:
        raise MeasureError(f"window {start:.4g} s to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    cut = np.concatenate(([start], time[inside], [stop]))
    cut_vectors = [np.interp(cut, time, np.asarray(vector, dtype=float)) for vector in vectors]
    return cut, cut_vectors


def integral(time, value, start, stop):
    cut, (part,) = window(time, start, stop, value)
    return float(np.sum(0.5 * (part[1:] + part[:-1]) * np.diff(cut)))


def value_at(time, value, at):
    time = np.asarray(time, dtype=float)
    if not _inside(time, at):
        raise MeasureError(f"{at:.4g} s lies outside the run")
    return float(np.interp(at, time, value))


def edge_timing(time, v_in, v_out, vdd, input_direction, output_direction, start, stop,
                input_threshold=0.5, output_threshold=0.5, slew_low=0.2, slew_high=0.8):
    """Delay (input to output threshold) and output transition between the slew thresholds."""
    t_in = last_crossing(time, v_in, input_threshold * vdd, input_direction, start, stop)
    t_out = last_crossing(time, v_out, output_threshold * vdd, output_direction, start, stop)
    t_low = last_crossing(time, v_out, slew_low * vdd, output_direction, start, stop)
    t_high = last_crossing(time, v_out, slew_high * vdd, output_direction, start, stop)
    return t_out - t_in, abs(t_high - t_low)
