"""Energy and current spread of a cell study, recomputed from the raw ngspice waveforms of each run."""

import argparse
import bisect
import json
import math
import sys
from pathlib import Path


class SpreadError(RuntimeError):
    pass


# readers
def read_wave(path):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames), by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise SpreadError(f"{path}: no such file")
    rows = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), start=1)
            if line.strip()]
    if not rows:
        raise SpreadError(f"{path}: empty file")

    names = [name.lower() for name in rows[0][1]]
    if names[0] != "time" or len(set(names)) != len(names):
        raise SpreadError(f"{path}: the first line must name distinct columns, time first, not {' '.join(names)}")
    columns = {name: [] for name in names}
    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise SpreadError(f"{path} line {number}: {len(fields)} fields for {len(names)} columns")
        try:
            values = [float(field) for field in fields]
            if not all(math.isfinite(value) for value in values):
                raise ValueError
        except ValueError:
            raise SpreadError(f"{path} line {number}: garbled number in {' '.join(fields)}") from None
        for name, value in zip(names, values):
            columns[name].append(value)

    times = columns["time"]
    if len(times) < 2:
        raise SpreadError(f"{path}: fewer than two time points")
    for index in range(1, len(times)):
        if times[index] <= times[index - 1]:
            raise SpreadError(f"{path} line {rows[index + 1][0]}: time {times[index]:g} s does not rise")
    return columns


def read_windows(path):
    """Supplies, extra supplies and transition windows of one run."""
    path = Path(path)
    if not path.is_file():
        raise SpreadError(f"{path}: no such file")
    try:
        data = json.loads(path.read_text())
    except ValueError as error:
        raise SpreadError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise SpreadError(f"{path}: not a JSON object")

    groups = {}
    for key in ("supplies", "extra"):
        group = data.get(key, {})
        if not isinstance(group, dict) or key == "supplies" and not group:
            raise SpreadError(f"{path}: {key} must map supply names to [voltage, current] columns")
        for name, pair in group.items():
            if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(column, str) for column in pair)):
                raise SpreadError(f"{path}: {key} {name} must be [voltage column, current column]")
        groups[key] = {name: (pair[0].lower(), pair[1].lower()) for name, pair in group.items()}

    transitions = data.get("transitions")
    if not isinstance(transitions, list) or not transitions:
        raise SpreadError(f"{path}: no transitions")
    for number, item in enumerate(transitions):
        label = f"{path} window {number}"
        if not isinstance(item, dict):
            raise SpreadError(f"{label}: not an object")
        if not all(isinstance(item.get(key), str) for key in ("before", "after")):
            raise SpreadError(f"{label}: before and after must be state strings")
        if not all(isinstance(item.get(key), (int, float)) and not isinstance(item.get(key), bool)
                   for key in ("start", "end")):
            raise SpreadError(f"{label}: start and end must be numbers in s")
    return groups["supplies"], groups["extra"], transitions


# windows
def interpolate(times, values, moment):
    index = bisect.bisect_left(times, moment)
    if times[index] == moment:
        return values[index]
    share = (moment - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def window(wave, supplies, start, end, label):
    """Times of the window and, at each, the voltage and current of every supply, ends interpolated."""
    times = wave["time"]
    if not times[0] <= start < end <= times[-1]:
        raise SpreadError(f"{label}: {start:g} to {end:g} s is not inside the wave, {times[0]:g} to {times[-1]:g} s")
    inside = range(bisect.bisect_right(times, start), bisect.bisect_left(times, end))
    points = [start] + [times[index] for index in inside] + [end]

    pairs = []
    for columns in supplies.values():
        sampled = []
        for values in (wave[name.lower()] for name in columns):
            sampled.append([interpolate(times, values, start)] + [values[index] for index in inside]
                           + [interpolate(times, values, end)])
        pairs.append(sampled)
    return points, pairs


def energy(wave, supplies, start, end, label="window"):
    """Energy in J that the supplies deliver in the window, trapezoids on the raw points.

    ngspice's source current runs into the + terminal, so a delivering supply has negative current."""
    points, pairs = window(wave, supplies, start, end, label)
    power = [-sum(voltages[index] * currents[index] for voltages, currents in pairs) for index in range(len(points))]
    return sum((points[index + 1] - points[index]) * (power[index] + power[index + 1]) / 2
               for index in range(len(points) - 1))


def peak_current(wave, supplies, start, end, label="window"):
    """Largest sum of the supplies' current magnitudes in the window, in A."""
    points, pairs = window(wave, supplies, start, end, label)
    return max(sum(abs(currents[index]) for _, currents in pairs) for index in range(len(points)))


# figures of Section 4 of the CPO-SPGAL paper, in %
def ned(energies):
    largest, smallest = max(energies), min(energies)
    if largest <= 0:
        raise SpreadError(f"largest energy {largest:g} J is not positive")
    return (largest - smallest) / largest * 100


def ncd(currents):
    largest, smallest = max(currents), min(currents)
    if largest <= 0:
        raise SpreadError(f"largest peak current {largest:g} A is not positive")
    return (largest - smallest) / largest * 100


def nsd(values):
    """Standard deviation over n, in % of the mean."""
    mean = sum(values) / len(values)
    if mean <= 0:
        raise SpreadError(f"mean {mean:g} is not positive")
    return math.sqrt(sum((value - mean) ** 2 for value in values) / len(values)) / mean * 100


def memory(rows):
    """Largest difference between transitions into the same state, in % of the mean over all of them.

    Rows are (before, after, value)."""
    mean = sum(value for _, _, value in rows) / len(rows)
    if mean <= 0:
        raise SpreadError(f"mean {mean:g} is not positive")
    by_state = {}
    for _, after, value in rows:
        by_state.setdefault(after, []).append(value)
    return max(max(values) - min(values) for values in by_state.values()) / mean * 100


# one run
def figures(folder):
    folder = Path(folder)
    wave = read_wave(folder / "wave.txt")
    supplies, extra, windows = read_windows(folder / "windows.json")
    for voltage, current in list(supplies.values()) + list(extra.values()):
        for name in (voltage, current):
            if name not in wave:
                raise SpreadError(f"{folder / 'wave.txt'}: no column {name}, which windows.json names")

    transitions = []
    for number, item in enumerate(windows):
        label = f"{folder / 'windows.json'} window {number} ({item['before']} to {item['after']})"
        start, end = item["start"], item["end"]
        transitions.append({
            "before": item["before"], "after": item["after"], "start": start, "end": end,
            "energy_j": energy(wave, supplies, start, end, label),
            "peak_a": peak_current(wave, supplies, start, end, label),
            "extra_energy_j": energy(wave, extra, start, end, label),
        })

    energies = [item["energy_j"] for item in transitions]
    peaks = [item["peak_a"] for item in transitions]
    totals = [item["energy_j"] + item["extra_energy_j"] for item in transitions]
    by_state = {}
    for item in transitions:
        by_state.setdefault(item["after"], []).append(item["energy_j"])
    return {
        "ned_pct": ned(energies),
        "ncd_pct": ncd(peaks),
        "nsd_e_pct": nsd(energies),
        "nsd_i_pct": nsd(peaks),
        "mean_energy_fj": sum(energies) / len(energies) * 1e15,
        "mean_peak_ua": sum(peaks) / len(peaks) * 1e6,
        "ned_with_extra_pct": ned(totals),
        "nsd_e_with_extra_pct": nsd(totals),
        "extra_energy_fj": sum(item["extra_energy_j"] for item in transitions) / len(transitions) * 1e15,
        "energy_by_state_fj": {state: sum(values) / len(values) * 1e15 for state, values in by_state.items()},
        "memory_energy_pct": memory([(item["before"], item["after"], item["energy_j"]) for item in transitions]),
        "memory_current_pct": memory([(item["before"], item["after"], item["peak_a"]) for item in transitions]),
        "transitions": transitions,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m quflat.study.spread",
                                     description="energy and current spread of study run folders")
    parser.add_argument("folders", nargs="+")
    args = parser.parse_args(argv)

    failed = 0
    for folder in args.folders:
        try:
            result = figures(folder)
        except SpreadError as error:
            print(f"error: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"[{folder}]")
        for name, value in result.items():
            if isinstance(value, float):
                print(f"{name} = {value:.6g}")
        for state, value in sorted(result["energy_by_state_fj"].items()):
            print(f"energy_fj[{state}] = {value:.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
