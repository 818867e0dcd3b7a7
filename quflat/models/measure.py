"""Delays, slews and charges from waveforms that ngspice writes with wrdata."""

from pathlib import Path


class MeasureError(RuntimeError):
    pass


def read_wrdata(path, names):
    """Reads a wrdata file written with wr_singlescale and wr_vecnames into {name: list}, time first."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = [name.lower() for name in lines[0]]
    wanted = ["time"] + [name.lower() for name in names]
    if header != wanted:
        raise MeasureError(f"{path}: columns {header}, expected {wanted}")
    columns = {name: [] for name in ["time"] + list(names)}
    keys = list(columns)
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(keys):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(keys)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(fields)}") from None
        for key, value in zip(keys, values):
            columns[key].append(value)
    if len(columns["time"]) < 2:
        raise MeasureError(f"{path} holds fewer than two time points")
    if any(b <= a for a, b in zip(columns["time"], columns["time"][1:])):
        raise MeasureError(f"{path}: time does not rise")
    return columns


def crossing(time, values, level, rising, after=0.0):
    """First time after `after` at which the wave passes `level` in the given sense."""
    for index in range(1, len(time)):
        if time[index] < after:
            continue
        low, high = values[index - 1], values[index]
        passed = (low < level <= high) if rising else (low > level >= high)
        if passed:
            share = (level - low) / (high - low)
            moment = time[index - 1] + share * (time[index] - time[index - 1])
            if moment >= after:
                return moment
    sense = "rising" if rising else "falling"
    raise MeasureError(f"no {sense} crossing of {level:.4g} V after {after:.4g} s")


def delay(time, source, target, vdd, source_rising, target_rising, after=0.0, source_pct=50, target_pct=50):
    start = crossing(time, source, vdd * source_pct / 100, source_rising, after)
    end = crossing(time, target, vdd * target_pct / 100, target_rising, start)
    return end - start, start


def slew(time, values, vdd, rising, after=0.0, lower_pct=20, upper_pct=80):
    """Time between the lower and upper thresholds, in the order the edge passes them."""
    if not 0 < lower_pct < upper_pct < 100:
        raise MeasureError(f"slew thresholds {lower_pct}% and {upper_pct}% must rise within 0 to 100%")
    low, high = vdd * lower_pct / 100, vdd * upper_pct / 100
    if rising:
        first = crossing(time, values, low, True, after)
        second = crossing(time, values, high, True, first)
    else:
        first = crossing(time, values, high, False, after)
        second = crossing(time, values, low, False, first)
    return second - first


def charge(time, current, start, end):
    """Trapezoidal integral of a current between two times."""
    if end <= start:
        raise MeasureError(f"charge window {start} to {end} is empty")
    if start < time[0] or end > time[-1]:
        raise MeasureError(f"charge window {start} to {end} lies outside the wave")
    total = 0.0
    for index in range(1, len(time)):
        t0, t1 = time[index - 1], time[index]
        if t1 <= start or t0 >= end:
            continue
        a, b = max(t0, start), min(t1, end)
        i0 = current[index - 1] + (current[index] - current[index - 1]) * (a - t0) / (t1 - t0)
        i1 = current[index - 1] + (current[index] - current[index - 1]) * (b - t0) / (t1 - t0)
        total += (i0 + i1) / 2 * (b - a)
    return total
