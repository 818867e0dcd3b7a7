"""The block study: data-dependent supply energy of the GF(2^4) multiplier's four extracted blocks.

Every version runs the same operand sequence at 12.5 MHz on its extracted netlist. An adiabatic
version's stage k runs on PC<k> one quarter after stage k-1, its operands ramp in on phase 0, and each
stage's energy is taken over its own 80 ns from its PC rise and summed per transition through the
pipeline. The baseline and the SABL version draw from VDD, per clock cycle. DIS and the clocks stand in a
column of their own. Every transition's product is decoded from the simulation and compared with the
model; a wrong product or a pair of rails that is not one high and one low fails the run.
"""

import json
import os
import random
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..block import gf16
from ..models import clock, spice
from . import spread
from .study import RESOLVED, header_file, resolved, spread_floors

VERSIONS = {"baseline": "gf16_mul", "spgal": "gf16_mul_spgal", "cpo_spgal": "gf16_mul_cpo_spgal",
            "sabl": "gf16_mul_sabl"}
ADIABATIC = ("spgal", "cpo_spgal")
DUAL_RAIL = ("spgal", "cpo_spgal", "sabl")
STAGES = 6                         # depths 0 to 5 of the adiabatic versions, each on its own PC and DIS
BITS = 4
SEED = 2026                        # the operand sequence of CI
TRANSITIONS = 64                   # counted transitions in CI
FLOOR_TRANSITIONS = 8              # the first ones, run again at tight settings for the floors
AGREEMENT = 0.1                    # % of the largest transition energy, between integrator and trapezoids
GOOD, BAD = 0.9, 0.1               # shares of VDD: a rail that is high, and one that is low
EDGE = 0.1                         # ns, the edges of clocks and operands on VDD
# VDD clocks (the baseline's clk and the SABL version's CLK), as the rewrite's Verilog bench runs them:
# CLK high from 20 to 60 ns, SCLK from 55 to 58 ns, operands launched at 40 ns of their period
CLK_RISE, CLK_FALL, SCLK_RISE, SCLK_WIDTH, LAUNCH = 20.0, 60.0, 55.0, 3.0, 40.0
# reltol and largest step in ps of the normal and the floor runs: the cheapest normal settings at which the
# integrator agrees with the trapezoids within AGREEMENT at both corners, and for the floor twice the step
# resolution and a ten times tighter reltol (doc/demonstrator.rst, section Block study settings)
SETTINGS = {"baseline": ((1e-5, 1000), (1e-6, 500)), "spgal": ((1e-3, 125), (1e-4, 62.5)),
            "cpo_spgal": ((1e-3, 150), (1e-4, 75)), "sabl": ((1e-5, 1000), (1e-6, 500))}


class BlockStudyError(RuntimeError):
    pass


def operand_pairs(count, seed=SEED):
    """A settling pair, `count` counted pairs and a trailing pair, drawn from a fixed seed. A counted
    transition goes from the pair before into its own; the trailing pair is launched in the last counted
    cycle, as every counted pair's successor is, and is not counted."""
    if count < 1:
        raise BlockStudyError(f"a study needs at least one counted transition, not {count}")
    draw = random.Random(seed)
    return [(draw.randrange(16), draw.randrange(16)) for _ in range(count + 2)]


def every_pair(seed=SEED):
    """All 256 pairs once each as counted pairs, in an order drawn from a fixed seed, between a settling and
    a trailing pair."""
    pairs = [(a, b) for a in range(16) for b in range(16)]
    random.Random(seed).shuffle(pairs)
    return [pairs[-1]] + pairs + [pairs[0]]


@dataclass
class Part:
    """One supply's share of a transition: its energy and peak current in a window, in ns."""
    supply: str
    start: float
    end: float


@dataclass
class Stimulus:
    version: str
    pairs: list                    # (a, b), the first one settles
    sources: dict                  # net -> source value
    supplies: dict                 # name -> (net, source), whose energy makes the figures
    extra: dict                    # DIS or the clocks, printed apart
    parts: list                    # per counted transition, its Parts on the supplies
    extra_parts: list              # per counted transition, its Parts on the extra supplies
    samples: list                  # per counted transition, (time in ns, product) at which it is decoded
    outputs: list                  # per product bit, its (true net, false net or None)
    ports: list                    # the block's nets in its port order
    stop: float
    loads: dict = field(default_factory=dict)    # net -> F of a capacitor added at a port


def _bit(value, index):
    return (value >> index) & 1


def _vdd_pwl(levels, change, vdd):
    """A rail that takes levels[t] from `change` ns of period t, with EDGE ns edges."""
    points = [(0.0, levels[0] * vdd)]
    for period, (before, after) in enumerate(zip(levels, levels[1:]), start=1):
        if before != after:
            moment = period * clock.PERIOD + change
            points += [(moment, before * vdd), (moment + EDGE, after * vdd)]
    return "PWL(" + " ".join(f"{time:.4f}n {value:.4f}" for time, value in points) + ")"


def _pulses(periods, rise, width, vdd, inverted=False):
    """A clock high from `rise` for `width` ns of every period, or its complement."""
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    points = [(0.0, low)]
    for period in range(periods):
        start = period * clock.PERIOD + rise
        points += [(start, low), (start + EDGE, high), (start + width, high), (start + width + EDGE, low)]
    return "PWL(" + " ".join(f"{time:.4f}n {value:.4f}" for time, value in points) + ")"


def _adiabatic(version, pairs, vdd):
    """Operands as phase-0 trapezoids, one pair a period; stage k on PC<k> with the waveform of phase k+1,
    so that each stage evaluates while the one before holds. Pair t's stage k rises at 80 t + 20 (k+1) ns."""
    periods = len(pairs) + 2
    sources = {"VDD": f"{vdd}", "VSS": "0"}
    # after the last pair both rails of every operand stay low, so that no further pair enters
    for name, operand in (("a", 0), ("b", 1)):
        for index in range(BITS):
            levels = [_bit(pair[operand], index) for pair in pairs]
            sources[f"{name}_{index}"] = clock.pwl(clock.power_clock_points(0), [vdd * level for level in levels] + [0, 0])
            sources[f"{name}_{index}_N"] = clock.pwl(clock.power_clock_points(0),
                                                     [vdd * (1 - level) for level in levels] + [0, 0])
    supplies, extra = {}, {}
    for stage in range(STAGES):
        phase = (stage + 1) % clock.PHASES
        sources[f"PC{stage}"] = clock.pwl(clock.power_clock_points(phase), [vdd] * periods)
        sources[f"DIS{stage}"] = clock.pwl(clock.discharge_points(phase), [vdd] * periods)
        supplies[f"PC{stage}"] = (f"PC{stage}", f"VPC{stage}")
        extra[f"DIS{stage}"] = (f"DIS{stage}", f"VDIS{stage}")
    parts, extra_parts, samples = [], [], []
    for t in range(1, len(pairs) - 1):
        starts = [t * clock.PERIOD + (stage + 1) * clock.QUARTER for stage in range(STAGES)]
        parts.append([Part(f"PC{stage}", start, start + clock.PERIOD) for stage, start in enumerate(starts)])
        extra_parts.append([Part(f"DIS{stage}", start, start + clock.PERIOD) for stage, start in enumerate(starts)])
        # the last stage holds the product in the second quarter after its rise
        samples.append((starts[-1] + clock.QUARTER + clock.QUARTER / 2, gf16.multiply(*pairs[t])))
    outputs = [(f"p_{index}", f"p_{index}_N") for index in range(BITS)]
    ports = ([f"{name}_{index}{rail}" for name in "ab" for index in range(BITS) for rail in ("", "_N")] +
             [f"p_{index}{rail}" for index in range(BITS) for rail in ("", "_N")] +
             [f"PC{stage}" for stage in range(STAGES)] + [f"DIS{stage}" for stage in range(STAGES)] + ["VDD", "VSS"])
    stop = parts[-1][-1].end + 1
    return Stimulus(version, pairs, sources, supplies, extra, parts, extra_parts, samples, outputs, ports, stop)


def _on_vdd(version, pairs, vdd):
    """Operands change at LAUNCH ns of their period. The baseline's operand registers take pair t when clk
    rises at 80 (t+1) + 20 ns, the SABL version's when CLK_N rises at 80 t + 60 ns, and in both the clock
    cycle from 80 (t+1) + 20 ns, in which the logic evaluates pair t, is its transition. Its product is
    decoded once the product registers have taken it."""
    periods = len(pairs) + 3
    sources = {"VDD": f"{vdd}", "VSS": "0"}
    sabl = version == "sabl"
    for name, operand in (("a", 0), ("b", 1)):
        for index in range(BITS):
            levels = [_bit(pair[operand], index) for pair in pairs]
            if sabl:
                sources[f"{name}_{index}"] = _vdd_pwl(levels, LAUNCH, vdd)
                sources[f"{name}_{index}_N"] = _vdd_pwl([1 - level for level in levels], LAUNCH, vdd)
            else:
                sources[f"{name}{index}"] = _vdd_pwl(levels, LAUNCH, vdd)
    if sabl:
        sources["CLK"] = _pulses(periods, CLK_RISE, CLK_FALL - CLK_RISE, vdd)
        sources["CLK_N"] = _pulses(periods, CLK_RISE, CLK_FALL - CLK_RISE, vdd, inverted=True)
        sources["SCLK"] = _pulses(periods, SCLK_RISE, SCLK_WIDTH, vdd)
        extra = {name: (name, f"V{name}") for name in ("CLK", "CLK_N", "SCLK")}
        outputs = [(f"p_{index}", f"p_{index}_N") for index in range(BITS)]
        ports = ([f"{name}_{index}{rail}" for name in "ab" for index in range(BITS) for rail in ("", "_N")] +
                 [f"p_{index}{rail}" for index in range(BITS) for rail in ("", "_N")] +
                 ["CLK", "CLK_N", "SCLK", "VDD", "VSS"])
        # the product registers take pair t's product at SCLK, 35 ns into its cycle, and hold it until
        # the next SCLK
        held = clock.PERIOD - CLK_RISE
    else:
        sources["clk"] = _pulses(periods, CLK_RISE, CLK_FALL - CLK_RISE, vdd)
        extra = {"clk": ("clk", "Vclk")}
        outputs = [(f"p{index}", None) for index in range(BITS)]
        ports = (["clk"] + [f"a{index}" for index in range(BITS)] + [f"b{index}" for index in range(BITS)] +
                 [f"p{index}" for index in range(BITS)] + ["VDD", "VSS"])
        # the product register takes pair t's product at the clk rise that ends its cycle
        held = clock.PERIOD + CLK_FALL - CLK_RISE
    supplies = {"VDD": ("VDD", "VVDD")}
    parts, extra_parts, samples = [], [], []
    for t in range(1, len(pairs) - 1):
        start = (t + 1) * clock.PERIOD + CLK_RISE
        parts.append([Part("VDD", start, start + clock.PERIOD)])
        extra_parts.append([Part(name, start, start + clock.PERIOD) for name in extra])
        samples.append((start + held, gf16.multiply(*pairs[t])))
    stop = max(samples[-1][0], parts[-1][-1].end) + 1
    return Stimulus(version, pairs, sources, supplies, extra, parts, extra_parts, samples, outputs, ports, stop)


def stimulus(version, pairs, vdd):
    if version not in VERSIONS:
        raise BlockStudyError(f"unknown version {version}; known: {', '.join(VERSIONS)}")
    return (_adiabatic if version in ADIABATIC else _on_vdd)(version, pairs, vdd)


def subckt_ports(netlist, name):
    """The port list of subcircuit `name` in an extracted netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise BlockStudyError(f"no extracted netlist {path}")
    text = path.read_text().replace("\n+", " ")
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise BlockStudyError(f"{path} holds no subcircuit {name}")
    return match.group(1).split()


def _port_net(port):
    """The deck's net for a block port: a[0] becomes a0, so that no net holds brackets."""
    return re.sub(r"\[(\d+)\]", r"\1", port)


def deck(run, header, netlist, vdd, reltol, step_ps):
    """The deck of one run. An integrator for each supply (a 1 pF capacitor that the supply's power
    charges) is written beside the raw currents, a second way to the energies beside the trapezoids."""
    name = VERSIONS[run.version]
    ports = subckt_ports(netlist, name)
    nets = [_port_net(port) for port in ports]
    if sorted(nets) != sorted(run.ports):
        raise BlockStudyError(f"{netlist}: ports {' '.join(ports)} are not those of the {run.version} stimulus")
    lines = [f"* block study of {run.version}", f".include {header}", f".include {netlist}",
             # KLU: the routed blocks' coupling capacitors make the default sparse solver's factorisation take
             # over the run (doc/demonstrator.rst, section Block study settings)
             f".option reltol={reltol:g} klu"]
    lines += [f"V{net} {net} 0 {value}" for net, value in run.sources.items()]
    lines.append(f"XDUT {' '.join(nets)} {name}")
    lines += [f"CLOAD_{net} {net} 0 {farads:g}" for net, farads in run.loads.items()]
    columns = []
    for group in (run.supplies, run.extra):
        for label, (net, source) in group.items():
            # held at zero through the operating point, so that leakage does not charge it before the run
            lines += [f"BE{label} 0 e_{label} I = time > 0 ? -(v({net}) * i({source})) : 0",
                      f"CE{label} e_{label} 0 1p", f"RE{label} e_{label} 0 1e15"]
            columns += [f"v({net})", f"i({source})", f"v(e_{label})"]
    for true, false in run.outputs:
        columns += [f"v({true})"] + ([f"v({false})"] if false else [])
    lines.append(f".tran {step_ps}p {run.stop:.4f}n 0 {step_ps}p")
    lines += [".control", "set num_threads=1", "run", "set numdgt=15", "set wr_singlescale", "set wr_vecnames",
              f"wrdata wave.txt {' '.join(dict.fromkeys(columns))}", ".endc", ".end", ""]
    return "\n".join(lines)


# reading a run
def _level(wave, net, moment):
    return spread.interpolate(wave["time"], wave[f"v({net})".lower()], moment * 1e-9)


def decode(run, wave, vdd):
    """Failures of the run's products: each bit's rails read at its sample time."""
    failures = []
    for number, (moment, product) in enumerate(run.samples, start=1):
        if not wave["time"][0] <= moment * 1e-9 <= wave["time"][-1]:
            failures.append(f"transition {number}: the wave ends before its product at {moment} ns")
            continue
        for index, (true, false) in enumerate(run.outputs):
            high = _level(wave, true, moment)
            low = _level(wave, false, moment) if false else vdd - high
            expected = _bit(product, index)
            if high >= GOOD * vdd and low <= BAD * vdd:
                found = 1
            elif high <= BAD * vdd and low >= GOOD * vdd:
                found = 0
            else:
                failures.append(f"transition {number} {run.pairs[number]}: p{index} is an illegal pair "
                                f"({high:.3f} V and {low:.3f} V)" if false else
                                f"transition {number} {run.pairs[number]}: p{index} is at {high:.3f} V")
                continue
            if found != expected:
                failures.append(f"transition {number} {run.pairs[number]}: p{index} is {found}, the model gives {expected}")
    return failures


def _columns(group):
    return {label: (f"v({net})".lower(), f"i({source})".lower()) for label, (net, source) in group.items()}


def transitions(run, wave):
    """Energy (J), peak current (A) and the extra supplies' energy (J) of every counted transition, and
    each energy again from the integrators."""
    supplies, extra = _columns(run.supplies), _columns(run.extra)
    found = []
    for number, (parts, extra_parts) in enumerate(zip(run.parts, run.extra_parts), start=1):
        label = f"{run.version} transition {number}"
        energy = peak = integrated = 0.0
        for part in parts:
            own = {part.supply: supplies[part.supply]}
            start, end = part.start * 1e-9, part.end * 1e-9
            energy += spread.energy(wave, own, start, end, label)
            peak = max(peak, spread.peak_current(wave, own, start, end, label))
            column = f"v(e_{part.supply})".lower()
            integrated += (spread.interpolate(wave["time"], wave[column], end) -
                           spread.interpolate(wave["time"], wave[column], start)) * 1e-12
        spent = sum(spread.energy(wave, {part.supply: extra[part.supply]}, part.start * 1e-9, part.end * 1e-9, label)
                    for part in extra_parts)
        found.append({"energy": energy, "integrated": integrated, "peak": peak, "extra": spent})
    return found


def agreement(found):
    """Largest difference between the trapezoid and the integrator energies, in % of the largest energy."""
    scale = max(abs(entry["energy"]) for entry in found)
    if scale <= 0:
        raise BlockStudyError("no transition draws energy")
    return max(abs(entry["energy"] - entry["integrated"]) for entry in found) / scale * 100


def simulate(run, header, netlist, vdd, folder, reltol, step_ps):
    """One run: its transitions, its integrator agreement in % and the failures of its products."""
    folder = Path(folder)
    status, output = spice.run(folder, deck(run, header, netlist, vdd, reltol, step_ps))
    if status != 0 or re.search(r"\berror\b", output, re.I):
        raise BlockStudyError(f"ngspice failed in {folder}, see {folder / 'ngspice.out'}")
    try:
        wave = spread.read_wave(folder / "wave.txt")
    except spread.SpreadError as error:
        raise BlockStudyError(str(error)) from None
    found = transitions(run, wave)
    result = {"transitions": found, "agreement_pct": agreement(found), "failures": decode(run, wave, vdd)}
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


# figures
def figures(found):
    energies = [entry["energy"] for entry in found]
    peaks = [entry["peak"] for entry in found]
    extras = [entry["extra"] for entry in found]
    return {"ned_pct": spread.ned(energies), "ncd_pct": spread.ncd(peaks), "nsd_e_pct": spread.nsd(energies),
            "nsd_i_pct": spread.nsd(peaks), "mean_energy_fj": sum(energies) / len(energies) * 1e15,
            "mean_peak_ua": sum(peaks) / len(peaks) * 1e6, "extra_energy_fj": sum(extras) / len(extras) * 1e15}


def deviation_floor(normal, tight, key):
    """Largest change of a transition's deviation from its own run's mean, over the transitions that both
    runs hold: an offset that moves every transition alike leaves it alone."""
    count = len(tight)
    if count < 2 or len(normal) < count:
        raise BlockStudyError(f"a floor needs at least two transitions in both runs, not {len(normal)} and {count}")
    first = [entry[key] for entry in normal[:count]]
    second = [entry[key] for entry in tight]
    mean_first, mean_second = sum(first) / count, sum(second) / count
    return max(abs((a - mean_first) - (b - mean_second)) for a, b in zip(first, second))


def with_floors(found, tight):
    """The figures of a normal run, each spread with its floor in % from the tight run of its first transitions."""
    result = figures(found)
    result.update(spread_floors([entry["energy"] for entry in found], [entry["peak"] for entry in found],
                                deviation_floor(found, tight, "energy"), deviation_floor(found, tight, "peak")))
    return result


def bound(result, name):
    """A figure where it is resolved, else ten times its floor: the most that it can be."""
    return result[name] if resolved(result, name) else RESOLVED * result[name.replace("_pct", "_floor_pct")]


def ratio(version, baseline):
    """NSD_E of a dual-rail version over the baseline's: the version's bound over the baseline's figure. A
    baseline that is not resolved gives no ratio."""
    if not resolved(baseline, "nsd_e_pct"):
        raise BlockStudyError("the baseline's NSD_E is not resolved, so no ratio stands against it")
    return bound(version, "nsd_e_pct") / baseline["nsd_e_pct"]


# the study of every version at one corner
FIGURES = ("ned_pct", "ncd_pct", "nsd_e_pct", "nsd_i_pct")
RESULTS = "blocks.json"
EXTRACTED = "build/extracted"      # where signoff extract writes every block's netlist


def netlists_beside(netlist):
    """Every version's extracted netlist, from the folder of the one that signoff hands the bench."""
    # absolute, since ngspice runs in each run's own folder
    folder = Path(netlist).resolve().parent
    found = {version: folder / f"{name}.spice" for version, name in VERSIONS.items()}
    missing = [str(path) for path in found.values() if not path.is_file()]
    if missing:
        raise BlockStudyError(f"no extracted netlist {', '.join(missing)}")
    return found


def corner_study(pairs, corner, header, netlists, folder, floors=FLOOR_TRANSITIONS, workers=None):
    """Every version's normal and tight runs at one corner, side by side. Returns the figures of every version
    that decodes and agrees with its integrators, and the failures of the others."""
    vdd = float(corner["vdd"])
    workers = workers or len(os.sched_getaffinity(0)) or 1
    folder = Path(folder)
    jobs = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        # the tight run keeps the pair that follows its last counted one, so that cycle sees the same launch
        for version in VERSIONS:
            (reltol, step), (tight_reltol, tight_step) = SETTINGS[version]
            jobs[version] = (
                pool.submit(simulate, stimulus(version, pairs, vdd), header, netlists[version], vdd,
                            folder / version / "normal", reltol, step),
                pool.submit(simulate, stimulus(version, pairs[:floors + 2], vdd), header, netlists[version], vdd,
                            folder / version / "tight", tight_reltol, tight_step))
        runs = {version: (normal.result(), tight.result()) for version, (normal, tight) in jobs.items()}
    results, failures = {}, {}
    for version, (normal, tight) in runs.items():
        found = []
        for run, kind in ((normal, "normal"), (tight, "tight")):
            found += [f"{kind} run, {failure}" for failure in run["failures"]]
            if run["agreement_pct"] > AGREEMENT:
                found.append(f"{kind} run, the integrators and the trapezoids differ by {run['agreement_pct']:.3f}% "
                             f"of the largest energy, more than {AGREEMENT}%")
        if found:
            failures[version] = found
            continue
        results[version] = with_floors(normal["transitions"], tight["transitions"])
        results[version]["agreement_pct"] = normal["agreement_pct"]
    if "baseline" in results:
        for version in DUAL_RAIL:
            if version in results:
                try:
                    results[version]["nsd_e_ratio"] = ratio(results[version], results["baseline"])
                except BlockStudyError as error:
                    failures.setdefault(version, []).append(str(error))
    return results, failures


def printed(results):
    """The figures as signoff reads them: a spread under ten times its floor is left out."""
    lines = []
    for version, figures in results.items():
        for name, value in figures.items():
            if name in FIGURES and not resolved(figures, name):
                continue
            if name == "nsd_e_ratio":
                lines.append(f"nsd_e_ratio_{version} = {value:.6g}")
            else:
                lines.append(f"{version}_{name} = {value:.6g}")
    return lines


def bench():
    """The block study at the corner that signoff gives, 64 transitions from the fixed seed. A version that
    fails prints no figure, and the bench fails after printing the others."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockStudyError(f"not run by signoff: {', '.join(missing)} unset")
    corner = {"name": os.environ["SIGNOFF_CORNER"], "vdd": os.environ["SIGNOFF_VDD"]}
    folder = Path(os.environ["SIGNOFF_DIR"])
    # signoff extracts the bench's own cell, the baseline; the dual-rail blocks come from signoff extract
    netlists = netlists_beside(Path(EXTRACTED) / f"{VERSIONS['baseline']}.spice")
    netlists["baseline"] = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    results, failures = corner_study(operand_pairs(TRANSITIONS), corner, os.environ["SIGNOFF_HEADER"], netlists,
                                     folder)
    (folder / RESULTS).write_text(json.dumps({"corner": corner["name"], "transitions": TRANSITIONS,
                                              "results": results, "failures": failures}, indent=1) + "\n")
    print("\n".join(printed(results)))
    if failures:
        raise BlockStudyError(summary(failures))
    return results


def summary(failures):
    """The failures of every version, the first few of each."""
    parts = []
    for version, found in failures.items():
        more = f" and {len(found) - 4} more" if len(found) > 4 else ""
        parts.append(f"{version}: {'; '.join(found[:4])}{more}")
    return " | ".join(parts)


# the study outside signoff: make block-study and make study-all
PAPER = {"spgal": ("SPGAL", {"ned_pct": 10.7, "ncd_pct": 3.12, "nsd_e_pct": 2.99, "nsd_i_pct": 0.89}),
         "cpo_spgal": ("CPO-SPGAL", {"ned_pct": 2.50, "ncd_pct": 0.49, "nsd_e_pct": 0.59, "nsd_i_pct": 0.14})}


def _shown(figures, name):
    if resolved(figures, name):
        return f"{figures[name]:.3f}"
    return f"not resolved (under {RESOLVED * figures[name.replace('_pct', '_floor_pct')]:.3f})"


def table(found):
    """The comparison, one row a version and corner: NSD_E against the baseline's with its margin, the other
    figures and the floors, the short paper's Table 1 beside the adiabatic versions."""
    lines = ["| Version | Corner | NSD_E % | NSD_E over baseline | Margin | NED % | NCD % | NSD_I % "
             "| Floors NSD_E / NED / NCD / NSD_I % | Mean energy fJ | Paper NED / NCD / NSD_E / NSD_I % |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, results in found.items():
        for version, figures in results.items():
            if "nsd_e_ratio" in figures:
                value = figures["nsd_e_ratio"]
                against, margin = f"{value:.3f}", f"{(1 - value) * 100:+.1f}%"
            else:
                against, margin = "reference", ""
            floors = " / ".join(f"{figures[name.replace('_pct', '_floor_pct')]:.3f}"
                                for name in ("nsd_e_pct", "ned_pct", "ncd_pct", "nsd_i_pct"))
            paper = "n/a"
            if version in PAPER:
                label, values = PAPER[version]
                paper = f"{label}: " + " / ".join(f"{values[name]:g}" for name in FIGURES)
            lines.append(f"| {version} | {corner} | {_shown(figures, 'nsd_e_pct')} | {against} | {margin} | "
                         f"{_shown(figures, 'ned_pct')} | {_shown(figures, 'ncd_pct')} | {_shown(figures, 'nsd_i_pct')} | "
                         f"{floors} | {figures['mean_energy_fj']:.1f} | {paper} |")
    return "\n".join(lines)


def study(pairs, corners, netlists=EXTRACTED, build="build/blocks", workers=None):
    """Every version at every corner, the corners side by side: ({corner: {version: figures}},
    {corner: {version: failures}})."""
    paths = netlists_beside(Path(netlists) / f"{VERSIONS['baseline']}.spice")
    workers = workers or len(os.sched_getaffinity(0)) or 1
    # each corner's pool takes its share of the cores, the rest going to the first ones
    shares = [workers // len(corners) + (index < workers % len(corners)) for index in range(len(corners))]
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        jobs = {}
        for (name, corner), share in zip(corners.items(), shares):
            folder = Path(build) / name
            jobs[name] = pool.submit(corner_study, pairs, corner, header_file(corner, folder), paths, folder,
                                     workers=max(share, 1))
        found, failed = {}, {}
        for name, job in jobs.items():
            found[name], failed[name] = job.result()
            (Path(build) / name / RESULTS).write_text(json.dumps(
                {"corner": name, "transitions": len(pairs) - 2, "results": found[name], "failures": failed[name]},
                indent=1) + "\n")
    return found, failed


# hand check: a known capacitor on the baseline's p0
CHECK_LOAD = 20e-15                # F
CHECK_TOLERANCE = 5.0              # % of C V^2


def raises_p0(pairs):
    """The counted transitions in whose cycle the baseline's product register raises p0: at the cycle's first
    clk edge it takes the product of the pair before, in place of the one before that. The first counted
    cycle replaces the register's level from power-up, so it is left out."""
    products = [gf16.multiply(*pair) & 1 for pair in pairs]
    return {t: products[t - 1] == 1 and products[t - 2] == 0 for t in range(2, len(pairs) - 1)}


def load_check(bare, loaded, pairs, vdd, farads=CHECK_LOAD):
    """Each transition's energy with a capacitor on p0 less that without, against C V^2 where p0 rises and
    nothing where it does not: rows of (transition, rises, found J, expected J), and the failures beyond
    CHECK_TOLERANCE of C V^2."""
    if len(bare) != len(loaded) or len(bare) != len(pairs) - 2:
        raise BlockStudyError(f"the runs hold {len(bare)} and {len(loaded)} transitions, the pairs {len(pairs) - 2}")
    swing = farads * vdd ** 2
    rows, failures = [], []
    for t, rises in raises_p0(pairs).items():
        found = loaded[t - 1]["energy"] - bare[t - 1]["energy"]
        expected = swing if rises else 0.0
        rows.append((t, rises, found, expected))
        if abs(found - expected) > CHECK_TOLERANCE / 100 * swing:
            failures.append(f"transition {t}: {found * 1e15:.2f} fJ more with {farads * 1e15:g} fF on p0, "
                            f"expected {expected * 1e15:.2f} fJ")
    return rows, failures


def hand_check(corner, netlists, folder, count=FLOOR_TRANSITIONS, farads=CHECK_LOAD):
    """The baseline's first transitions with and without a capacitor on p0, side by side."""
    vdd = float(corner["vdd"])
    pairs = operand_pairs(count)
    (reltol, step), _ = SETTINGS["baseline"]
    header = header_file(corner, folder)
    loaded = stimulus("baseline", pairs, vdd)
    loaded.loads = {"p0": farads}
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(simulate, stimulus("baseline", pairs, vdd), header, netlists["baseline"], vdd,
                            Path(folder) / "bare", reltol, step),
                pool.submit(simulate, loaded, header, netlists["baseline"], vdd, Path(folder) / "loaded", reltol, step)]
        bare, heavy = (job.result() for job in jobs)
    failures = [f"{kind} run, {failure}" for kind, run in (("bare", bare), ("loaded", heavy)) for failure in run["failures"]]
    rows, wrong = load_check(bare["transitions"], heavy["transitions"], pairs, vdd, farads)
    return rows, failures + wrong

