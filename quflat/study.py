"""The cell study: supply energy, peak current and delay of every transition between input states.

Each cell runs through a de Bruijn order of its input states at 12.5 MHz on its extracted netlist.
Adiabatic cells evaluate on PC of phase 1 with inputs from phase 0 and DIS in the idle quarter; SABL
cells, saff and the kit's cells run on VDD with the inputs launched 10 ns after CLK falls. An
integrator in the deck gives the study's own energies, and quflat.spread recomputes them from the raw
waveforms. The normal run of a dual-rail cell or saff also writes its input sources' currents, from which
the study bench gives the rail-pair balance of quflat.balance.
"""

import json
import os
import re
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import characterise as ch
from . import balance, clock, measure, spice, spread, tech

LOAD = 0.004                       # pF on each output in every comparison between cells
RELTOL = 1e-6                      # at 1e-5 SABL energies move 0.3% against the floor run, over a tenth of their NED
# Largest time step of the normal run and of the floor run. ngspice takes the .tran step as its largest
# step, so it sets the run time. The kit cells' sharp supply spikes need the short steps for the
# trapezoid of quflat.spread to agree with the integrator.
STEPS_PS = {"cell": (100, 20), "kit": (20, 10)}
EDGE = 0.1                         # ns, input and CLK edges of the runs on VDD
LAUNCH = 10.0                      # ns after CLK falls, when the inputs of a run on VDD change
AGREEMENT = 0.1                    # % of the largest energy, between the study's and quflat.spread's
CONTEXT_CORNER = "typ_1p20V_25C"
RESOLVED = 10                      # a spread counts only from this many times its floor

# kit cells that stand for plain CMOS, with the net that each output drives
KIT = {"kit_and2": [("sg13g2_and2_1", "Y"), ("sg13g2_nand2_1", "Y_N")], "kit_xor2": [("sg13g2_xor2_1", "Y")]}
ADIABATIC = ["spgal_and2", "cpo_spgal_and2", "spgal_xor2", "cpo_spgal_xor2", "dr_buf"]
SABL = ["sabl_and2", "sabl_xor2", "sabl_xor3"]
SUBJECTS = ADIABATIC + SABL + ["saff"] + list(KIT)
BALANCED = ADIABATIC + SABL + ["saff"]    # whose study bench also gives the rail-pair balance
# the short paper's Table 1, for a GF(2^4) multiplier at 0.18 um and 1.8 V: compared, never judged
PAPER = {"spgal_and2": ("SPGAL", {"ned_pct": 10.7, "ncd_pct": 3.12, "nsd_e_pct": 2.99, "nsd_i_pct": 0.89}),
         "cpo_spgal_and2": ("CPO-SPGAL", {"ned_pct": 2.50, "ncd_pct": 0.49, "nsd_e_pct": 0.59, "nsd_i_pct": 0.14})}
FIGURES = ("ned_pct", "ncd_pct", "nsd_e_pct", "nsd_i_pct")
MEMORY = ("memory_energy_pct", "memory_current_pct", "memory_delay_pct")


class StudyError(RuntimeError):
    pass


def de_bruijn(symbols):
    """An order in which every ordered pair of symbols follows once; the first symbol settles."""
    count = len(symbols)
    sequence, digits = [], [0] * (2 * count)

    def extend(t, p):
        if t > 2:
            if 2 % p == 0:
                sequence.extend(digits[1:p + 1])
            return
        digits[t] = digits[t - p]
        extend(t + 1, p)
        for digit in range(digits[t - p] + 1, count):
            digits[t] = digit
            extend(t + 1, t)

    extend(1, 1)
    order = [symbols[index] for index in sequence]
    return order + [order[0]]


@dataclass
class Run:
    subject: str
    order: list                    # state names, the first one settles
    sources: dict                  # net -> source value
    supplies: dict                 # name -> (net, source) whose energy makes the figures
    extra: dict                    # DIS or CLK, printed apart
    instances: list                # netlist lines of the cells and loads
    windows: list                  # (start, end) in ns of each transition
    delays: list = field(default_factory=list)   # (trigger net, level share, target net, start) per transition
    stop: float = 0.0
    probes: list = field(default_factory=list)   # wave columns after the supplies', such as i(va)


def _states(subject):
    """The input states of a subject: its timing description's, and the two-input ones for the kit's cells."""
    return ch.STATES if subject in KIT else ch.CELLS[subject]().states


def _rising(subject, state):
    timing = ch.CELLS[subject]()
    for arc in timing.arcs:
        if arc.kind in ("edge", "clock") and arc.state == state:
            return arc.output
    raise StudyError(f"{subject} has no arc that raises an output in {state}")


def _ports(subject):
    return ch.CELLS[subject]().ports


def _instance(name, subject, nets):
    return f"{name} {' '.join(nets.get(port, port) for port in _ports(subject))} {subject}"


def adiabatic(subject, vdd, context=False, dis_edge=clock.DIS_EDGE):
    """The cell on PC1, its inputs as phase-0 trapezoids and DIS1 in the idle quarter. In context its
    outputs drive the A pair of a second copy on PC2, whose B pair, where it has one, holds B=1 from phase 1."""
    states = _states(subject)
    order = de_bruijn(list(states))
    cycles = len(order)
    pins = list(next(iter(states.values())))
    sources = {pin: clock.pwl(clock.power_clock_points(0), [states[name][pin] * vdd for name in order])
               for pin in pins}
    sources["PC1"] = clock.pwl(clock.power_clock_points(1), [vdd] * cycles)
    sources["DIS1"] = clock.pwl(clock.discharge_points(1, dis_edge), [vdd] * (cycles + 1))
    sources["VDD"], sources["VSS"] = f"{vdd}", "0"
    instances = [_instance("XDUT", subject, {"PC": "PC1", "DIS": "DIS1"})]
    if context:
        sources["PC2"] = clock.pwl(clock.power_clock_points(2), [vdd] * cycles)
        sources["DIS2"] = clock.pwl(clock.discharge_points(2, dis_edge), [vdd] * (cycles + 1))
        receiver = {"A": "Y", "A_N": "Y_N", "Y": "RY", "Y_N": "RY_N", "PC": "PC2", "DIS": "DIS2"}
        if "B" in pins:
            sources["RB"] = clock.pwl(clock.power_clock_points(1), [vdd] * cycles)
            sources["RB_N"] = "0"
            receiver.update(B="RB", B_N="RB_N")
        instances.append(_instance("XRCV", subject, receiver))
        instances += [f"CRY RY 0 {LOAD}p", f"CRY_N RY_N 0 {LOAD}p"]
    else:
        instances += [f"CY Y 0 {LOAD}p", f"CY_N Y_N 0 {LOAD}p"]
    start = clock.power_clock(1)["rise"][0]
    windows = [(start + cycle * clock.PERIOD, start + (cycle + 1) * clock.PERIOD) for cycle in range(1, len(order))]
    delays = [("PC1", 0.5, _rising(subject, states[name]), begin) for name, (begin, _) in zip(order[1:], windows)]
    return Run(subject, order, sources, {"PC1": ("PC1", "VPC1")}, {"DIS1": ("DIS1", "VDIS1")},
               instances, windows, delays, windows[-1][1] + 1)


def _launched(order, states, pin, vdd):
    """A rail that holds each state for a period and changes LAUNCH after the CLK fall before it."""
    points = [(0.0, states[order[0]][pin] * vdd)]
    for period, (before, after) in enumerate(zip(order, order[1:]), start=1):
        if states[before][pin] != states[after][pin]:
            change = period * clock.PERIOD - clock.QUARTER + LAUNCH
            points += [(change, states[before][pin] * vdd), (change + EDGE, states[after][pin] * vdd)]
    return "PWL(" + " ".join(f"{time:.4f}n {value:.4f}" for time, value in points) + ")"


def _clock(periods, vdd):
    """CLK high from 20 ns to 60 ns of every period, so each run starts in precharge."""
    high = [(clock.QUARTER + clock.CLK_RISE, 0.0), (clock.QUARTER + clock.CLK_RISE + EDGE, 1.0),
            (clock.QUARTER + clock.CLK_FALL, 1.0), (clock.QUARTER + clock.CLK_FALL + EDGE, 0.0)]
    return clock.pwl(clock.wrap(high), [vdd] * periods)


def on_vdd(subject, vdd, context=False):
    """SABL cells, saff and the kit's cells: VDD and, where clocked, CLK; inputs launched in precharge."""
    states = _states(subject)
    order = de_bruijn(list(states))
    style = "kit" if subject in KIT else "flop" if subject == "saff" else "sabl"
    pins = ("A", "B") if style == "kit" else list(next(iter(states.values())))
    sources = {pin: _launched(order, states, pin, vdd) for pin in pins}
    sources["VDD"], sources["VSS"] = f"{vdd}", "0"
    extra = {}
    if style == "kit":
        # every kit cell here has the ports of its output, A, B, VDD and VSS in that order
        instances = []
        for cell, net in KIT[subject]:
            instances += [f"X{cell} {net} A B VDD VSS {cell}", f"C{net} {net} 0 {LOAD}p"]
    else:
        sources["CLK"] = _clock(len(order), vdd)
        extra = {"CLK": ("CLK", "VCLK")}
        outputs = ("Q", "Q_N") if style == "flop" else ("Y", "Y_N")
        instances = [_instance("XDUT", subject, {"VDD": "VDD"})]
        if context:
            # a second copy on its own supply, its A pair on our outputs and every other pair at 1
            sources["VDDR"] = f"{vdd}"
            receiver = {"A": "Y", "A_N": "Y_N", "Y": "RY", "Y_N": "RY_N", "VDD": "VDDR"}
            for pin in pins:
                if pin[0] != "A":
                    receiver[pin] = f"R{pin}"
                    sources[f"R{pin}"] = "0" if pin.endswith("_N") else f"{vdd}"
            instances.append(_instance("XRCV", subject, receiver))
            instances += [f"CRY RY 0 {LOAD}p", f"CRY_N RY_N 0 {LOAD}p"]
        else:
            instances += [f"C{net} {net} 0 {LOAD}p" for net in outputs]
    windows = [(period * clock.PERIOD - clock.QUARTER, (period + 1) * clock.PERIOD - clock.QUARTER)
               for period in range(1, len(order))]
    delays = []
    if style == "sabl":
        delays = [("CLK", 0.5, _rising(subject, states[name]), begin + 2 * clock.QUARTER)
                  for name, (begin, _) in zip(order[1:], windows)]
    return Run(subject, order, sources, {"VDD": ("VDD", "VVDD")}, extra, instances, windows, delays,
               windows[-1][1] + clock.QUARTER)


def stimulus(subject, vdd, context=False):
    """The run of a subject: on the power clock for the adiabatic cells, on VDD for the others."""
    return (adiabatic if subject in ADIABATIC else on_vdd)(subject, vdd, context=context)


def deck(run, header, netlists, vdd, tight=False):
    """The deck of one run. The study's own energy is the voltage of a 1 pF integrator that the supplies'
    power charges, read at every window edge, a second way beside quflat.spread's trapezoid."""
    lines = [f"* cell study of {run.subject}", f".include {header}"]
    lines += [f".include {path}" for path in netlists]
    lines.append(f".option reltol={RELTOL / 10 if tight else RELTOL}")
    lines += [f"V{net} {net} 0 {value}" for net, value in run.sources.items()]
    lines += run.instances
    power = " + ".join(f"v({net}) * i({source})" for net, source in run.supplies.values())
    # held at zero through the operating point, so that leakage does not charge it before the run
    lines += [f"BENERGY 0 energy I = time > 0 ? -({power}) : 0", "CENERGY energy 0 1p", "RENERGY energy 0 1e15"]
    step, cap = STEPS_PS["kit" if run.subject in KIT else "cell"]
    lines.append(f".tran {step}p {run.stop:.4f}n" + (f" 0 {cap}p" if tight else ""))
    lines += [".control", "set num_threads=1", "run"]
    current = " + ".join(f"abs(i({source}))" for _, source in run.supplies.values())
    lines.append(f"let i_total = {current}")
    edges = [run.windows[0][0]] + [end for _, end in run.windows]
    for number, moment in enumerate(edges):
        lines.append(f"meas tran a{number} find v(energy) at={moment:.4f}n")
    for number, (start, end) in enumerate(run.windows):
        lines.append(f"meas tran i{number} max i_total from={start:.4f}n to={end:.4f}n")
    for number, (trigger, share, target, start) in enumerate(run.delays):
        lines.append(f"meas tran d{number} trig v({trigger}) val={share * vdd:.4f} td={start:.4f}n rise=1 "
                     f"targ v({target}) val={share * vdd:.4f} td={start:.4f}n rise=1")
    columns = [f"v({net}) i({source})" for net, source in {**run.supplies, **run.extra}.values()] + run.probes
    # 16 digits: the steps at PWL corners of a tight run are shorter than the default digits resolve
    lines += ["set numdgt=15", "set wr_singlescale", "set wr_vecnames", f"wrdata wave.txt {' '.join(columns)}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def _windows_file(run, folder):
    def columns(group):
        return {name: [f"v({net})".lower(), f"i({source})".lower()] for name, (net, source) in group.items()}

    transitions = [{"before": before, "after": after, "start": start * 1e-9, "end": end * 1e-9}
                   for (before, after), (start, end) in zip(zip(run.order, run.order[1:]), run.windows)]
    data = {"supplies": columns(run.supplies), "extra": columns(run.extra), "transitions": transitions}
    (Path(folder) / "windows.json").write_text(json.dumps(data, indent=1) + "\n")


def simulate(run, header, netlists, vdd, folder, tight=False):
    """Runs one deck and returns its transitions: energy (J), DIS or CLK energy and peak current (A) from
    quflat.spread, and delay (s) from .meas. Each energy must agree with the integrator's within AGREEMENT."""
    status, output = spice.run(folder, deck(run, header, netlists, vdd, tight))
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
                             f"from .meas and {second['energy_j'] * 1e15:.4f} fJ from quflat.spread")
        entry = {"before": second["before"], "after": second["after"], "energy": second["energy_j"],
                 "peak": second["peak_a"], "extra": second["extra_energy_j"]}
        if run.delays:
            entry["delay"] = found[f"d{number}"]
        transitions.append(entry)
    if len(transitions) != len(run.windows):
        raise StudyError(f"{folder}: quflat.spread found {len(transitions)} of {len(run.windows)} transitions")
    return transitions


def floor(normal, tight, key):
    """Largest change of a figure of one transition between the normal and the tight run."""
    return max(abs(a[key] - b[key]) for a, b in zip(normal, tight))


def summary(normal, tight, context=None):
    """The figures of one subject at one corner, each spread with its floor in %."""
    energies = [entry["energy"] for entry in normal]
    peaks = [entry["peak"] for entry in normal]
    figures = {"ned_pct": spread.ned(energies), "ncd_pct": spread.ncd(peaks),
               "nsd_e_pct": spread.nsd(energies), "nsd_i_pct": spread.nsd(peaks)}
    energy_floor, peak_floor = floor(normal, tight, "energy"), floor(normal, tight, "peak")
    mean_energy, mean_peak = sum(energies) / len(energies), sum(peaks) / len(peaks)
    figures["ned_floor_pct"] = 2 * energy_floor / max(energies) * 100
    figures["ncd_floor_pct"] = 2 * peak_floor / max(peaks) * 100
    figures["nsd_e_floor_pct"] = energy_floor / mean_energy * 100
    figures["nsd_i_floor_pct"] = peak_floor / mean_peak * 100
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
    cells = [cell for cell, _ in KIT[subject]] if subject in KIT else [subject]
    paths = [Path(extracted).resolve() / f"{cell}.spice" for cell in cells]
    for path in paths:
        if not path.is_file():
            raise StudyError(f"no extracted netlist {path}; run signoff extract first")
    return paths


def rail_pairs(subject, run, netlist, folder):
    """The rail-pair balance figures from the probe columns of a run's wave, with the wiring of its netlist."""
    try:
        wave = measure.read_wrdata(Path(folder) / "wave.txt", balance.columns(run))
        return balance.run_figures(subject, run, _states(subject), wave, netlist, subject in ADIABATIC)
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
    normal = stimulus(subject, vdd)
    if balanced:
        normal.probes = balance.probes(_states(subject))
    # threads are enough, since each one waits on an ngspice process of its own
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = [pool.submit(_normal, normal, header, netlists, vdd, folder / "normal", balanced),
                pool.submit(simulate, stimulus(subject, vdd), header, netlists, vdd, folder / "tight", tight=True)]
        # the in-context run costs as much as the floor run, so it is made at the typical corner only
        if subject in ADIABATIC + SABL and corner["name"] == CONTEXT_CORNER:
            jobs.append(pool.submit(simulate, stimulus(subject, vdd, context=True), header, netlists, vdd,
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


def study(subjects=SUBJECTS, extracted="build/extracted", build="build/study", workers=None):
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
    if subject not in SUBJECTS:
        raise StudyError(f"unknown {subject}; known: {', '.join(SUBJECTS)}")
    netlists = [Path(os.environ.get("SIGNOFF_NETLIST", ""))]
    if not netlists[0].is_file():
        raise StudyError("SIGNOFF_NETLIST names no netlist")
    # signoff extracts the bench's own cell; a second kit cell beside it comes from make extract
    if subject in KIT:
        netlists += netlists_for(subject, "build/extracted")[1:]
    corner = {"name": os.environ["SIGNOFF_CORNER"], "vdd": os.environ["SIGNOFF_VDD"]}
    return corner, os.environ["SIGNOFF_HEADER"], netlists, Path(os.environ["SIGNOFF_DIR"])


def mismatch(subject):
    """NSD_E and NED of one mismatch sample: the header that signoff gives carries its seed."""
    corner, header, netlists, folder = _signoff(subject)
    vdd = float(corner["vdd"])
    transitions = simulate(stimulus(subject, vdd), header, netlists, vdd, folder / "sample")
    energies = [entry["energy"] for entry in transitions]
    figures = {"nsd_e_pct": spread.nsd(energies), "ned_pct": spread.ned(energies)}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return figures


def bench(subject):
    """One subject at the corner that signoff gives, printed as signoff reads figures."""
    corner, header, netlists, folder = _signoff(subject)
    figures = run_subject(subject, corner, header, netlists, folder, balanced=subject in BALANCED)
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
    return dict(sorted(results.items(), key=lambda item: (SUBJECTS.index(item[0][0]), order.index(item[0][1]))))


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
