"""Liberty and Verilog timing from ngspice runs on the netlists that `signoff extract` writes."""

import os
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import clock, measure, tech

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "quflat.limits.toml"
SLEWS = [0.02, 0.08, 0.3]          # ns, 20 to 80%
LOADS = [0.001, 0.004, 0.016]      # pF
SLEW_LOW, SLEW_HIGH = 20, 80
RAMP = (SLEW_HIGH - SLEW_LOW) / 100
STEP_PS = 2


class CharacteriseError(RuntimeError):
    pass


@dataclass
class Arc:
    output: str
    related: str
    state: dict              # static input levels, 0 or 1
    when: str = ""
    kind: str = "clock"      # clock: both edges of the related pin; data: its rising edge only


@dataclass
class Timing:
    cell: str
    ports: list              # in the netlist's order
    inputs: list
    outputs: dict            # output -> Liberty function
    clock: str
    arcs: list
    capacitance_state: dict  # input levels while a pin's capacitance is measured
    area: float = 0.0
    results: dict = field(default_factory=dict)


def corners(path=LIMITS):
    data = tomllib.loads(Path(path).read_text())
    found = data.get("corner")
    if not found:
        raise CharacteriseError(f"{path} names no corner")
    return {corner["name"]: corner for corner in found}


def sabl_and2():
    states = {
        "00": {"A": 0, "A_N": 1, "B": 0, "B_N": 1},
        "01": {"A": 0, "A_N": 1, "B": 1, "B_N": 0},
        "10": {"A": 1, "A_N": 0, "B": 0, "B_N": 1},
        "11": {"A": 1, "A_N": 0, "B": 1, "B_N": 0},
    }
    arcs = []
    for name, state in states.items():
        output = "Y" if name == "11" else "Y_N"
        arcs.append(Arc(output, "CLK", state, when=_when(state)))
    arcs += [
        Arc("Y", "A", {"A_N": 0, "B": 1, "B_N": 0}, kind="data"),
        Arc("Y", "B", {"A": 1, "A_N": 0, "B_N": 0}, kind="data"),
        Arc("Y_N", "A_N", {"A": 0, "B": 1, "B_N": 0}, kind="data"),
        Arc("Y_N", "B_N", {"A": 1, "A_N": 0, "B": 0}, kind="data"),
    ]
    return Timing("sabl_and2", ["A", "A_N", "B", "B_N", "Y", "Y_N", "CLK", "VDD", "VSS"],
                  ["A", "A_N", "B", "B_N", "CLK"], {"Y": "CLK&A&B", "Y_N": "CLK&(A_N|B_N)"}, "CLK", arcs,
                  states["00"])


CELLS = {"sabl_and2": sabl_and2}


def _when(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


# decks
def _sources(timing, levels, vdd):
    lines = []
    for pin in timing.inputs:
        value = levels[pin]
        if isinstance(value, str):
            lines.append(f"V{pin} {pin} 0 {value}")
        else:
            lines.append(f"V{pin} {pin} 0 {value * vdd:.4f}")
    return lines


def _ramp(start, slew, vdd, rising):
    full = slew / RAMP
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return f"PWL(0 {low:.4f} {start:.4f}n {low:.4f} {start + full:.4f}n {high:.4f})"


def _pulse(start, slew, width, vdd):
    full = slew / RAMP
    return (f"PWL(0 0 {start:.4f}n 0 {start + full:.4f}n {vdd:.4f} {start + full + width:.4f}n {vdd:.4f} "
            f"{start + 2 * full + width:.4f}n 0)")


def deck(timing, corner, netlist, levels, loads, stop, probes, title):
    vdd = corner["vdd"]
    pdk = tech.pdk_root()
    lines = [f"* {title}",
             f".lib {pdk}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner['process']}",
             f".include {netlist}",
             f".temp {corner['temp']}",
             f"VVDD VDD 0 {vdd}", "VVSS VSS 0 0"]
    lines += _sources(timing, levels, vdd)
    for output in timing.outputs:
        lines.append(f"C{output} {output} 0 {loads.get(output, LOADS[0])}p")
    lines.append(f"XDUT {' '.join(timing.ports)} {timing.cell}")
    lines.append(f".tran {STEP_PS}p {stop:.4f}n 0 {STEP_PS}p")
    lines += [".control", "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata wave.txt {' '.join(probes)}", ".endc", ".end", ""]
    return "\n".join(lines)


def run_deck(folder, text, names):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(text)
    spiceinit = tech.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(spiceinit, folder / ".spiceinit")
    environment = dict(os.environ, PDK=tech.KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower().replace("reltol", ""):
        raise CharacteriseError(f"ngspice failed in {folder}, see {folder / 'ngspice.out'}")
    return measure.read_wrdata(folder / "wave.txt", names)


# runs
def _clock_arc(timing, arc, corner, netlist, slew, load, folder):
    vdd = corner["vdd"]
    start, width = 1.0, 4.0
    levels = dict(arc.state)
    levels[timing.clock] = _pulse(start, slew, width, vdd)
    loads = {output: load for output in timing.outputs}
    stop = start + width + 2 * slew / RAMP + 4.0
    names = [f"v({timing.clock})", f"v({arc.output})"]
    text = deck(timing, corner, netlist, levels, loads, stop, names, f"{timing.cell} {arc.related} to {arc.output}")
    wave = run_deck(folder, text, names)
    time, source, target = wave["time"], wave[names[0]], wave[names[1]]
    edge = start * 1e-9
    rise, moment = measure.delay(time, source, target, vdd, True, True, after=edge)
    rise_slew = measure.slew(time, target, vdd, True, moment, SLEW_LOW, SLEW_HIGH)
    falling_edge = (start + slew / RAMP + width) * 1e-9
    fall, moment = measure.delay(time, source, target, vdd, False, False, after=falling_edge)
    fall_slew = measure.slew(time, target, vdd, False, moment, SLEW_LOW, SLEW_HIGH)
    return {"cell_rise": rise, "rise_transition": rise_slew, "cell_fall": fall, "fall_transition": fall_slew}


def _data_arc(timing, arc, corner, netlist, slew, load, folder):
    vdd = corner["vdd"]
    levels = dict(arc.state)
    levels[timing.clock] = _pulse(0.5, 0.02, 8.0, vdd)
    start = 2.0
    levels[arc.related] = _ramp(start, slew, vdd, True)
    loads = {output: load for output in timing.outputs}
    stop = start + slew / RAMP + 4.0
    names = [f"v({arc.related})", f"v({arc.output})"]
    text = deck(timing, corner, netlist, levels, loads, stop, names, f"{timing.cell} {arc.related} to {arc.output}")
    wave = run_deck(folder, text, names)
    time, source, target = wave["time"], wave[names[0]], wave[names[1]]
    rise, moment = measure.delay(time, source, target, vdd, True, True, after=start * 1e-9)
    rise_slew = measure.slew(time, target, vdd, True, moment, SLEW_LOW, SLEW_HIGH)
    return {"cell_rise": rise, "rise_transition": rise_slew}


def _capacitance(timing, pin, corner, netlist, folder):
    """Charge drawn by one input pin over a 0 to VDD ramp, divided by VDD."""
    vdd = corner["vdd"]
    levels = {p: timing.capacitance_state.get(p, 0) for p in timing.inputs}
    start, slew = 1.0, 0.08
    levels[pin] = _ramp(start, slew, vdd, True)
    stop = start + slew / RAMP + 2.0
    names = [f"i(v{pin})"]
    text = deck(timing, corner, netlist, levels, {}, stop, names, f"{timing.cell} {pin} capacitance")
    wave = run_deck(folder, text, names)
    charge = -measure.charge(wave["time"], wave[names[0]], (start - 0.1) * 1e-9, wave["time"][-1])
    return charge / vdd * 1e12


def characterise(names, build="build/characterise", extracted="build/extracted", workers=None):
    workers = workers or os.cpu_count() or 1
    known = corners()
    timings = {}
    jobs = []
    for name in names:
        if name not in CELLS:
            raise CharacteriseError(f"no timing description for {name}; known: {', '.join(CELLS)}")
        netlist = Path(extracted).resolve() / f"{name}.spice"
        if not netlist.is_file():
            raise CharacteriseError(f"no extracted netlist {netlist}; run signoff extract first")
        timing = CELLS[name]()
        timings[name] = timing
        for corner_name, corner in known.items():
            base = Path(build).resolve() / name / corner_name
            for number, arc in enumerate(timing.arcs):
                for i, slew in enumerate(SLEWS):
                    for j, load in enumerate(LOADS):
                        folder = base / f"arc{number}_{i}_{j}"
                        run = _clock_arc if arc.kind == "clock" else _data_arc
                        jobs.append(((name, corner_name, "arc", number, i, j), run,
                                     (timing, arc, corner, netlist, slew, load, folder)))
            for pin in timing.inputs:
                jobs.append(((name, corner_name, "cap", pin), _capacitance,
                             (timing, pin, corner, netlist, base / f"cap_{pin}")))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [(key, pool.submit(function, *arguments)) for key, function, arguments in jobs]
        for key, future in futures:
            timings[key[0]].results[key[1:]] = future.result()
    return timings, known
