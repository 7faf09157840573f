from typing import NamedTuple

import numpy as np


class MeasurementError(Exception):
    pass


# frequency responses

def _response(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise MeasurementError(f"frequency has {frequency.size} points and the response {response.size}")
    if frequency.size < 2:
        raise MeasurementError("a response needs two frequencies or more")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must be positive and rising")
    if np.any(response == 0):
        raise MeasurementError("the response is zero at some frequency")
    return frequency, response


def unity_crossings(frequency, response):
    """Downward crossings of |H| through 1, as (index below, fraction of the step, frequency)."""
    frequency, response = _response(frequency, response)
    magnitude_db = 20 * np.log10(np.abs(response))
    log_frequency = np.log10(frequency)

    crossings = []
    for i in range(frequency.size - 1):
        if magnitude_db[i] >= 0 > magnitude_db[i + 1]:
            fraction = magnitude_db[i] / (magnitude_db[i] - magnitude_db[i + 1])
            log_crossing = log_frequency[i] + fraction * (log_frequency[i + 1] - log_frequency[i])
            crossings.append((i, fraction, 10 ** log_crossing))
    return crossings


def _no_crossing(frequency, response):
    magnitude = np.abs(np.asarray(response))
    return MeasurementError(
        f"|H| never falls through 1 between {frequency[0]:.4g} Hz and {frequency[-1]:.4g} Hz "
        f"(|H| from {magnitude[0]:.4g} to {magnitude[-1]:.4g}, largest {magnitude.max():.4g})")


def unity_gain_frequency(frequency, response):
    crossings = unity_crossings(frequency, response)
    if not crossings:
        raise _no_crossing(frequency, response)
    return crossings[0][2]


def phase_margin(frequency, loop_gain):
    """Smallest 180 + angle(T) over the unity crossings of T = -v(y)/v(x), with its frequency.

    T is taken with the sign of a negative-feedback loop, so its phase starts near 0 at low
    frequency; the phase is unwrapped from there.
    """
    frequency, loop_gain = _response(frequency, loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) >= 90:
        raise MeasurementError(
            f"loop gain has {phase[0]:.1f} deg at {frequency[0]:.4g} Hz; T = -v(y)/v(x) of a negative-feedback "
            "loop starts near 0 deg, so the sign or the injection is wrong")

    crossings = unity_crossings(frequency, loop_gain)
    if not crossings:
        raise _no_crossing(frequency, loop_gain)

    margins = []
    for i, fraction, crossing in crossings:
        crossing_phase = phase[i] + fraction * (phase[i + 1] - phase[i])
        margins.append((180 + crossing_phase, crossing))
    return min(margins)


def dc_gain_db(frequency, response):
    """Gain at the first frequency, which must lie on the low-frequency plateau of a non-inverting gain."""
    frequency, response = _response(frequency, response)
    phase = np.degrees(np.angle(response[0]))
    if abs(phase) > 90:
        raise MeasurementError(
            f"the gain has {phase:.1f} deg at {frequency[0]:.4g} Hz, more than 90 deg from 0, so it is negative there "
            "(a right-half-plane pole or a swapped input)")
    return 20 * np.log10(np.abs(response[0]))


# sets of figures

def _values(values):
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise MeasurementError("no values given")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a value is not a finite number")
    return values


def max_over_min(values, what):
    values = _values(values)
    if np.any(values <= 0):
        raise MeasurementError(f"a {what} is zero or negative ({values.min():.4g})")
    return values.max() / values.min()


def gbw_ratio(gbw):
    return max_over_min(gbw, "GBW")


def worst_entry(entries):
    """(key, value) of largest |value| in a mapping; ties go to the positive value, then to the lowest key."""
    _values(list(entries.values()))
    return min(entries.items(), key=lambda item: (-abs(item[1]), -item[1], item[0]))


def lowest_entry(entries):
    """(key, value) of lowest value in a mapping; ties go to the lowest key."""
    _values(list(entries.values()))
    return min(entries.items(), key=lambda item: (item[1], item[0]))


# swept curves and their refinement

def _curve(x, y):
    x = _values(x)
    y = _values(y)
    if x.size != y.size:
        raise MeasurementError(f"x has {x.size} points and y {y.size}")
    if np.any(np.diff(x) <= 0):
        raise MeasurementError("x must rise")
    return x, y


def window(x, y, low, high, tolerance=1e-6):
    """The points of y(x) with low <= x <= high; x must reach both ends."""
    x, y = _curve(x, y)
    if x[0] > low + tolerance or x[-1] < high - tolerance:
        raise MeasurementError(f"the sweep runs from {x[0]:.4g} to {x[-1]:.4g}, not over {low:.4g} .. {high:.4g}")
    inside = (x >= low - tolerance) & (x <= high + tolerance)
    return x[inside], y[inside]


def local_minima(x, y):
    """Indices of local minima of y(x), end points included; a flat run lower than both sides counts whole."""
    x, y = _curve(x, y)

    runs = []
    start = 0
    for i in range(1, y.size + 1):
        if i == y.size or y[i] != y[start]:
            runs.append((start, i))
            start = i

    minima = []
    for k, (start, stop) in enumerate(runs):
        below_left = k == 0 or y[start] < y[runs[k - 1][0]]
        below_right = k == len(runs) - 1 or y[start] < y[runs[k + 1][0]]
        if below_left and below_right:
            minima.extend(range(start, stop))
    return np.array(minima, dtype=int)


def refinement_points(x, y, half_width=0.050, step=0.005):
    """Points a sweep must add: steps of `step` within +-half_width of each local minimum of y(x)."""
    x, y = _curve(x, y)
    count = int(round(half_width / step))
    points = set()
    for i in local_minima(x, y):
        for k in range(-count, count + 1):
            point = round(x[i] + k * step, 9)
            if x[0] - step / 10 <= point <= x[-1] + step / 10:
                points.add(point)
    return np.array(sorted(points))


def coarse_mask(x, step=0.050):
    """Points on the coarse grid that starts at the lowest x, and the highest x."""
    x = _values(x)
    steps = (x - x[0]) / step
    on_grid = np.abs(steps - np.round(steps)) < 1e-3
    on_grid[-1] = True
    return on_grid


def missing_refinement(x, y, coarse_step=0.050, half_width=0.050, fine_step=0.005):
    """Points of a coarse+fine sweep that the local minima of its coarse points need and that it lacks."""
    x, y = _curve(x, y)
    coarse = coarse_mask(x, coarse_step)
    if np.count_nonzero(coarse) < 2:
        raise MeasurementError("the sweep has fewer than two coarse points")
    needed = refinement_points(x[coarse], y[coarse], half_width, fine_step)
    tolerance = fine_step / 10
    return [point for point in needed if np.min(np.abs(x - point)) > tolerance]


def check_refinement(x, y, coarse_step=0.050, half_width=0.050, fine_step=0.005):
    missing = missing_refinement(x, y, coarse_step, half_width, fine_step)
    if missing:
        x, y = _curve(x, y)
        coarse = coarse_mask(x, coarse_step)
        minima = ", ".join(f"{value:.4g}" for value in x[coarse][local_minima(x[coarse], y[coarse])])
        listed = ", ".join(f"{value:.4g}" for value in missing[:12])
        more = f" and {len(missing) - 12} more" if len(missing) > 12 else ""
        raise MeasurementError(
            f"local minima of the coarse points at {minima} lack their {fine_step * 1e3:g} mV refinement "
            f"within +-{half_width * 1e3:g} mV: {listed}{more} missing")


# transient plateaus

class Plateau(NamedTuple):
    start: float
    end: float
    first: int
    last: int
    levels: tuple


def plateaus(time, sources, tolerance=1e-6, shortest=0.0):
    """Intervals where every source stays within tolerance of its value at the interval's start."""
    time = _values(time)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise")
    levels = np.column_stack([_values(source) for source in sources])
    if levels.shape[0] != time.size:
        raise MeasurementError(f"time has {time.size} points and the sources {levels.shape[0]}")

    found = []
    rows = levels.tolist()
    first = 0
    for i in range(1, time.size + 1):
        if i == time.size or any(abs(a - b) > tolerance for a, b in zip(rows[i], rows[first])):
            last = i - 1
            if last > first and time[last] - time[first] > shortest:
                found.append(Plateau(time[first], time[last], first, last, tuple(rows[first])))
            first = i
    return found


def settled_mean(time, values, plateau, settled_fraction=0.25):
    """Time average over the last settled_fraction of a plateau."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    start = plateau.end - settled_fraction * (plateau.end - plateau.start)
    inside = (time > start) & (time <= plateau.end)
    samples = np.count_nonzero(inside)
    if samples < 3:
        levels = ", ".join(f"{level:.4g}" for level in plateau.levels)
        raise MeasurementError(
            f"the plateau at {levels} V from {plateau.start:.4g} s to {plateau.end:.4g} s holds {samples} "
            f"samples in its last {settled_fraction:.0%}, three or more are needed (limit the time step)")
    window_time = np.concatenate(([start], time[inside]))
    window_values = np.concatenate(([np.interp(start, time, values)], values[inside]))
    return np.trapezoid(window_values, window_time) / (plateau.end - start)


class CommonModeGain(NamedTuple):
    common_mode: float
    gain: float
    error_pct: float


def difference_gains(time, out, ref, inp, inn, cm_source, diff_source, nominal_gain=10.0,
                     settled_fraction=0.25, tolerance=1e-6, shortest=0.0):
    """Gain (OUT - REF)/(INP - INN) between the two plateaus of each common mode, and its error."""
    found = plateaus(time, [cm_source, diff_source], tolerance, shortest)
    if not found:
        raise MeasurementError("no plateau where both sources stay constant")
    longest = max(plateau.end - plateau.start for plateau in found)
    for plateau in found:
        if plateau.end - plateau.start < 0.5 * longest:
            raise MeasurementError(
                f"the plateau at cm_src, diff_src = {plateau.levels[0]:.4g}, {plateau.levels[1]:.4g} V lasts "
                f"{plateau.end - plateau.start:.4g} s, less than half the longest ({longest:.4g} s)")

    groups = []
    for plateau in sorted(found, key=lambda plateau: plateau.levels[0]):
        if groups and abs(plateau.levels[0] - groups[-1][0].levels[0]) <= tolerance:
            groups[-1].append(plateau)
        else:
            groups.append([plateau])

    output = np.asarray(out, dtype=float) - np.asarray(ref, dtype=float)
    differential = np.asarray(inp, dtype=float) - np.asarray(inn, dtype=float)
    results = []
    for group in groups:
        common_mode = group[0].levels[0]
        if len(group) != 2:
            raise MeasurementError(
                f"common mode {common_mode:.4g} V has {len(group)} diff_src plateaus, two shunt voltages are expected")
        low, high = sorted(group, key=lambda plateau: plateau.levels[1])
        source_step = high.levels[1] - low.levels[1]
        if source_step <= tolerance:
            raise MeasurementError(f"the two plateaus at common mode {common_mode:.4g} V have the same diff_src")

        input_step = (settled_mean(time, differential, high, settled_fraction)
                      - settled_mean(time, differential, low, settled_fraction))
        output_step = (settled_mean(time, output, high, settled_fraction)
                       - settled_mean(time, output, low, settled_fraction))
        if abs(input_step) < 1e-3 * source_step:
            raise MeasurementError(f"INP - INN does not follow diff_src at common mode {common_mode:.4g} V")

        gain = output_step / input_step
        results.append(CommonModeGain(common_mode, gain, 100 * (gain / nominal_gain - 1)))
    return results


# transient edges and settling

def window_mean(time, values, start, end):
    inside = (time > start) & (time < end)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"the window from {start:.4g} s to {end:.4g} s holds fewer than three samples")
    window_time = np.concatenate(([start], time[inside], [end]))
    window_values = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return np.trapezoid(window_values, window_time) / (end - start)


def rising_crossing(time, values, level):
    """First time values rise through level, interpolated."""
    time, values = _curve(time, values)
    above = values >= level
    if above[0]:
        raise MeasurementError(f"the signal starts at {values[0]:.4g}, already at or above {level:.4g}")
    if not above.any():
        raise MeasurementError(f"the signal never reaches {level:.4g} (highest {values.max():.4g})")
    i = int(np.argmax(above))
    return float(np.interp(level, values[i - 1:i + 1], time[i - 1:i + 1]))


def settling(time, values, start, final, band=0.01):
    """Time after start from which values stay within band of their final value."""
    time, values = _curve(time, values)
    if final == 0:
        raise MeasurementError("a final value of zero gives no relative band")

    excess = np.abs(values / final - 1) - band
    excess[time < start] = np.inf
    if excess[-1] > 0:
        raise MeasurementError("the signal ends outside its own settling band")
    outside = np.flatnonzero(excess > 0)
    if outside.size == 0 or not np.isfinite(excess[outside[-1]]):
        return 0.0
    last = int(outside[-1])
    share = excess[last] / (excess[last] - excess[last + 1])
    entered = time[last] + share * (time[last + 1] - time[last])
    return max(float(entered) - start, 0.0)


# conduction intervals

def positive_intervals(time, margin, start):
    """Intervals after start where margin > 0, each edge interpolated between samples."""
    time, margin = _curve(time, margin)
    if not time[0] < start < time[-1]:
        raise MeasurementError(f"start {start:.4g} s lies outside the run ({time[0]:.4g} .. {time[-1]:.4g} s)")
    first = int(np.searchsorted(time, start, side="right"))
    margin = np.concatenate(([np.interp(start, time, margin)], margin[first:]))
    time = np.concatenate(([start], time[first:]))

    positive = margin > 0
    intervals = []
    opened = time[0] if positive[0] else None
    for i in range(1, time.size):
        if positive[i] == positive[i - 1]:
            continue
        edge = time[i - 1] + (time[i] - time[i - 1]) * margin[i - 1] / (margin[i - 1] - margin[i])
        if positive[i]:
            opened = edge
        else:
            intervals.append((opened, edge))
            opened = None
    if opened is not None:
        intervals.append((opened, time[-1]))
    return intervals


def overlap_and_gap(first, second):
    """Total time both interval lists hold, and the shortest time between an end of one and a start of the other."""
    overlap = 0.0
    gap = np.inf
    for start_a, end_a in first:
        for start_b, end_b in second:
            overlap += max(0.0, min(end_a, end_b) - max(start_a, start_b))
            gap = min(gap, max(0.0, start_b - end_a, start_a - end_b))
    return overlap, gap
