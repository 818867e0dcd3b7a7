"""Figures of the multiplier's routed blocks, from OpenROAD-flow-scripts' own reports."""

import json
import re
from pathlib import Path

VERSIONS = ("baseline", "spgal", "cpo_spgal", "sabl")
PLATFORM = "ihp-sg13g2"
FLOW_TIME = "flow_seconds"


class FlowError(RuntimeError):
    pass


def _metrics(path):
    if not path.is_file():
        raise FlowError(f"no flow report {path}; run make blocks first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None


def _figure(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    return float(metrics[key])


def _die(lef):
    if not lef.is_file():
        raise FlowError(f"no abstract {lef}")
    found = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", lef.read_text(), re.M)
    if not found:
        raise FlowError(f"{lef} gives no SIZE")
    return float(found.group(1)), float(found.group(2))


def _seconds(path):
    if not path.is_file():
        raise FlowError(f"no flow time {path}")
    # GNU time writes a status line above the time when the command fails
    lines = path.read_text().split()
    try:
        return float(lines[-1])
    except (IndexError, ValueError):
        raise FlowError(f"{path} holds no time: {path.read_text()[:80]!r}") from None


def figures(folder, versions=VERSIONS):
    """Die size and area, core area, cells, wire length and the flow's wall time of each block."""
    found = {}
    for version in versions:
        work = Path(folder) / version
        logs = work / "logs" / PLATFORM / f"gf16_{version}" / "base"
        results = work / "results" / PLATFORM / f"gf16_{version}" / "base"
        final, route = logs / "6_report.json", logs / "5_2_route.json"
        final_metrics, route_metrics = _metrics(final), _metrics(route)
        lefs = sorted(results.glob("*.lef"))
        if len(lefs) != 1:
            raise FlowError(f"{results} holds {len(lefs)} abstracts, not one")
        width, height = _die(lefs[0])
        found[version] = {
            "die_width_um": width,
            "die_height_um": height,
            "die_area_um2": _figure(final_metrics, "finish__design__die__area", final),
            "core_area_um2": _figure(final_metrics, "finish__design__core__area", final),
            "cell_area_um2": _figure(final_metrics, "finish__design__instance__area", final),
            "cells": int(_figure(final_metrics, "finish__design__instance__count", final)),
            "wire_length_um": _figure(route_metrics, "detailedroute__route__wirelength", route),
            "drc_errors": int(_figure(route_metrics, "detailedroute__route__drc_errors", route)),
            "flow_s": _seconds(work / FLOW_TIME),
        }
    return found


def table(found):
    header = (f"{'version':<10} {'die (um)':>13} {'die (um2)':>10} {'core (um2)':>10} {'used':>5} "
              f"{'cells':>5} {'wire (um)':>9} {'flow (s)':>8}")
    rows = [header]
    for version, figure in found.items():
        die = f"{figure['die_width_um']:g} x {figure['die_height_um']:g}"
        used = figure["cell_area_um2"] / figure["core_area_um2"]
        rows.append(f"{version:<10} {die:>13} {figure['die_area_um2']:>10.0f} {figure['core_area_um2']:>10.0f} "
                    f"{used:>5.0%} {figure['cells']:>5d} {figure['wire_length_um']:>9.0f} {figure['flow_s']:>8.0f}")
    return "\n".join(rows)


def unclean(found):
    return [f"{version}: the detailed route left {figure['drc_errors']} violations"
            for version, figure in found.items() if figure["drc_errors"]]
