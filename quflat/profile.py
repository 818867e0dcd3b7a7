"""Where CI spends its time: steps, signoff checks, benches and characterisation tasks."""

import json
import re
from pathlib import Path

from .models import characterise

BENCH_TIMES = "quflat_times.json"    # written by every bench command into its run folder


class ProfileError(RuntimeError):
    pass


def _seconds(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ProfileError(f"{where}: {text!r} is no number of seconds") from None
    if value < 0:
        raise ProfileError(f"{where}: negative time {value}")
    return value


def steps(path):
    """The core count and (step, wall, cpu) of each step that .ci/run kept, the total last."""
    path = Path(path)
    if not path.is_file():
        raise ProfileError(f"no step times in {path}; .ci/run writes them")
    cores, rows = None, []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split("\t")
        if len(fields) != 3:
            raise ProfileError(f"{path}:{number}: {line!r} is not a step, wall and processor time")
        name, wall, cpu = fields[0], _seconds(fields[1], f"{path}:{number}"), _seconds(fields[2], f"{path}:{number}")
        if name == "cores":
            cores = int(wall)
        else:
            rows.append((name, wall, cpu))
    if cores is None or not rows or rows[-1][0] != "total":
        raise ProfileError(f"{path} lacks its core count or its total")
    return cores, rows


def checks(report):
    """(check, status, wall) of each check of one signoff run, in the run's order."""
    report = Path(report)
    try:
        data = json.loads(report.read_text())
        found = [(name, result["status"], _seconds(result["seconds"], f"{report} {name}"))
                 for name, result in data["checks"].items()]
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise ProfileError(f"{report}: no check times ({error})") from None
    if not found:
        raise ProfileError(f"{report} holds no check")
    return found


def _times(path):
    try:
        data = json.loads(Path(path).read_text())
        return _seconds(data["wall_s"], path), _seconds(data["cpu_s"], path)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ProfileError(f"{path}: no wall and processor time ({error})") from None


def benches(spec):
    """(bench, point, wall, cpu) of each run of a bench that signoff made under a run's spec folder.
    Every bench of ours is a quflat command, so a run folder without its times fails."""
    spec = Path(spec)
    runs = [folder for folder in sorted(spec.glob("*/*")) if (folder / "command.log").is_file()]
    if not runs:
        raise ProfileError(f"no bench runs under {spec}")
    found = []
    for folder in runs:
        if not (folder / BENCH_TIMES).is_file():
            raise ProfileError(f"{folder} has no {BENCH_TIMES}; was it a quflat bench that failed?")
        found.append((folder.parent.name, folder.name, *_times(folder / BENCH_TIMES)))
    return found


TASK = re.compile(r"(\w+)\t(\w+)\t(\w+)\t([\w.]*)\t([-+0-9.e]+)\t([-+0-9.e]+)")


def tasks(build):
    """(cell, kind, corner, count, wall, cpu) of every characterisation task, summed by cell, kind and corner."""
    paths = sorted(Path(build).glob(f"*/{characterise.TASKS}"))
    if not paths:
        raise ProfileError(f"no characterisation task times under {build}")
    sums = {}
    for path in paths:
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            match = TASK.fullmatch(line)
            if not match:
                raise ProfileError(f"{path}:{number}: unreadable task line {line!r}")
            cell, corner, kind = match.group(1, 2, 3)
            wall, cpu = (_seconds(match.group(index), f"{path}:{number}") for index in (5, 6))
            count, walls, cpus = sums.get((cell, kind, corner), (0, 0.0, 0.0))
            sums[(cell, kind, corner)] = (count + 1, walls + wall, cpus + cpu)
    return [(*key, *value) for key, value in sums.items()]


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def by_cpu(rows, index):
    """Rows with the greatest processor time first, ties in their given order."""
    return sorted(rows, key=lambda row: -row[index])


def report(build="build"):
    """The profile of the last CI run in a build folder, as Markdown tables."""
    build = Path(build)
    cores, rows = steps(build / "profile" / "steps.tsv")
    parts = [f"CI steps on {cores} cores", table(["Step", "Wall s", "CPU s"],
                                                 [(name, f"{wall:.0f}", f"{cpu:.0f}") for name, wall, cpu in rows])]
    runs = sorted(path for path in (build / "signoff").glob("*/report.json") if path.parent.name != "kit")
    if not runs:
        raise ProfileError(f"no signoff report under {build / 'signoff'}")
    for path in runs:
        parts += [f"Checks of signoff run {path.parent.name} (wall only: signoff keeps no processor time)",
                  table(["Check", "Status", "Wall s"], [(name, status, f"{wall:.0f}") for name, status, wall in checks(path)])]
        spec = path.parent / "spec"
        # a configuration without benches leaves a spec folder with its tables only
        if spec.is_dir() and any(folder.is_dir() for folder in spec.iterdir()):
            found = benches(spec)
            parts += [f"Benches of signoff run {path.parent.name}",
                      table(["Bench", "Point", "Wall s", "CPU s"],
                            [(bench, point, f"{wall:.1f}", f"{cpu:.1f}") for bench, point, wall, cpu in by_cpu(found, 3)])]
    found = tasks(build / "characterise")
    parts += ["Characterisation tasks, summed by cell, kind and corner",
              table(["Cell", "Kind", "Corner", "Tasks", "Wall s", "CPU s"],
                    [(cell, kind, corner, count, f"{wall:.1f}", f"{cpu:.1f}")
                     for cell, kind, corner, count, wall, cpu in by_cpu(found, 5)])]
    return "\n\n".join(parts)
