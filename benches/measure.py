"""Waveform measurements of the command benches, on ngspice wrdata files."""
import math


class MeasureError(Exception):
    pass


def load_wrdata(path, names):
    """Reads a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of lists keyed by 'time' and the given names, in that order
    of columns. A missing file, a short row or a text value raises.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    columns = ["time"] + list(names)
    header = lines[0]
    if len(header) != len(columns):
        raise MeasureError(f"{path} has {len(header)} columns, expected {len(columns)}")
    data = {name: [] for name in columns}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(columns):
            raise MeasureError(f"{path} line {number} has {len(row)} fields")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric")
        for name, value in zip(columns, values):
            data[name].append(value)
    times = data["time"]
    if any(b < a for a, b in zip(times, times[1:])):
        raise MeasureError(f"{path} time column goes backwards")
    return data


def crossings(times, signal, level, edge):
    """Times at which signal crosses level on a 'rise' or 'fall' edge."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge}")
    found = []
    for t0, v0, t1, v1 in zip(times, signal, times[1:], signal[1:]):
        rising = v0 < level <= v1
        falling = v0 > level >= v1
        if (edge == "rise" and rising) or (edge == "fall" and falling):
            found.append(t0 + (t1 - t0) * (level - v0) / (v1 - v0))
    return found


def value_at(times, signal, when):
    """Linear interpolation of signal at time when, inside the record."""
    if not times or when < times[0] or when > times[-1]:
        raise MeasureError(f"time {when:g} s lies outside the record")
    for t0, v0, t1, v1 in zip(times, signal, times[1:], signal[1:]):
        if t0 <= when <= t1:
            if t1 == t0:
                return v1
            return v0 + (v1 - v0) * (when - t0) / (t1 - t0)
    return signal[-1]


def mean_between(times, signal, start, stop):
    """Time average of signal from start to stop, trapezoidal."""
    if stop <= start:
        raise MeasureError("empty averaging window")
    if start < times[0] or stop > times[-1]:
        raise MeasureError("averaging window lies outside the record")
    area = 0.0
    for t0, v0, t1, v1 in zip(times, signal, times[1:], signal[1:]):
        lo, hi = max(t0, start), min(t1, stop)
        if hi <= lo:
            continue
        va = value_at([t0, t1], [v0, v1], lo)
        vb = value_at([t0, t1], [v0, v1], hi)
        area += 0.5 * (va + vb) * (hi - lo)
    return area / (stop - start)


def extreme_between(times, signal, start, stop, kind):
    """Largest ('max') or smallest ('min') sample inside the window."""
    picked = [v for t, v in zip(times, signal) if start <= t <= stop]
    if not picked:
        raise MeasureError("no sample inside the window")
    if kind == "max":
        return max(picked)
    if kind == "min":
        return min(picked)
    raise MeasureError(f"unknown extreme {kind}")


def word(bits, threshold):
    """Unsigned number from bit voltages, least significant first."""
    return sum(1 << index for index, level in enumerate(bits) if level > threshold)


def percent_error(measured, target):
    if target == 0 or math.isnan(measured):
        raise MeasureError("no error can be taken against a zero target or a missing value")
    return 100.0 * (measured / target - 1.0)


def steps(values):
    """Differences between consecutive values, in order."""
    if len(values) < 2:
        raise MeasureError("a step needs at least two values")
    if any(math.isnan(value) for value in values):
        raise MeasureError("a value is missing")
    return [b - a for a, b in zip(values, values[1:])]


def median(values):
    if not values:
        raise MeasureError("no values for a median")
    ordered = sorted(values)
    middle = len(ordered) // 2
    if len(ordered) % 2:
        return ordered[middle]
    return 0.5 * (ordered[middle - 1] + ordered[middle])
