"""Liberty and Verilog timing from ngspice runs on the netlists that `signoff extract` writes."""

import os
import resource
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from ..layout import tech
from . import clock, measure, spice

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "quflat.limits.toml"
SLEWS = [0.02, 0.08, 0.3]          # ns, 20 to 80%
LOADS = [0.001, 0.004, 0.016]      # pF
# The power clock always ramps over 20 ns, so its index is a narrow band around that ramp's 12 ns.
PC_SLEWS = [11.4, 12.0, 12.6]
DIS_SLEWS = [0.3, 0.6, 1.2]
TEMPLATES = {"clock": SLEWS, "data": SLEWS, "edge": PC_SLEWS, "clear": DIS_SLEWS, "flop": SLEWS}
WINDOW = 8.0                       # ns either side of the middle of the PC rise, where SPGAL data may change
BISECTIONS = 8                     # the 16 ns window down to 0.06 ns
FLOP_BISECTIONS = 10               # the 2 ns window of saff down to 2 ps
SLEW_LOW, SLEW_HIGH = 20, 80
RAMP = (SLEW_HIGH - SLEW_LOW) / 100
STEP_PS = 5
# Arc runs stop this long after their last input edge. At every table point of both corners the last
# measured crossing comes at least 0.7 ns before the stop, and ngspice's points up to a crossing do not
# depend on where the run stops, so the figures are those of a longer run. A crossing past the stop fails.
TAILS = {"clock": 1.5, "data": 2.0, "edge": 1.0}
MIDDLE = 1
SLOW_STEP_PS = 20                  # runs that follow the 20 ns power clock
# SABL runs start as at 12.5 MHz: in evaluation, then a whole precharge before the measured CLK rise.
# From an operating point with CLK low, ngspice leaves the inner nodes of the pull-down network charged far
# above what any precharge of operation leaves them, and the CLK arcs' rising delays come out 5 to 14% long.
PRECHARGE = clock.PERIOD - (clock.CLK_FALL - clock.CLK_RISE)
EVALUATION_END = 0.5               # ns, where CLK starts to fall
CLOCK_WIDTH = 4.0                  # ns of CLK high after the precharge, in the clock arcs
DATA_LAG = 1.5                     # ns from the start of the CLK rise to a data arc's rail
# ns from the start of the CLK fall to the fall of a SABL output upstream (0.14 to 0.23 ns in the tables);
# how long the data of the evaluation before overlaps the precharge moves a data arc by a few percent
FALL_LAG = 0.2
# At a 5 ps step the precharge took twice as long and moved no middle-point delay by more than 0.1%
# (Characterisation, section SABL start).
SABL_STEP_PS = 10


class CharacteriseError(RuntimeError):
    pass


@dataclass
class Arc:
    output: str
    related: str
    state: dict              # static input levels, 0 or 1
    when: str = ""
    kind: str = "clock"      # clock: both edges of the related pin; data: its rising edge only;
                             # edge: the power clock's rising edge; clear: DIS rising after recovery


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
    sequential: list = field(default_factory=list)    # Liberty ff groups, (state, next_state)
    functions: dict = field(default_factory=dict)     # output -> state variable, where sequential
    constraints: list = field(default_factory=list)   # data pins held against the power clock
    flop_constraints: list = field(default_factory=list)   # data pins of a flip-flop, both edges
    discharge: str = ""
    states: dict = field(default_factory=dict)   # name -> input levels of each legal input state


def corners(path=LIMITS):
    data = tomllib.loads(Path(path).read_text())
    found = data.get("corner")
    if not found:
        raise CharacteriseError(f"{path} names no corner")
    return {corner["name"]: corner for corner in found}


def states_of(pairs):
    """Every input state of the dual-rail pairs, named by the true rails' levels in order (for example 01)."""
    found = {}
    for number in range(2 ** len(pairs)):
        levels = [(number >> (len(pairs) - 1 - position)) & 1 for position in range(len(pairs))]
        state = {}
        for pin, level in zip(pairs, levels):
            state[pin], state[pin + "_N"] = level, 1 - level
        found["".join(str(level) for level in levels)] = state
    return found


STATES = states_of(["A", "B"])


def _rising(function, values, pairs=("A", "B")):
    """The output that rises for input values: Y where the true function holds, else Y_N."""
    return "Y" if function(*(values[pin] for pin in pairs)) else "Y_N"


def _data_arcs(function, pairs=("A", "B")):
    """An arc from every input rail to each output it raises, in each state of the other pairs where
    the rail decides which output rises. Where one rail raises one output in several states, each arc
    carries its state as its condition."""
    arcs = []
    for pin in [rail for pair in pairs for rail in (pair, pair + "_N")]:
        pair = pin.removesuffix("_N")
        others = [name for name in pairs if name != pair]
        level = 0 if pin.endswith("_N") else 1
        for other_levels in product((1, 0), repeat=len(others)):
            values = dict(zip(others, other_levels))
            output = _rising(function, {**values, pair: level}, pairs)
            if output == _rising(function, {**values, pair: 1 - level}, pairs):
                continue
            state = {}
            for name, other_level in values.items():
                state[name], state[name + "_N"] = other_level, 1 - other_level
            state[pair if pin.endswith("_N") else pair + "_N"] = 0
            arcs.append(Arc(output, pin, state, kind="data"))
    for arc in arcs:
        if sum((other.related, other.output) == (arc.related, arc.output) for other in arcs) > 1:
            arc.when = _when({name: level for name, level in arc.state.items() if name[0] != arc.related[0]})
    return arcs


def sabl(name, function, liberty_functions, pairs=("A", "B")):
    states = states_of(list(pairs))
    rails = [rail for pair in pairs for rail in (pair, pair + "_N")]
    arcs = [Arc(_rising(function, state, pairs), "CLK", state, when=_when(state)) for state in states.values()]
    arcs += _data_arcs(function, pairs)
    return Timing(name, rails + ["Y", "Y_N", "CLK", "VDD", "VSS"], rails + ["CLK"], liberty_functions, "CLK",
                  arcs, states["0" * len(pairs)], states=states)


# rail functions of the XOR2 cells, without the clock gate that the SABL ones add
XOR2 = {"Y": "(A&B_N)|(A_N&B)", "Y_N": "(A&B)|(A_N&B_N)"}


def sabl_and2():
    return sabl("sabl_and2", lambda a, b: a & b, {"Y": "CLK&A&B", "Y_N": "CLK&(A_N|B_N)"})


def sabl_xor2():
    return sabl("sabl_xor2", lambda a, b: a ^ b, {pin: f"CLK&({function})" for pin, function in XOR2.items()})


def sabl_xor3():
    return sabl("sabl_xor3", lambda a, b, c: a ^ b ^ c,
                {"Y": "CLK&((A&B_N&C_N)|(A_N&B&C_N)|(A_N&B_N&C)|(A&B&C))",
                 "Y_N": "CLK&((A_N&B_N&C_N)|(A&B&C_N)|(A&B_N&C)|(A_N&B&C))"}, pairs=("A", "B", "C"))


def spgal(name, function, next_states):
    arcs = [Arc(_rising(function, state), "PC", state, when=_when(state), kind="edge")
            for state in STATES.values()]
    for output in ("Y", "Y_N"):
        state = next(s for s in STATES.values() if _rising(function, s) == output)
        arcs.append(Arc(output, "DIS", state, kind="clear"))
    timing = Timing(name, ["A", "A_N", "B", "B_N", "Y", "Y_N", "PC", "DIS", "VDD", "VSS"],
                    ["A", "A_N", "B", "B_N", "DIS", "PC"], dict(next_states), "PC", arcs,
                    dict(STATES["00"], DIS=0), states=STATES)
    # set-only: a risen output holds on PC until DIS clears it, and never falls at a PC edge
    timing.sequential = [("YS", f"YS|({next_states['Y']})"), ("NS", f"NS|({next_states['Y_N']})")]
    timing.functions = {"Y": "YS", "Y_N": "NS"}
    timing.discharge = "DIS"
    for pin in ("A", "A_N", "B", "B_N"):
        pair = pin[0]
        other = "B" if pair == "A" else "A"
        level = 0 if pin.endswith("_N") else 1
        # held in every state where the pin decides the output: one for an AND2 rail, two for an XOR2 rail
        for other_level in (1, 0):
            values = {pair: level, other: other_level}
            flipped = {pair: 1 - level, other: other_level}
            if _rising(function, values) != _rising(function, flipped):
                state = STATES[f"{values['A']}{values['B']}"]
                timing.constraints.append((pin, state, _rising(function, values)))
    return timing


def spgal_and2():
    return spgal("spgal_and2", lambda a, b: a & b, {"Y": "A&B", "Y_N": "A_N|B_N"})


def cpo_spgal_and2():
    return spgal("cpo_spgal_and2", lambda a, b: a & b, {"Y": "A&B", "Y_N": "A_N|B_N"})


def spgal_xor2():
    return spgal("spgal_xor2", lambda a, b: a ^ b, XOR2)


def cpo_spgal_xor2():
    return spgal("cpo_spgal_xor2", lambda a, b: a ^ b, XOR2)


def dr_buf():
    """The SPGAL buffer: Y follows A on PC, set-only like the two-input cells, and cleared by DIS."""
    states = {"0": {"A": 0, "A_N": 1}, "1": {"A": 1, "A_N": 0}}
    arcs = [Arc("Y" if state["A"] else "Y_N", "PC", state, when=_when(state), kind="edge")
            for state in states.values()]
    arcs += [Arc("Y", "DIS", states["1"], kind="clear"), Arc("Y_N", "DIS", states["0"], kind="clear")]
    timing = Timing("dr_buf", ["A", "A_N", "Y", "Y_N", "PC", "DIS", "VDD", "VSS"], ["A", "A_N", "DIS", "PC"],
                    {"Y": "A", "Y_N": "A_N"}, "PC", arcs, dict(states["0"], DIS=0), states=states)
    timing.sequential = [("YS", "YS|(A)"), ("NS", "NS|(A_N)")]
    timing.functions = {"Y": "YS", "Y_N": "NS"}
    timing.discharge = "DIS"
    # each rail decides which output rises, so each is held against PC in the state it raises
    timing.constraints = [("A", states["1"], "Y"), ("A_N", states["0"], "Y_N")]
    return timing


def saff():
    arcs = [Arc("Q", "CLK", {}, kind="flop"), Arc("Q_N", "CLK", {}, kind="flop")]
    timing = Timing("saff", ["D", "D_N", "Q", "Q_N", "CLK", "VDD", "VSS"], ["D", "D_N", "CLK"],
                    {"Q": "IQ", "Q_N": "IQ_N"}, "CLK", arcs, {"D": 0, "D_N": 1},
                    states={"0": {"D": 0, "D_N": 1}, "1": {"D": 1, "D_N": 0}})
    timing.sequential = [("IQ", "D")]
    timing.functions = {"Q": "IQ", "Q_N": "IQ_N"}
    timing.flop_constraints = ["D", "D_N"]
    return timing


CELLS = {"spgal_and2": spgal_and2, "cpo_spgal_and2": cpo_spgal_and2, "sabl_and2": sabl_and2,
         "sabl_xor2": sabl_xor2, "saff": saff, "spgal_xor2": spgal_xor2,
         "cpo_spgal_xor2": cpo_spgal_xor2, "dr_buf": dr_buf, "sabl_xor3": sabl_xor3}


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


def _ramp(start, slew, vdd):
    """A rising ramp from 0 V to VDD."""
    full = slew / RAMP
    return f"PWL(0 0.0000 {start:.4f}n 0.0000 {start + full:.4f}n {vdd:.4f})"


def sabl_clock(slew, width, vdd):
    """CLK of a SABL run: high from the operating point, low for PRECHARGE from EVALUATION_END, then high
    for `width` ns. Gives the PWL text and the start of the measured rise in ns."""
    full = slew / RAMP
    rise = EVALUATION_END + PRECHARGE
    points = [(0, vdd), (EVALUATION_END, vdd), (EVALUATION_END + full, 0), (rise, 0), (rise + full, vdd),
              (rise + full + width, vdd), (rise + 2 * full + width, 0)]
    return "PWL(" + " ".join(f"{t:.4f}n {v:.4f}" for t, v in points) + ")", rise


def clock_levels(timing, state, slew, width, vdd):
    """A SABL clock arc's inputs: the state held from the evaluation before, as an operand register holds
    it, and CLK from sabl_clock. Gives the levels and the start of the measured rise."""
    levels = dict(state)
    levels[timing.clock], rise = sabl_clock(slew, width, vdd)
    return levels, rise


DATA_CLOCK = (0.02, 8.0)           # ns, CLK slew and width of the data arcs


def upstream_rail(slew, start, vdd):
    """A rail driven by a SABL gate upstream: high in the evaluation before, falling FALL_LAG after CLK
    begins to fall, and rising again from `start` ns."""
    full, fall = slew / RAMP, EVALUATION_END + FALL_LAG
    return f"PWL(0 {vdd:.4f} {fall:.4f}n {vdd:.4f} {fall + full:.4f}n 0 {start:.4f}n 0 {start + full:.4f}n {vdd:.4f})"


def data_levels(timing, arc, slew, vdd):
    """A SABL data arc's inputs: the other pairs held as in clock_levels, and the related rail from
    upstream_rail, rising DATA_LAG after CLK begins to rise. Gives the levels and the start of the
    rail's rise."""
    levels = dict(arc.state)
    levels[timing.clock], rise = sabl_clock(*DATA_CLOCK, vdd)
    start = rise + DATA_LAG
    levels[arc.related] = upstream_rail(slew, start, vdd)
    return levels, start


def _circuit(timing, corner, netlist, levels, loads, title):
    """The deck's lines up to the cell: models, netlist, corner, supplies, inputs and loads."""
    vdd = corner["vdd"]
    pdk = tech.pdk_root()
    lines = [f"* {title}",
             f".lib {pdk}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner['process']}",
             f".include {netlist}",
             f".temp {corner['temp']}",
             f"VVDD VDD 0 {vdd}", "VVSS VSS 0 0"]
    lines += _sources(timing, levels, vdd)
    # only the measured output is loaded, as signoff loads it
    lines += [f"C{output} {output} 0 {load}p" for output, load in _loaded(timing, loads)]
    lines.append(f"XDUT {' '.join(timing.ports)} {timing.cell}")
    return lines


def _loaded(timing, loads):
    """(output, pF) of every output that carries a load capacitor; an output missing from loads has LOADS[0]."""
    return [(output, loads.get(output, LOADS[0])) for output in timing.outputs if loads.get(output, LOADS[0])]


def deck(timing, corner, netlist, levels, loads, stop, probes, title, step=STEP_PS, capped=True):
    lines = _circuit(timing, corner, netlist, levels, loads, title)
    lines.append(f".tran {step}p {stop:.4f}n" + (f" 0 {step}p" if capped else ""))
    lines += [".control", "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata wave.txt {' '.join(probes)}", ".endc", ".end", ""]
    return "\n".join(lines)


def run_deck(folder, text, names):
    status, output = spice.run(folder, text)
    if status != 0 or "error" in output.lower():
        raise CharacteriseError(f"ngspice failed in {folder}, see {Path(folder) / 'ngspice.out'}")
    return measure.read_wrdata(Path(folder) / "wave.txt", names)


# batches: ngspice reads the kit's models in about 0.3 s, some 40% of a 5 ps arc run, so the runs of one
# arc's table share one process. The circuit is read once, and before each transient `alter` sets the PWL
# sources and the load that differ. A point's waveform is the same, digit for digit, as that of a deck of
# its own, on the nine points of a sabl_xor3 arc compared (doc/characterisation.rst, section CI time).
@dataclass
class Run:
    """One transient of a batch: its input levels, loads in pF, stop in ns, probes and step in ps."""
    levels: dict
    loads: dict
    stop: float
    probes: list
    step: int = STEP_PS


def _pwl_points(pin, value):
    if not (value.startswith("PWL(") and value.endswith(")")) or not value[4:-1].split():
        raise CharacteriseError(f"{pin}: only a PWL source can change between the runs of a batch, not {value}")
    return value[4:-1].split()


def batch_deck(timing, corner, netlist, runs, title):
    """One deck for runs on the same cell and corner, wave0.txt, wave1.txt and so on: the runs may differ
    in their PWL sources, load values, stops and steps, never in a DC level or in which outputs are loaded."""
    if not runs:
        raise CharacteriseError(f"{title}: a batch without runs")
    first = runs[0]
    loaded = [output for output, _ in _loaded(timing, first.loads)]
    lines = _circuit(timing, corner, netlist, first.levels, first.loads, title)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    previous = first
    for number, run in enumerate(runs):
        for pin in timing.inputs:
            value, before = run.levels[pin], previous.levels[pin]
            if value == before:
                continue
            if isinstance(value, str) and isinstance(before, str):
                lines.append(f"alter @V{pin}[pwl] = [ {' '.join(_pwl_points(pin, value))} ]")
            else:
                raise CharacteriseError(f"{title}: {pin} is {before} in run {number - 1} and {value} in run {number}; "
                                        "only a PWL source can change between the runs of a batch")
        loads = _loaded(timing, run.loads)
        if [output for output, _ in loads] != loaded:
            raise CharacteriseError(f"{title}: run {number} loads {', '.join(o for o, _ in loads) or 'nothing'}, "
                                    f"the first run {', '.join(loaded) or 'nothing'}")
        lines += [f"alter C{output} {load}p" for output, load in loads
                  if (output, load) not in _loaded(timing, previous.loads)]
        previous = run
        lines += [f"tran {run.step}p {run.stop:.4f}n 0 {run.step}p", f"wrdata wave{number}.txt {' '.join(run.probes)}",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_batch(folder, text, runs):
    """The waves of a batch deck's runs, in their order."""
    status, output = spice.run(folder, text)
    if status != 0 or "error" in output.lower():
        raise CharacteriseError(f"ngspice failed in {folder}, see {Path(folder) / 'ngspice.out'}")
    return [measure.read_wrdata(Path(folder) / f"wave{number}.txt", run.probes) for number, run in enumerate(runs)]


def arc_table(timing, arc, corner, netlist, points, folder):
    """The figures of one arc at each of its table points [(key, slew, load)], all in one ngspice process:
    {key: figures}."""
    plans = [(key, PLANS[arc.kind](timing, arc, corner, slew, load)) for key, slew, load in points]
    runs = [run for _, (each, _) in plans for run in each]
    waves = run_batch(folder, batch_deck(timing, corner, netlist, runs, f"{timing.cell} {arc.related} to {arc.output}"),
                      runs)
    found, start = {}, 0
    for key, (each, finish) in plans:
        point = "_".join(str(part) for part in key) if isinstance(key, tuple) else str(key)
        try:
            found[key] = finish(waves[start:start + len(each)])
        except (measure.MeasureError, CharacteriseError) as error:
            raise CharacteriseError(f"{folder}, point {point}: {error}") from None
        start += len(each)
    return found


def arc_point(timing, arc, corner, netlist, slew, load, folder):
    """The figures of one arc at one slew and load."""
    return arc_table(timing, arc, corner, netlist, [("point", slew, load)], folder)["point"]


# plans: each gives the runs of one table point and what measures them
def _clock_plan(timing, arc, corner, slew, load):
    vdd = corner["vdd"]
    width = CLOCK_WIDTH
    levels, start = clock_levels(timing, arc.state, slew, width, vdd)
    loads = {output: (load if output == arc.output else 0) for output in timing.outputs}
    stop = start + width + 2 * slew / RAMP + TAILS["clock"]
    names = [f"v({timing.clock})", f"v({arc.output})"]

    def finish(waves):
        wave, = waves
        time, source, target = wave["time"], wave[names[0]], wave[names[1]]
        edge = start * 1e-9
        rise, _ = measure.delay(time, source, target, vdd, True, True, after=edge)
        rise_slew = measure.slew(time, target, vdd, True, edge, SLEW_LOW, SLEW_HIGH)
        falling_edge = (start + slew / RAMP + width) * 1e-9
        fall, _ = measure.delay(time, source, target, vdd, False, False, after=falling_edge)
        fall_slew = measure.slew(time, target, vdd, False, falling_edge, SLEW_LOW, SLEW_HIGH)
        return {"cell_rise": rise, "rise_transition": rise_slew, "cell_fall": fall, "fall_transition": fall_slew}
    return [Run(levels, loads, stop, names, SABL_STEP_PS)], finish


def _rise_figures(waves, names, vdd, edge):
    """Delay and transition of an output that rises after the related pin's first rise from `edge` ns."""
    wave, = waves
    time, source, target = wave["time"], wave[names[0]], wave[names[1]]
    rise, _ = measure.delay(time, source, target, vdd, True, True, after=edge * 1e-9)
    rise_slew = measure.slew(time, target, vdd, True, edge * 1e-9, SLEW_LOW, SLEW_HIGH)
    return {"cell_rise": rise, "rise_transition": rise_slew}


def _data_plan(timing, arc, corner, slew, load):
    vdd = corner["vdd"]
    levels, start = data_levels(timing, arc, slew, vdd)
    loads = {output: (load if output == arc.output else 0) for output in timing.outputs}
    stop = start + slew / RAMP + TAILS["data"]
    names = [f"v({arc.related})", f"v({arc.output})"]

    return [Run(levels, loads, stop, names, SABL_STEP_PS)], lambda waves: _rise_figures(waves, names, vdd, start)


def _discharge_then(levels, timing, vdd):
    """DIS high for the first 1.5 ns, so every run starts from empty outputs."""
    if timing.discharge:
        levels[timing.discharge] = f"PWL(0 {vdd:.4f} 1n {vdd:.4f} 1.5n 0)"


PC_START = 2.0
DATA_EDGE = 0.1                    # ns, full data edge of the setup and hold runs against PC
GOOD, BAD = 0.9, 0.1               # shares of VDD: a stored output above GOOD, the other one below BAD


def _power_clock(slew, vdd, fall=False, start=PC_START):
    """The power clock from `start`: a rise of slew/RAMP, then high, then optionally the fall quarter."""
    rise = slew / RAMP
    points = [(0, 0), (start, 0), (start + rise, vdd)]
    if fall:
        high_end = start + rise + clock.QUARTER
        points += [(high_end, vdd), (high_end + clock.QUARTER, 0)]
    return "PWL(" + " ".join(f"{t:.4f}n {v:.4f}" for t, v in points) + ")"


EDGE_START = 4.0                                            # PC of the edge arcs, after DIS has fallen
DIS_LEAD = clock.PERIOD - clock.DIS_FALL - clock.DIS_EDGE   # ns from the end of DIS to the rise of PC


def edge_levels(timing, state, slew, vdd):
    """The inputs set while DIS is high, and DIS falling DIS_LEAD before PC rises, as in the four-phase
    clock. DIS leaves the low outputs some 40 mV below VSS when it falls, which slows the arc by
    several percent against a start with DIS long low."""
    fall = EDGE_START - DIS_LEAD - clock.DIS_EDGE
    levels = dict(state)
    levels[timing.discharge] = f"PWL(0 {vdd:.4f} {fall:.4f}n {vdd:.4f} {fall + clock.DIS_EDGE:.4f}n 0)"
    levels[timing.clock] = _power_clock(slew, vdd, start=EDGE_START)
    return levels


def _edge_plan(timing, arc, corner, slew, load):
    """The power clock's rising arc, started as in operation (edge_levels)."""
    vdd = corner["vdd"]
    levels = edge_levels(timing, arc.state, slew, vdd)
    loads = {output: (load if output == arc.output else 0) for output in timing.outputs}
    stop = EDGE_START + slew / RAMP + TAILS["edge"]
    names = [f"v({timing.clock})", f"v({arc.output})"]

    return [Run(levels, loads, stop, names, SLOW_STEP_PS)], lambda waves: _rise_figures(waves, names, vdd, EDGE_START)


def _clear_plan(timing, arc, corner, slew, load):
    """DIS rising after a whole power-clock cycle. The output then holds only the residual that the
    PMOS leaves, which never reaches 50% of VDD, so delay and transition are taken against that
    residual: delay to half of it, transition from 80% to 20% of it."""
    vdd = corner["vdd"]
    levels = dict(arc.state)
    _discharge_then(levels, timing, vdd)
    levels[timing.clock] = _power_clock(clock.QUARTER * RAMP, vdd, fall=True)
    start = PC_START + 3 * clock.QUARTER + 2.0
    levels[arc.related] = (f"PWL(0 {vdd:.4f} 1n {vdd:.4f} 1.5n 0 {start:.4f}n 0 "
                           f"{start + slew / RAMP:.4f}n {vdd:.4f})")
    loads = {output: (load if output == arc.output else 0) for output in timing.outputs}
    stop = start + slew / RAMP + 3.0
    names = [f"v({arc.related})", f"v({arc.output})"]

    def finish(waves):
        wave, = waves
        time, source, target = wave["time"], wave[names[0]], wave[names[1]]
        index = next(i for i, t in enumerate(time) if t >= start * 1e-9)
        residual = target[index]
        if residual < 0.02 * vdd:
            raise CharacteriseError(f"no residual to clear ({residual:.3f} V)")
        edge = measure.crossing(time, source, vdd / 2, True, start * 1e-9)
        half = measure.crossing(time, target, residual / 2, False, edge)
        fall_slew = measure.slew(time, target, residual, False, start * 1e-9, SLEW_LOW, SLEW_HIGH)
        return {"cell_fall": half - edge, "fall_transition": fall_slew, "residual": residual}
    return [Run(levels, loads, stop, names, SLOW_STEP_PS)], finish


def data_stored(good, bad, vdd):
    """Whether a setup or hold run stored its data: the output that should rise is above GOOD and the
    other one stayed below BAD."""
    return good > GOOD * vdd and bad < BAD * vdd


GRID = 2 * WINDOW / 2 ** BISECTIONS    # 1/16 ns, the offsets that every SPGAL search tries
# A search at the second corner first tries this far either side of the first corner's boundary (32 grid
# steps), which spares it three of its ten runs where the boundary moved less than that.
NEAR = 1.0


def bisection(trial, passed, safe, far, grid, markers=("bound_fails", "bound_passes"), far_known=False):
    """ngspice control lines of a search between the offset `safe`, which must pass, and `far`, which must
    fail. Each end is tried first, and a wrong end echoes its marker and quits. Halving on the grid of
    offsets then closes in on the boundary, which is echoed as its low and high ends. Every offset tried
    lies on the grid, so any bracket on it ends where a search over the whole window would. A trial
    passes only where `passed` holds: a measure that failed leaves its condition false, so that run fails."""
    passing, failing = ("low", "high") if safe < far else ("high", "low")
    verdict = ["set passed = 0", f"if {passed}", "  set passed = 1", "end"]
    lines = ["setplot const", f"let low = {min(safe, far)}", f"let high = {max(safe, far)}", *trial(safe),
             *verdict, "if $passed = 0", f"  echo {markers[0]}", "  quit 1", "end"]
    if not far_known:
        lines += [*trial(far), *verdict, "if $passed = 1", f"  echo {markers[1]}", "  quit 1", "end"]
    return lines + [
        f"while high - low > {1.5 * grid}",
        "  setplot const",
        f"  let middle = floor((low + high) / {2 * grid}) * {grid}", *trial("$&middle", "  "),
        *("  " + line for line in verdict),
        "  setplot const",
        "  if $passed = 1",
        f"    let {passing} = middle",
        "  else",
        f"    let {failing} = middle",
        "  end", "end",
        "echo boundary $&low $&high"]


def _search(timing, pin, state, output, corner, netlist, folder, kind, safe, far, markers, beyond=False):
    """One setup or hold search of a data rail in one ngspice process, between the offsets safe and far.
    With beyond, the far offset is another state's bound: it is tried first, and where it passes the
    search stops as dominated. Gives ngspice's printout."""
    vdd = corner["vdd"]
    other = next(name for name in timing.outputs if name != output)
    middle = PC_START + clock.QUARTER / 2
    check = PC_START + 2 * clock.QUARTER - 0.5
    levels = dict(state)
    _discharge_then(levels, timing, vdd)
    levels[timing.clock] = _power_clock(clock.QUARTER * RAMP, vdd)
    # the data edge is centred on the offset, so that setup and hold run between 50% points
    begin, end = f"{middle}+offset-{DATA_EDGE / 2}", f"{middle}+offset+{DATA_EDGE / 2}"
    if kind == "setup":
        levels[pin] = (f"PWL(0 0 {{({begin})*1e-9}} 0 {{({end})*1e-9}} {vdd:.4f})")
    else:
        levels[pin] = (f"PWL(0 0 0.5n 0 0.6n {vdd:.4f} {{({begin})*1e-9}} {vdd:.4f} "
                       f"{{({end})*1e-9}} 0)")
    loads = {name: (LOADS[1] if name == output else 0) for name in timing.outputs}
    text = deck(timing, corner, netlist, levels, loads, check + 0.5, [], f"{timing.cell} {pin} {kind}",
                step=SLOW_STEP_PS)

    def trial(offset, indent=""):
        return [f"{indent}alterparam offset = {offset}", f"{indent}reset", f"{indent}run",
                f"{indent}meas tran good find v({output}) at={check}n",
                f"{indent}meas tran bad max v({other}) from={PC_START}n to={check}n"]

    passed = f"good > {GOOD * vdd:.4f} and bad < {BAD * vdd:.4f}"
    control = [".param offset=0", ".control", "set num_threads=1"]
    if beyond:
        control += [*trial(far), f"if {passed}", "  echo dominated", "  quit 0", "end"]
    control += bisection(trial, passed, safe, far, GRID, markers, far_known=beyond)
    text = text[:text.index(".control")] + "\n".join(control + [".endc", ".end", ""])
    return spice.run(folder, text)[1]


def _boundary(text, where):
    lines = [line for line in text.splitlines() if line.startswith("boundary ")]
    if len(lines) != 1:
        raise CharacteriseError(f"{where}: no boundary")
    try:
        return tuple(float(value) for value in lines[0].split()[1:3])
    except ValueError:
        raise CharacteriseError(f"{where}: unreadable boundary {lines[0]!r}") from None


def _constraint(timing, pin, state, output, corner, netlist, folder, bounded=True, near=None, beyond=None,
                kinds=("setup", "hold")):
    """Setup and hold of one data rail against the power clock's rising edge, each by bisection in
    one ngspice process. A run passes when the output is above 90% of VDD at the end of the hold
    quarter and the other output has stayed below 10% since PC began to rise, because a receiver
    would take a glitch on the other rail for data. Where the window's far end passes too, the search
    has no failing bound: that stops the run, or, with bounded False, gives None for that kind.

    near holds another corner's setup and hold of the same state, and the search first tries the
    bracket of NEAR around them, falling back to the whole window where the boundary lies outside it.
    beyond holds another state's setup and hold at this corner: where this state stores its data at
    that bound, it needs no more and gives None for that kind."""
    found = {}
    for kind in kinds:
        # a late setup edge passes while an early hold edge fails, so the senses are opposite
        sense = -1 if kind == "setup" else 1
        safe, far = sense * WINDOW, -sense * WINDOW
        where = folder / kind
        if beyond and beyond.get(kind) is not None:
            text = _search(timing, pin, state, output, corner, netlist, where, kind, safe, sense * beyond[kind],
                           ("bound_fails", "bound_passes"), beyond=True)
            if "dominated" in text.splitlines():
                found[kind] = None
                continue
        elif near and near.get(kind) is not None:
            bound = round(sense * near[kind] / GRID) * GRID
            inner = (max(-WINDOW, min(WINDOW, bound + sense * NEAR)), max(-WINDOW, min(WINDOW, bound - sense * NEAR)))
            text = _search(timing, pin, state, output, corner, netlist, where, kind, *inner,
                           ("outside_safe", "outside_far"))
            if "outside_safe" in text or "outside_far" in text:
                where = folder / f"{kind}_window"
                text = _search(timing, pin, state, output, corner, netlist, where, kind, safe, far,
                               ("bound_fails", "bound_passes"))
        else:
            text = _search(timing, pin, state, output, corner, netlist, where, kind, safe, far,
                           ("bound_fails", "bound_passes"))
        if "bound_fails" in text:
            raise CharacteriseError(f"{timing.cell} {pin} {kind}: no passing bound in {where}")
        if "bound_passes" in text:
            if bounded or "boundary " in text:
                raise CharacteriseError(f"{timing.cell} {pin} {kind}: no failing bound in {where}")
            found[kind] = None
            continue
        low, high = _boundary(text, f"{timing.cell} {pin} {kind} in {where}")
        found[kind] = -low if kind == "setup" else high
    return found


def state_key(state):
    return "".join(str(state[name]) for name in sorted(state))


def _at_stored(timing, pin, entries, corner, netlist, folders, kind, value):
    """Each state tried at a stored value of one kind and at its neighbour on the failing side, two runs in
    one ngspice process: "equal" where the state stores its data at the value and loses it beside it,
    "above" where it loses it at the value, so that its own is larger, and "below" where it keeps it
    beside the value too. A value whose bracket leaves the window is "outside" and tried nowhere, so that
    only the search over the window can bound it."""
    sense = -1 if kind == "setup" else 1
    bound = round(sense * value / GRID) * GRID
    if not -WINDOW <= min(bound, bound - sense * GRID) <= max(bound, bound - sense * GRID) <= WINDOW:
        return {state_key(state): "outside" for state, _ in entries}
    found = {}
    for (state, output), folder in zip(entries, folders):
        where = folder / f"{kind}_stored"
        text = _search(timing, pin, state, output, corner, netlist, where, kind, bound, bound - sense * GRID,
                       ("stored_fails", "stored_passes"))
        if "stored_fails" in text:
            found[state_key(state)] = "above"
        elif "stored_passes" in text:
            found[state_key(state)] = "below"
        else:
            low, high = _boundary(text, f"{timing.cell} {pin} {kind} in {where}")
            if round((low if kind == "setup" else high) / GRID) != round(bound / GRID):
                raise CharacteriseError(f"{timing.cell} {pin} {kind}: boundary {low} {high} is not the stored one, in {where}")
            found[state_key(state)] = "equal"
    return found


def _pin_constraint(timing, pin, corner, netlist, folder, near=None, stored=None):
    """Setup and hold of one data rail: the largest of each over the states in which the rail decides
    the output, with the value of each state, None where it sets nothing. A state whose search passes at
    the window's far end needs the rail for less than the window, and one that stores its data at the
    largest value found so far cannot raise it, so neither sets anything; a kind that no state bounds
    stops the run. One state runs in the pin's folder, several in a folder each, and with near (the
    values of each state at another corner) the state that set the most there goes first.

    stored holds the values of the committed Liberty file. Where every state stores its data at a
    stored value and one loses it a grid step beside it, that value is the largest, and no search runs.
    Where some states lose their data at it, only they are searched, since the others lie below it."""
    entries = [(state, output) for name, state, output in timing.constraints if name == pin]
    if not entries:
        raise CharacteriseError(f"{timing.cell}: {pin} is held in no state")
    near, stored = near or {}, stored or {}

    def setup_there(entry):
        value = near.get(state_key(entry[0]), {}).get("setup")
        return -WINDOW if value is None else value

    entries.sort(key=setup_there, reverse=True)
    folders = [folder if len(entries) == 1 else folder / state_key(state) for state, _ in entries]
    searched = {kind: list(zip(entries, folders)) for kind in ("setup", "hold")}
    found, worst = {state_key(state): {} for state, _ in entries}, {}
    for kind in ("setup", "hold"):
        if stored.get(kind) is None:
            continue
        outcomes = _at_stored(timing, pin, entries, corner, netlist, folders, kind, stored[kind])
        if "above" in outcomes.values():
            searched[kind] = [item for item in searched[kind] if outcomes[state_key(item[0][0])] == "above"]
        elif "equal" in outcomes.values():
            worst[kind], searched[kind] = stored[kind], []
    for (state, output), where in zip(entries, folders):
        key = state_key(state)
        kinds = [kind for kind in ("setup", "hold") if any(item[0][0] is state for item in searched[kind])]
        if not kinds:
            continue
        found[key] = _constraint(timing, pin, state, output, corner, netlist, where, bounded=False,
                                 near=near.get(key), beyond=dict(worst), kinds=kinds)
        for kind, value in found[key].items():
            if value is not None:
                worst[kind] = max(worst.get(kind, value), value)
    for kind in ("setup", "hold"):
        if kind not in worst:
            raise CharacteriseError(f"{timing.cell} {pin} {kind}: no failing bound in any state, in {folder}")
    return worst, found


def _pin_constraints(timing, pin, corners, netlist, folders, stored=None):
    """A data rail's setup and hold at every corner in turn, each corner's searches starting near the
    values of the corner before, with the wall and processor seconds of each corner. stored holds the
    committed values of each corner."""
    results, near = {}, None
    for (name, corner), folder in zip(corners.items(), folders):
        (worst, found), wall, cpu = _timed(_pin_constraint, timing, pin, corner, netlist, folder, near,
                                           (stored or {}).get(name))
        near = {key: values for key, values in found.items() if values} or near
        results[name] = (worst, wall, cpu)
    return results


FLOP_EDGE = 1.0                    # first CLK rise, which stores the opposite level
FLOP_SECOND = 5.0                  # the CLK rise that is measured
FLOP_SETTLE = 2.0                  # time after the edge at which a flip-flop must hold its level
PUSHOUT = 0.1                      # clock-to-output delay growth that still counts as storing
CONSTRAINT_SLEW = 0.05             # ns, clock and data edges of the scalar constraints


def _flop_levels(timing, vdd, slew, stored):
    """D and D_N stored as `stored` at the first edge and as the other level at the second."""
    full = SLEWS[MIDDLE] / RAMP
    change = (FLOP_EDGE + FLOP_SECOND) / 2
    first, second = (vdd, 0.0) if stored == "one" else (0.0, vdd)
    levels = {"D": f"PWL(0 {first} {change}n {first} {change + full}n {second})",
              "D_N": f"PWL(0 {second} {change}n {second} {change + full}n {first})"}
    clock_full = slew / RAMP
    levels[timing.clock] = (f"PWL(0 0 {FLOP_EDGE}n 0 {FLOP_EDGE + clock_full}n {vdd} {FLOP_EDGE + 2}n {vdd} "
                            f"{FLOP_EDGE + 2 + clock_full}n 0 {FLOP_SECOND}n 0 {FLOP_SECOND + clock_full}n {vdd})")
    return levels


def _flop_plan(timing, arc, corner, slew, load):
    """CLK to an output of the flip-flop: rising where the second edge stores the level that raises it."""
    vdd = corner["vdd"]
    runs = []
    kinds = (("zero", "rise"), ("one", "fall"))
    for stored, kind in kinds:
        levels = _flop_levels(timing, vdd, slew, stored if arc.output == "Q" else
                              ("one" if stored == "zero" else "zero"))
        loads = {output: (load if output == arc.output else 0) for output in timing.outputs}
        stop = FLOP_SECOND + slew / RAMP + FLOP_SETTLE
        runs.append(Run(levels, loads, stop, [f"v({timing.clock})", f"v({arc.output})"]))

    def finish(waves):
        results = {}
        for (_, kind), run, wave in zip(kinds, runs, waves, strict=True):
            time, source, target = wave["time"], wave[run.probes[0]], wave[run.probes[1]]
            edge = FLOP_SECOND * 1e-9
            delay, _ = measure.delay(time, source, target, vdd, True, kind == "rise", after=edge)
            results[f"cell_{kind}"] = delay
            results[f"{kind}_transition"] = measure.slew(time, target, vdd, kind == "rise", edge, SLEW_LOW, SLEW_HIGH)
        return results
    return runs, finish


PLANS = {"clock": _clock_plan, "data": _data_plan, "edge": _edge_plan, "clear": _clear_plan, "flop": _flop_plan}


FLOP_WINDOW = (-0.5, 1.5)                 # ns, the far and the safe end of every flip-flop search
FLOP_GRID = (FLOP_WINDOW[1] - FLOP_WINDOW[0]) / 2 ** FLOP_BISECTIONS    # ns, the offsets that it tries


def _flop_constraint(timing, pin, corner, netlist, folder, stored=None):
    """Setup and hold of a flip-flop data pin for both of its edges, each by bisection in one ngspice
    process. A run passes when, FLOP_SETTLE after the measured CLK edge, Q and Q_N hold the stored
    level within 10% of the rails, and the output that rises does so no more than PUSHOUT later than
    with the data long settled. stored holds the committed values in seconds: where the pin keeps its
    data at one and loses it a grid step beside it, that value stands and no search runs."""
    vdd = corner["vdd"]
    edge = FLOP_SECOND + CONSTRAINT_SLEW / RAMP / 2
    check = FLOP_SECOND + FLOP_SETTLE
    full = CONSTRAINT_SLEW / RAMP
    found = {}
    for kind in ("setup", "hold"):
        for direction in ("rise", "fall"):
            # the level the measured edge stores in Q, from the sense of the pin's own edge
            stores_one = (direction == "rise") == (kind == "setup")
            if pin == "D_N":
                stores_one = not stores_one
            level = vdd if stores_one else 0.0
            start = vdd - level
            change = (FLOP_EDGE + FLOP_SECOND) / 2
            if kind == "setup":
                at = f"{edge}-offset"
                wave = [("0", start), (f"{{({at}-{full / 2})*1e-9}}", start), (f"{{({at}+{full / 2})*1e-9}}", level)]
            else:
                at = f"{edge}+offset"
                wave = [("0", start), (f"{change}n", start), (f"{change + full}n", level),
                        (f"{{({at}-{full / 2})*1e-9}}", level), (f"{{({at}+{full / 2})*1e-9}}", start)]
            levels = {timing.clock: _flop_levels(timing, vdd, CONSTRAINT_SLEW, "zero")[timing.clock],
                      "D": "PWL(" + " ".join(f"{t} {v:.4f}" for t, v in wave) + ")",
                      "D_N": "PWL(" + " ".join(f"{t} {vdd - v:.4f}" for t, v in wave) + ")"}
            good, bad = ("Q", "Q_N") if stores_one else ("Q_N", "Q")
            loads = {name: LOADS[MIDDLE] for name in timing.outputs}
            text = deck(timing, corner, netlist, levels, loads, check + 0.2, [], f"{timing.cell} {pin} {kind}")
            delay = (f"meas tran delay trig v({timing.clock}) val={vdd / 2} rise=2 "
                     f"targ v({good}) val={vdd / 2} rise=1 td={FLOP_SECOND}n")
            def trial(offset, indent=""):
                return [f"{indent}alterparam offset = {offset}", f"{indent}reset", f"{indent}run",
                        f"{indent}meas tran good find v({good}) at={check}n",
                        f"{indent}meas tran bad find v({bad}) at={check}n", indent + delay]

            passed = f"good > {GOOD * vdd:.4f} and bad < {BAD * vdd:.4f} and delay <= $limit"
            # the run with the data long settled must store it, and sets the delay limit
            settled = [*trial(FLOP_WINDOW[1]), f"if good < {GOOD * vdd:.4f} or bad > {BAD * vdd:.4f}",
                       "  echo bound_fails", "  quit 1", "end",
                       f"let limit = delay * {1 + PUSHOUT}", "set limit = \"$&limit\""]
            value = (stored or {}).get(f"{kind}_{direction}")
            bound = None if value is None else round(value * 1e9 / FLOP_GRID) * FLOP_GRID
            # a value whose bracket leaves the window is left to the search over the window
            if bound is not None and FLOP_WINDOW[0] <= bound - FLOP_GRID and bound <= FLOP_WINDOW[1]:
                control = [".param offset=0", ".control", "set num_threads=1", *settled,
                           *bisection(trial, passed, bound, bound - FLOP_GRID, FLOP_GRID, ("stored_fails", "stored_passes")),
                           ".endc", ".end", ""]
                where = folder / f"{kind}_{direction}_stored"
                output_text = spice.run(where, text[:text.index(".control")] + "\n".join(control))[1]
                if "bound_fails" in output_text:
                    raise CharacteriseError(f"{timing.cell} {pin} {kind} {direction}: no passing bound in {where}")
                if "stored_fails" not in output_text and "stored_passes" not in output_text:
                    low, high = _boundary(output_text, f"{timing.cell} {pin} {kind} {direction} in {where}")
                    if round(high / FLOP_GRID) != round(bound / FLOP_GRID):
                        raise CharacteriseError(f"{timing.cell} {pin} {kind} {direction}: boundary {low} {high} "
                                                f"is not the stored one, in {where}")
                    found[f"{kind}_{direction}"] = high * 1e-9
                    continue
            control = [".param offset=0", ".control", "set num_threads=1",
                       f"let low = {FLOP_WINDOW[0]}", f"let high = {FLOP_WINDOW[1]}", "let count = 0", *settled,
                       # the other end must fail, or the boundary lies outside the window
                       *trial(FLOP_WINDOW[0]), f"if {passed}", "  echo bound_passes", "  quit 1", "end",
                       f"while count < {FLOP_BISECTIONS}",
                       "  setplot const", "  let middle = (low + high) / 2", *trial("$&middle", "  "),
                       "  set passed = 0",
                       f"  if {passed}",
                       "    set passed = 1", "  end",
                       "  setplot const",
                       "  if $passed = 1", "    let high = middle", "  else", "    let low = middle", "  end",
                       "  let count = count + 1", "end",
                       "echo boundary $&low $&high", ".endc", ".end", ""]
            text = text[:text.index(".control")] + "\n".join(control)
            output_text = spice.run(folder / f"{kind}_{direction}", text)[1]
            lines = [line for line in output_text.splitlines() if line.startswith("boundary ")]
            if "bound_fails" in output_text or len(lines) != 1:
                raise CharacteriseError(f"{timing.cell} {pin} {kind} {direction}: no passing bound in {folder}")
            if "bound_passes" in output_text:
                raise CharacteriseError(f"{timing.cell} {pin} {kind} {direction}: no failing bound in {folder}")
            found[f"{kind}_{direction}"] = float(lines[0].split()[2]) * 1e-9
    return found


def mirrored(timing):
    """Complement data rails of a flip-flop whose searches are those of the true rail with the edges
    exchanged: the stimulus always drives D_N as the complement of D, so each of their decks is the same."""
    return [pin for pin in timing.flop_constraints if pin.endswith("_N") and pin[:-2] in timing.flop_constraints]


def complement(found):
    """The setup and hold of the complement rail from those of the true rail."""
    swap = {"rise": "fall", "fall": "rise"}
    return {f"{kind}_{swap[direction]}": value for kind, direction in (key.split("_") for key in found)
            for value in [found[f"{kind}_{direction}"]]}


def _capacitance(timing, pin, corner, netlist, folder):
    """Charge drawn by one input pin over a 0 to VDD ramp, divided by VDD."""
    vdd = corner["vdd"]
    levels = {p: timing.capacitance_state.get(p, 0) for p in timing.inputs}
    start, slew = 1.0, 0.08
    levels[pin] = _ramp(start, slew, vdd)
    stop = start + slew / RAMP + 2.0
    names = [f"i(v{pin})"]
    text = deck(timing, corner, netlist, levels, {}, stop, names, f"{timing.cell} {pin} capacitance")
    wave = run_deck(folder, text, names)
    charge = -measure.charge(wave["time"], wave[names[0]], (start - 0.1) * 1e-9, wave["time"][-1])
    return charge / vdd * 1e12


def committed(checks, flop=False):
    """The setup and hold that a Liberty file gives one pin, keyed as the searches give them: SPGAL
    values in ns by kind, flip-flop values in seconds by kind and edge."""
    if flop:
        return {f"{kind}_{edge}": value * 1e-9 for (kind, edge), value in checks.items()}
    return {kind: checks[(kind, edge)] for kind, edge in (("setup", "rise"), ("hold", "fall")) if (kind, edge) in checks}


def characterise(names, build="build/characterise", extracted="build/extracted", workers=None, stored=None):
    """Every cell's tables, setup and hold and pin capacitance at every corner. stored holds the committed
    Liberty's constraints as {(cell, corner): {pin: {(kind, edge): ns}}}, which the searches try first."""
    workers = workers or len(os.sched_getaffinity(0)) or 1
    stored = stored or {}
    known = corners()
    timings = {}
    searches, jobs = [], []
    for name in names:
        if name not in CELLS:
            raise CharacteriseError(f"no timing description for {name}; known: {', '.join(CELLS)}")
        netlist = Path(extracted).resolve() / f"{name}.spice"
        if not netlist.is_file():
            raise CharacteriseError(f"no extracted netlist {netlist}; run signoff extract first")
        timing = CELLS[name]()
        timings[name] = timing
        bases = [Path(build).resolve() / name / corner_name for corner_name in known]
        # the searches take longest, so they are queued first
        for pin in dict.fromkeys(pin for pin, _, _ in timing.constraints):
            values = {corner_name: committed(stored[(name, corner_name)][pin]) for corner_name in known
                      if pin in stored.get((name, corner_name), {})}
            folders = [base / f"constraint_{pin}" for base in bases]
            searches.append(((name, None, "constraint", pin), _pin_constraints,
                             (timing, pin, known, netlist, folders, values), folders[0]))
        for corner_name, corner in known.items():
            base = Path(build).resolve() / name / corner_name
            for pin in timing.flop_constraints:
                if pin not in mirrored(timing):
                    values = stored.get((name, corner_name), {}).get(pin)
                    searches.append(((name, corner_name, "flop_constraint", pin), _flop_constraint,
                                     (timing, pin, corner, netlist, base / f"flop_{pin}",
                                      None if values is None else committed(values, flop=True)), base / f"flop_{pin}"))
            # an arc's whole table in one ngspice process (batch_deck)
            for number, arc in enumerate(timing.arcs):
                points = [((i, j), slew, load) for i, slew in enumerate(TEMPLATES[arc.kind])
                          for j, load in enumerate(LOADS)]
                folder = base / f"arc{number}"
                jobs.append(((name, corner_name, "arc", number), arc_table,
                             (timing, arc, corner, netlist, points, folder), folder))
            for pin in timing.inputs:
                jobs.append(((name, corner_name, "cap", pin), _capacitance,
                             (timing, pin, corner, netlist, base / f"cap_{pin}"), base / f"cap_{pin}"))
    # processes, not threads: measuring the waveforms is Python work that would queue on one lock
    spent = []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [(key, pool.submit(_timed, function, *arguments), folder)
                   for key, function, arguments, folder in searches + jobs]
        for key, future, folder in futures:
            try:
                result, wall, cpu = future.result()
            except measure.MeasureError as error:
                raise CharacteriseError(f"{folder}: {error}") from None
            name, corner_name, kind, *item = key
            results = timings[name].results
            if corner_name is None:
                # one job for every corner, timed corner by corner
                for each, (found, wall, cpu) in result.items():
                    results[(each, kind, *item)] = found
                    spent.append(((name, each, kind, *item), wall, cpu))
                continue
            if kind == "arc":
                for (i, j), found in result.items():
                    results[(corner_name, kind, *item, i, j)] = found
            else:
                results[key[1:]] = result
            spent.append((key, wall, cpu))
            if kind == "flop_constraint" and item[0] + "_N" in mirrored(timings[name]):
                results[(corner_name, kind, item[0] + "_N")] = complement(result)
    for name in timings:
        _write_tasks(Path(build) / name / TASKS, [entry for entry in spent if entry[0][0] == name])
    return timings, known


TASKS = "tasks.tsv"                # wall and processor time of each of a cell's tasks, for the CI profile


def _timed(function, *arguments):
    """A task's result with its wall and processor seconds, ngspice's included: each worker process runs
    one task at a time, so its children's time is this task's."""
    wall, own, children = time.monotonic(), time.process_time(), resource.getrusage(resource.RUSAGE_CHILDREN)
    result = function(*arguments)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - own + (after.ru_utime + after.ru_stime) - (children.ru_utime + children.ru_stime)
    return result, time.monotonic() - wall, cpu


def _write_tasks(path, spent):
    """Cell, corner, kind, item, wall and processor seconds of each task, one line a task."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{cell}\t{corner}\t{kind}\t{'_'.join(str(part) for part in item)}\t{wall:.3f}\t{cpu:.3f}\n"
                            for (cell, corner, kind, *item), wall, cpu in spent))
