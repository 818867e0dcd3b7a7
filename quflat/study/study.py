"""The cell study: supply energy, peak current and delay of every transition between input states.

Each cell runs through a de Bruijn order of its input states at 12.5 MHz on its extracted netlist.
Adiabatic cells evaluate on PC of phase 1 with inputs from phase 0 and DIS in the idle quarter; SABL
cells, saff and the kit's cells run on VDD with the inputs launched 10 ns after CLK falls. An
integrator in the deck gives the study's own energies, and quflat.study.spread recomputes them from the raw
waveforms. The normal run of a dual-rail cell or saff also writes its input sources' currents, from which
the study bench gives the rail-pair balance of quflat.models.balance.
"""

import json
import os
import re
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

from ..layout import tech
from ..models import balance, measure, spice, stimulus
from ..models import characterise as ch
from . import spread

AGREEMENT = 0.1                    # % of the largest energy, between the study's and quflat.study.spread's
CONTEXT_CORNER = "typ_1p20V_25C"
RESOLVED = 10                      # a spread counts only from this many times its floor

# the short paper's Table 1, for a GF(2^4) multiplier at 0.18 um and 1.8 V: compared, never judged
PAPER = {"spgal_and2": ("SPGAL", {"ned_pct": 10.7, "ncd_pct": 3.12, "nsd_e_pct": 2.99, "nsd_i_pct": 0.89}),
         "cpo_spgal_and2": ("CPO-SPGAL", {"ned_pct": 2.50, "ncd_pct": 0.49, "nsd_e_pct": 0.59, "nsd_i_pct": 0.14})}
FIGURES = ("ned_pct", "ncd_pct", "nsd_e_pct", "nsd_i_pct")
MEMORY = ("memory_energy_pct", "memory_current_pct", "memory_delay_pct")


class StudyError(RuntimeError):
    pass


def _windows_file(run, folder):
    def columns(group):
        return {name: [f"v({net})".lower(), f"i({source})".lower()] for name, (net, source) in group.items()}

    transitions = [{"before": before, "after": after, "start": start * 1e-9, "end": end * 1e-9}
                   for (before, after), (start, end) in zip(zip(run.order, run.order[1:]), run.windows)]
    data = {"supplies": columns(run.supplies), "extra": columns(run.extra), "transitions": transitions}
    (Path(folder) / "windows.json").write_text(json.dumps(data, indent=1) + "\n")


def simulate(run, header, netlists, vdd, folder, tight=False):
    """Runs one deck and returns its transitions: energy (J), DIS or CLK energy and peak current (A) from
    quflat.study.spread, and delay (s) from .meas. Each energy must agree with the integrator's within AGREEMENT."""
    status, output = spice.run(folder, stimulus.deck(run, header, netlists, vdd, tight))
    if status != 0 or re.search(r"\berror\b", output, re.I):
        raise StudyError(f"ngspice failed in {folder}, see {Path(folder) / 'ngspice.out'}")
    _windows_file(run, folder)
    found = {name: float(value) for name, value in re.findall(r"^\s*([aid]\d+)\s*=\s*([-+0-9.eE]+)", output, re.M)}
    recomputed = spread.figures(folder)["transitions"]
    # agreement is taken against the run's largest energy, because a transition that switches nothing
    # (a kit cell held in one state) draws almost none and a share of it says nothing
    scale = max(abs(second["energy_j"]) for second in recomputed)
    transitions = []
    for number, second in enumerate(recomputed):
        names = [f"a{number}", f"a{number + 1}"] + ([f"d{number}"] if run.delays else [])
        absent = [name for name in names if name not in found]
        if absent:
            raise StudyError(f"ngspice printed no {', '.join(absent)} in {folder}")
        own = (found[f"a{number + 1}"] - found[f"a{number}"]) * 1e-12
        if abs(own - second["energy_j"]) > AGREEMENT / 100 * scale:
            raise StudyError(f"{folder}: {second['before']} -> {second['after']} gives {own * 1e15:.4f} fJ "
                             f"from .meas and {second['energy_j'] * 1e15:.4f} fJ from quflat.study.spread")
        entry = {"before": second["before"], "after": second["after"], "energy": second["energy_j"],
                 "peak": second["peak_a"], "extra": second["extra_energy_j"]}
        if run.delays:
            entry["delay"] = found[f"d{number}"]
        transitions.append(entry)
    if len(transitions) != len(run.windows):
        raise StudyError(f"{folder}: quflat.study.spread found {len(transitions)} of {len(run.windows)} transitions")
    return transitions


def floor(normal, tight, key):
    """Largest change of a figure of one transition between the normal and the tight run."""
    return max(abs(a[key] - b[key]) for a, b in zip(normal, tight))


def spread_floors(energies, peaks, energy_floor, peak_floor):
    """The floor in % of each spread, from the largest change of a transition's energy and peak current."""
    return {"ned_floor_pct": 2 * energy_floor / max(energies) * 100,
            "ncd_floor_pct": 2 * peak_floor / max(peaks) * 100,
            "nsd_e_floor_pct": energy_floor / (sum(energies) / len(energies)) * 100,
            "nsd_i_floor_pct": peak_floor / (sum(peaks) / len(peaks)) * 100}


def summary(normal, tight, context=None):
    """The figures of one subject at one corner, each spread with its floor in %."""
    energies = [entry["energy"] for entry in normal]
    peaks = [entry["peak"] for entry in normal]
    figures = {"ned_pct": spread.ned(energies), "ncd_pct": spread.ncd(peaks),
               "nsd_e_pct": spread.nsd(energies), "nsd_i_pct": spread.nsd(peaks)}
    energy_floor, peak_floor = floor(normal, tight, "energy"), floor(normal, tight, "peak")
    mean_energy, mean_peak = sum(energies) / len(energies), sum(peaks) / len(peaks)
    figures.update(spread_floors(energies, peaks, energy_floor, peak_floor))
    figures["mean_energy_fj"] = mean_energy * 1e15
    figures["mean_peak_ua"] = mean_peak * 1e6
    extras = [entry["extra"] for entry in normal]
    figures["extra_energy_fj"] = sum(extras) / len(extras) * 1e15
    with_extra = [e + x for e, x in zip(energies, extras)]
    figures["ned_with_extra_pct"] = spread.ned(with_extra)
    figures["nsd_e_with_extra_pct"] = spread.nsd(with_extra)
    for state in dict.fromkeys(entry["after"] for entry in normal):
        into = [entry["energy"] for entry in normal if entry["after"] == state]
        figures[f"energy_{state}_fj"] = sum(into) / len(into) * 1e15
    keyed = [(entry["before"], entry["after"]) for entry in normal]
    figures["memory_energy_pct"] = spread.memory([k + (e,) for k, e in zip(keyed, energies)])
    figures["memory_current_pct"] = spread.memory([k + (p,) for k, p in zip(keyed, peaks)])
    figures["memory_energy_floor_pct"] = 2 * energy_floor / mean_energy * 100
    figures["memory_current_floor_pct"] = 2 * peak_floor / mean_peak * 100
    if "delay" in normal[0]:
        delays = [entry["delay"] for entry in normal]
        figures["memory_delay_pct"] = spread.memory([k + (d,) for k, d in zip(keyed, delays)])
        figures["memory_delay_floor_pct"] = 2 * floor(normal, tight, "delay") / (sum(delays) / len(delays)) * 100
        # what the delay memory can be at most: the figure where it is resolved, else ten times its floor
        figures["memory_delay_bound_pct"] = max(figures["memory_delay_pct"], RESOLVED * figures["memory_delay_floor_pct"])
    if context:
        energies = [entry["energy"] for entry in context]
        figures["context_ned_pct"] = spread.ned(energies)
        figures["context_nsd_e_pct"] = spread.nsd(energies)
        figures["context_mean_energy_fj"] = sum(energies) / len(energies) * 1e15
    return figures


def resolved(figures, name):
    """Whether a spread or memory figure stands at least RESOLVED times above its noise floor."""
    return figures[name] >= RESOLVED * figures[name.replace("_pct", "_floor_pct")]


def netlists_for(subject, extracted):
    cells = [cell for cell, _ in stimulus.KIT[subject]] if subject in stimulus.KIT else [subject]
    paths = [Path(extracted).resolve() / f"{cell}.spice" for cell in cells]
    for path in paths:
        if not path.is_file():
            raise StudyError(f"no extracted netlist {path}; run signoff extract first")
    return paths


def rail_pairs(subject, run, netlist, folder):
    """The rail-pair balance figures from the probe columns of a run's wave, with the wiring of its netlist."""
    try:
        wave = measure.read_wrdata(Path(folder) / "wave.txt", balance.columns(run))
        return balance.run_figures(subject, run, stimulus.subject_states(subject), wave, netlist,
                                   subject in stimulus.ADIABATIC)
    except (measure.MeasureError, balance.BalanceError) as error:
        raise StudyError(f"rail-pair balance of {subject}: {error}") from None


def _normal(run, header, netlists, vdd, folder, balanced):
    transitions = simulate(run, header, netlists, vdd, folder)
    return transitions, rail_pairs(run.subject, run, netlists[0], folder) if balanced else {}


def run_subject(subject, corner, header, netlists, folder, balanced=False):
    """Normal, tight and, for the dual-rail gates, in-context runs of one subject at one corner, side by
    side. A balanced subject's normal run also probes its input sources for the rail-pair balance."""
    vdd = float(corner["vdd"])
    folder = Path(folder)
    normal = stimulus.stimulus(subject, vdd)
    if balanced:
        normal.probes = balance.probes(stimulus.subject_states(subject))
    # threads are enough, since each one waits on an ngspice process of its own
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = [pool.submit(_normal, normal, header, netlists, vdd, folder / "normal", balanced),
                pool.submit(simulate, stimulus.stimulus(subject, vdd), header, netlists, vdd, folder / "tight", tight=True)]
        # the in-context run costs as much as the floor run, so it is made at the typical corner only
        if subject in stimulus.ADIABATIC + stimulus.SABL and corner["name"] == CONTEXT_CORNER:
            jobs.append(pool.submit(simulate, stimulus.stimulus(subject, vdd, context=True), header, netlists, vdd,
                                    folder / "context"))
        (transitions, pairs), tight, *context = [job.result() for job in jobs]
    return {**summary(transitions, tight, context[0] if context else None), **pairs}


def header_file(corner, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(f"* {corner['name']}\n"
                    f".lib {tech.pdk_root()}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner['process']}\n"
                    f".temp {corner['temp']}\n")
    return path.resolve()


def _job(subject, corner, extracted, build):
    folder = Path(build).resolve() / subject / corner["name"]
    header = header_file(corner, folder)
    return run_subject(subject, corner, header, netlists_for(subject, extracted), folder)


def study(subjects=stimulus.SUBJECTS, extracted="build/extracted", build="build/study", workers=None):
    """Every subject at both locked corners, one process a subject and corner."""
    workers = workers or len(os.sched_getaffinity(0)) or 1
    corners = ch.corners()
    results = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {(subject, name): pool.submit(_job, subject, corner, extracted, build)
                   for subject in subjects for name, corner in corners.items()}
        for key, future in futures.items():
            results[key] = future.result()
    return results


def _signoff(subject):
    """The corner, header, netlists and run folder that signoff hands a bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise StudyError(f"not run by signoff: {', '.join(missing)} unset")
    if subject not in stimulus.SUBJECTS:
        raise StudyError(f"unknown {subject}; known: {', '.join(stimulus.SUBJECTS)}")
    netlists = [Path(os.environ.get("SIGNOFF_NETLIST", ""))]
    if not netlists[0].is_file():
        raise StudyError("SIGNOFF_NETLIST names no netlist")
    # signoff extracts the bench's own cell; a second kit cell beside it comes from make extract
    if subject in stimulus.KIT:
        netlists += netlists_for(subject, "build/extracted")[1:]
    corner = {"name": os.environ["SIGNOFF_CORNER"], "vdd": os.environ["SIGNOFF_VDD"]}
    return corner, os.environ["SIGNOFF_HEADER"], netlists, Path(os.environ["SIGNOFF_DIR"])


def mismatch(subject):
    """NSD_E and NED of one mismatch sample: the header that signoff gives carries its seed."""
    corner, header, netlists, folder = _signoff(subject)
    vdd = float(corner["vdd"])
    transitions = simulate(stimulus.stimulus(subject, vdd), header, netlists, vdd, folder / "sample")
    energies = [entry["energy"] for entry in transitions]
    figures = {"nsd_e_pct": spread.nsd(energies), "ned_pct": spread.ned(energies)}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return figures


def bench(subject):
    """One subject at the corner that signoff gives, printed as signoff reads figures."""
    corner, header, netlists, folder = _signoff(subject)
    figures = run_subject(subject, corner, header, netlists, folder, balanced=subject in stimulus.BALANCED)
    (folder / "study.json").write_text(json.dumps({"subject": subject, "corner": corner["name"],
                                                   "figures": figures}, indent=1) + "\n")
    for name, value in figures.items():
        # a spread under ten times its floor is left out, so that no number stands for it
        if name in FIGURES + MEMORY and name in figures and not resolved(figures, name):
            continue
        print(f"{name} = {value:.6g}")
    return figures


def collected(spec):
    """The figures that the study benches of the last signoff run left in their folders."""
    results = {}
    for path in sorted(Path(spec).glob("study_*/*/study.json")):
        data = json.loads(path.read_text())
        results[(data["subject"], data["corner"])] = data["figures"]
    if not results:
        raise StudyError(f"no study results under {spec}; run signoff run first")
    order = list(ch.corners())
    return dict(sorted(results.items(),
                       key=lambda item: (stimulus.SUBJECTS.index(item[0][0]), order.index(item[0][1]))))


def table(results):
    """Rows of the study table: every subject and corner, with the paper beside the matching cells."""
    lines = ["| Cell | Corner | NED % | NCD % | NSD_E % | NSD_I % | Mean energy fJ | with DIS or CLK fJ "
             "| NED in context % | Memory E / I / delay % | Paper (Table 1) NED / NCD / NSD_E / NSD_I % |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for (subject, corner), figures in results.items():
        cells = []
        for name in FIGURES:
            value = figures[name]
            cells.append(f"{value:.2f}" if resolved(figures, name) else
                         f"not resolved (floor {figures[name.replace('_pct', '_floor_pct')]:.3f})")
        memory = [("n/a" if name not in figures else f"{figures[name]:.2f}" if resolved(figures, name) else
                   f"below floor ({figures[name.replace('_pct', '_floor_pct')]:.3f})")
                  for name in MEMORY]
        context = f"{figures['context_ned_pct']:.2f}" if "context_ned_pct" in figures else "n/a"
        paper = "n/a"
        if subject in PAPER:
            label, values = PAPER[subject]
            paper = f"{label}: " + " / ".join(f"{values[name]:g}" for name in FIGURES)
        extra = figures["mean_energy_fj"] + figures["extra_energy_fj"]
        lines.append(f"| {subject} | {corner} | " + " | ".join(cells) +
                     f" | {figures['mean_energy_fj']:.3f} | {extra:.3f} | {context} | {' / '.join(memory)} | {paper} |")
    return "\n".join(lines)
