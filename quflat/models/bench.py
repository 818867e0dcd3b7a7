"""quflat's own benches, run by signoff once for each corner.

Each bench simulates the extracted cell with ngspice .meas statements, a second
method beside the wrdata waveforms of the characteriser, and prints its
figures as "name = number".
"""

import os
import re
from pathlib import Path

from . import characterise as ch
from . import clock, liberty, spice

MIDDLE = 1                      # the middle point of every table
SLACK_PCT = 5.0
SLACK_PS = 2.0


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def measures(text, names, optional=()):
    """The values of named .meas results in ngspice's output; a missing or failed one stops the bench,
    but for those in `optional`, whose failure ngspice reports as such gives None."""
    found = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not match and name in optional and re.search(rf"^\s*meas tran {re.escape(name)} .* failed!$", text, re.M):
            found[name] = None
            continue
        if not match:
            raise BenchError(f"ngspice printed no value for {name}")
        try:
            found[name] = float(match.group(1))
        except ValueError:
            raise BenchError(f"ngspice printed a garbled value for {name}: {match.group(1)}") from None
    return found


def state_name(state):
    """The levels of the true rails of a state, in pin order, such as 01 for A=0 B=1 or 1 for A=1."""
    return "".join(str(state[pin]) for pin in sorted(state) if not pin.endswith("_N"))


def simulate(folder, title, header, netlist, body, meas_lines, names, optional=()):
    text = "\n".join([f"* {title}", f".include {header}", f".include {netlist}"] + body +
                     [".control", "set num_threads=1", "run"] + meas_lines + [".endc", ".end", ""])
    status, output = spice.run(folder, text)
    if status != 0:
        raise BenchError(f"ngspice failed in {folder}")
    return measures(output, names, optional)


def _sources(timing, levels, vdd, load, output):
    lines = [f"VVDD VDD 0 {vdd}", "VVSS VSS 0 0"]
    for pin in timing.inputs:
        value = levels[pin]
        lines.append(f"V{pin} {pin} 0 {value if isinstance(value, str) else value * vdd}")
    lines.append(f"C{output} {output} 0 {load}p")
    lines.append(f"XDUT {' '.join(timing.ports)} {timing.cell}")
    return lines


def worst_margin(measured, tabled):
    """Least margin of table values against measured ones, each allowed SLACK_PCT or SLACK_PS."""
    if not measured or measured.keys() != tabled.keys():
        raise BenchError("measured and tabled arcs differ")
    margins = []
    for key, value in measured.items():
        allowed = max(abs(value) * SLACK_PCT / 100, SLACK_PS * 1e-12)
        margins.append(allowed - abs(tabled[key] - value))
    return min(margins)


def _arcs(corner, cell):
    """The Liberty file of a cell at a corner, and its arcs as liberty.read_tables gives them."""
    path = liberty.path_of(cell, corner)
    return path, liberty.read_tables(path)[cell]["arcs"]


def _table(arcs, output, related, when="", kind="cell_rise"):
    """The middle table value in s of one arc, from _arcs."""
    path, found = arcs
    for arc_output, arc_related, arc_when, tables, _ in found:
        if (arc_output, arc_related, arc_when) == (output, related, when):
            return tables[kind][MIDDLE][MIDDLE] * 1e-9
    raise BenchError(f"{path} has no {related} to {output} arc {when}")


def _timing(cell):
    if cell not in ch.CELLS:
        raise BenchError(f"no timing description for {cell}; known: {', '.join(ch.CELLS)}")
    return ch.CELLS[cell]()


# SABL cells
def _rising(trigger, target, at, vdd, name="delay"):
    return (f"meas tran {name} trig v({trigger}) val={vdd / 2} td={at:.4f}n rise=1 "
            f"targ v({target}) val={vdd / 2} td={at:.4f}n rise=1")


def asymmetry(env, cell):
    """CLK to output rising delay of the states 01 and 10 of a SABL cell, started as the characteriser
    starts its clock arcs."""
    timing = _timing(cell)
    vdd = float(env["SIGNOFF_VDD"])
    slew, load = ch.SLEWS[MIDDLE], ch.LOADS[MIDDLE]
    delays = {}
    for arc in (a for a in timing.arcs if a.kind == "clock" and a.state["A"] != a.state["B"]):
        name = "".join(str(arc.state[pin]) for pin in ("A", "B"))
        levels, rise = ch.clock_levels(timing, arc.state, slew, ch.CLOCK_WIDTH, vdd)
        found = simulate(Path(env["SIGNOFF_DIR"]) / f"state{name}", f"{cell} state {name}",
                         env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                         _sources(timing, levels, vdd, load, arc.output) +
                         [f".tran {ch.SABL_STEP_PS}p {rise + slew / ch.RAMP + ch.TAILS['clock']:.4f}n 0 {ch.SABL_STEP_PS}p"],
                         [_rising("CLK", arc.output, rise, vdd)], ["delay"])
        delays[name] = found["delay"]
    difference = delays["01"] - delays["10"]
    return {"delay_01_ps": delays["01"] * 1e12, "delay_10_ps": delays["10"] * 1e12,
            "difference_ps": difference * 1e12, "difference_pct": difference / delays["01"] * 100}


def data_arcs(env, cell):
    """The data arcs of a SABL cell, which signoff does not simulate, against the Liberty tables, started
    as the characteriser starts them."""
    timing = _timing(cell)
    vdd = float(env["SIGNOFF_VDD"])
    slew, load = ch.SLEWS[MIDDLE], ch.LOADS[MIDDLE]
    arcs = _arcs(env["SIGNOFF_CORNER"], cell)
    measured, tabled = {}, {}
    for arc in timing.arcs:
        if arc.kind != "data":
            continue
        levels, start = ch.data_levels(timing, arc, slew, vdd)
        key = f"{arc.related}_{arc.output}" + (f"_{state_name(arc.state)}" if arc.when else "")
        found = simulate(Path(env["SIGNOFF_DIR"]) / key, f"{cell} {arc.related} to {arc.output}",
                         env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                         _sources(timing, levels, vdd, load, arc.output) +
                         [f".tran {ch.SABL_STEP_PS}p {start + slew / ch.RAMP + ch.TAILS['data']:.4f}n 0 {ch.SABL_STEP_PS}p"],
                         [_rising(arc.related, arc.output, start, vdd)], ["delay"])
        measured[key] = found["delay"]
        tabled[key] = _table(arcs, arc.output, arc.related, arc.when)
    figures = {f"{key}_ps": value * 1e12 for key, value in measured.items()}
    figures["margin_ps"] = worst_margin(measured, tabled) * 1e12
    return figures


UPSTREAM_LAG = 0.5                 # ns from the start of the CLK rise to pairs that come from SABL gates


def _set(before, after, at, full, vdd):
    """A rail that holds `before` from the operating point and moves to `after` at `at` over `full` ns."""
    if before == after:
        return after
    return f"PWL(0 {before * vdd:.4f} {at:.4f}n {before * vdd:.4f} {at + full:.4f}n {after * vdd:.4f})"


def cycle_starts(timing, arc, slew, vdd):
    """The runs of one SABL arc as in a 12.5 MHz block, each (name, levels, start of the measured edge).
    A clock arc follows an evaluation of the complementary state, with its inputs set FALL_LAG after CLK
    falls, as by an operand register on CLK_N. A data arc runs twice. Settled: its other pairs are set
    then, from their complements. Upstream: they fall then and rise UPSTREAM_LAG after CLK, as from SABL
    gates. Its own rail is high in the evaluation before, falls then and rises DATA_LAG after CLK."""
    full, low = slew / ch.RAMP, ch.EVALUATION_END + ch.FALL_LAG
    if arc.kind == "clock":
        clock, rise = ch.sabl_clock(slew, ch.CLOCK_WIDTH, vdd)
        levels = {pin: _set(1 - level, level, low, full, vdd) for pin, level in arc.state.items()}
        return [("clock", {**levels, timing.clock: clock}, rise)]
    clock, rise = ch.sabl_clock(*ch.DATA_CLOCK, vdd)
    start = rise + ch.DATA_LAG
    own = arc.related.removesuffix("_N")
    rail = ch.upstream_rail(slew, start, vdd)
    settled = {pin: level if pin.removesuffix("_N") == own else _set(1 - level, level, low, full, vdd)
               for pin, level in arc.state.items()}
    upstream = {pin: ch.upstream_rail(slew, rise + UPSTREAM_LAG, vdd) if level else 0
                for pin, level in arc.state.items()}
    return [("settled", {**settled, timing.clock: clock, arc.related: rail}, start),
            ("upstream", {**upstream, timing.clock: clock, arc.related: rail}, start)]


def cycle_arcs(env, cell):
    """Every CLK and data arc of a SABL cell at the middle table point, from the starts of cycle_starts,
    against the Liberty tables. A run whose output does not rise, or whose other output passes VDD/2,
    resolved late or to the wrong rail: it counts in wrong_rail, and its delay as the whole run, so that
    its margin fails."""
    timing = _timing(cell)
    vdd = float(env["SIGNOFF_VDD"])
    slew, load, width = ch.SLEWS[MIDDLE], ch.LOADS[MIDDLE], ch.CLOCK_WIDTH
    full = slew / ch.RAMP
    arcs = _arcs(env["SIGNOFF_CORNER"], cell)
    measured, tabled = {}, {}
    wrong = 0
    for arc in (a for a in timing.arcs if a.kind in ("clock", "data")):
        other = next(name for name in timing.outputs if name != arc.output)
        for start_name, levels, start in cycle_starts(timing, arc, slew, vdd):
            if arc.kind == "clock":
                key = f"CLK_{arc.output}_{state_name(arc.state)}"
                stop = start + width + 2 * full + ch.TAILS["clock"]
                lines = [_rising("CLK", arc.output, start, vdd),
                         f"meas tran fall trig v(CLK) val={vdd / 2} td={start + full + width:.4f}n fall=1 "
                         f"targ v({arc.output}) val={vdd / 2} td={start + full + width:.4f}n fall=1"]
                names = ["delay", "fall"]
            else:
                others = "".join(f"{pin}{level}" for pin, level in arc.state.items()
                                 if not pin.endswith("_N") and pin != arc.related.removesuffix("_N"))
                key = f"{arc.related}_{arc.output}_{others}"
                stop = start + full + ch.TAILS["data"]
                lines, names = [_rising(arc.related, arc.output, start, vdd)], ["delay"]
            lines.append(f"meas tran other max v({other}) from={start:.4f}n to={stop:.4f}n")
            found = simulate(Path(env["SIGNOFF_DIR"]) / f"{start_name}_{key}", f"{cell} {start_name} {key}",
                             env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                             _sources(timing, levels, vdd, load, arc.output) +
                             [f".tran {ch.SABL_STEP_PS}p {stop:.4f}n 0 {ch.SABL_STEP_PS}p"],
                             lines, names + ["other"], optional=names)
            resolved = found["delay"] is not None and found["other"] < vdd / 2
            wrong += not resolved
            measured[(start_name, key, "rise")] = found["delay"] if resolved else (stop - start) * 1e-9
            tabled[(start_name, key, "rise")] = _table(arcs, arc.output, arc.related, arc.when)
            if arc.kind == "clock":
                measured[(start_name, key, "fall")] = found["fall"] if resolved and found["fall"] is not None \
                    else (stop - start) * 1e-9
                tabled[(start_name, key, "fall")] = _table(arcs, arc.output, arc.related, arc.when, "cell_fall")
    figures = {f"{start_name}_{key}_{edge}_ps": value * 1e12 for (start_name, key, edge), value in measured.items()}
    for start_name in dict.fromkeys(name for name, _, _ in measured):
        keys = [key for key in measured if key[0] == start_name]
        figures[f"{start_name}_margin_ps"] = worst_margin({key: measured[key] for key in keys},
                                                          {key: tabled[key] for key in keys}) * 1e12
    figures["wrong_rail"] = wrong
    return figures


# adiabatic cells
def pc_arcs(env, cell):
    """The power clock's rising arcs, delay and transition at the middle ramp and two loads, against the
    Liberty tables, started as the characteriser starts them (characterise.edge_levels)."""
    timing = _timing(cell)
    vdd = float(env["SIGNOFF_VDD"])
    slew = ch.PC_SLEWS[MIDDLE]
    measured, tabled = {}, {}
    for arc in (a for a in timing.arcs if a.kind == "edge"):
        for column in (MIDDLE, len(ch.LOADS) - 1):
            load = ch.LOADS[column]
            levels = ch.edge_levels(timing, arc.state, slew, vdd)
            name = state_name(arc.state) + f"_{column}"
            low, high = vdd * ch.SLEW_LOW / 100, vdd * ch.SLEW_HIGH / 100
            found = simulate(Path(env["SIGNOFF_DIR"]) / f"state{name}", f"{cell} PC arc, state {name}",
                             env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                             _sources(timing, levels, vdd, load, arc.output) +
                             [f".tran {ch.SLOW_STEP_PS}p {ch.EDGE_START + slew / ch.RAMP + ch.TAILS['edge']}n 0 {ch.SLOW_STEP_PS}p"],
                             [f"meas tran delay trig v(PC) val={vdd / 2} rise=1 targ v({arc.output}) val={vdd / 2} rise=1",
                              f"meas tran transition trig v({arc.output}) val={low} rise=1 "
                              f"targ v({arc.output}) val={high} rise=1"],
                             ["delay", "transition"])
            path = liberty.path_of(cell, env["SIGNOFF_CORNER"])
            for kind, value in (("cell_rise", found["delay"]), ("rise_transition", found["transition"])):
                measured[(name, kind)] = value
                for output, related, when, tables, _ in liberty.read_tables(path)[cell]["arcs"]:
                    if (output, related, when) == (arc.output, "PC", arc.when):
                        tabled[(name, kind)] = tables[kind][MIDDLE][column] * 1e-9
    return {"margin_ps": worst_margin(measured, tabled) * 1e12}


def discharge(env, cell):
    """Residual on the high output after recovery, and DIS clearing it, for each input state."""
    timing = _timing(cell)
    vdd = float(env["SIGNOFF_VDD"])
    slew, load = ch.DIS_SLEWS[MIDDLE], ch.LOADS[MIDDLE]
    start = ch.PC_START + 3 * clock.QUARTER + 2.0
    residuals, falls, measured, tabled = [], [], {}, {}
    for arc in (a for a in timing.arcs if a.kind == "edge"):
        levels = dict(arc.state)
        levels["PC"] = ch._power_clock(clock.QUARTER * ch.RAMP, vdd, fall=True)
        levels["DIS"] = (f"PWL(0 {vdd} 1n {vdd} 1.5n 0 {start}n 0 {start + slew / ch.RAMP}n {vdd})")
        name = state_name(arc.state)
        found = simulate(Path(env["SIGNOFF_DIR"]) / f"state{name}", f"{cell} discharge, state {name}",
                         env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                         _sources(timing, levels, vdd, load, arc.output) +
                         [f".tran {ch.SLOW_STEP_PS}p {start + 4}n 0 {ch.SLOW_STEP_PS}p"],
                         [f"meas tran residual find v({arc.output}) at={start}n",
                          f"meas tran edge when v(DIS)={vdd / 2} rise=1 td={start - 1}n",
                          f"meas tran cleared when v({arc.output})={0.1 * vdd} fall=1 td={start}n",
                          f"let half = residual / 2",
                          f"meas tran halfway when v({arc.output})=$&half fall=1 td={start}n"],
                         ["residual", "edge", "cleared", "halfway"])
        residuals.append(found["residual"])
        falls.append(found["cleared"] - found["edge"])
        clear = next(a for a in timing.arcs if a.kind == "clear" and a.output == arc.output)
        if clear.state == arc.state:
            measured[arc.output] = found["halfway"] - found["edge"]
            tabled[arc.output] = _table(_arcs(env["SIGNOFF_CORNER"], cell), arc.output, "DIS", kind="cell_fall")
    return {"residual_v": max(residuals), "residual_share": max(residuals) / vdd,
            "dis_fall_ns": max(falls) * 1e9, "clear_arc_margin_ps": worst_margin(measured, tabled) * 1e12}


def constraints(env, cell):
    """Each Liberty setup and hold of an adiabatic cell, tried 0.2 ns on its safe side and 0.3 ns past it in
    every state in which the rail decides the output: the safe trial must store the data in each of them,
    and the trial past the value must fail in at least one, since the value is the largest over them."""
    timing = _timing(cell)
    vdd = float(env["SIGNOFF_VDD"])
    path = liberty.path_of(cell, env["SIGNOFF_CORNER"])
    values = liberty.read_tables(path)[cell]["constraints"]
    middle = ch.PC_START + clock.QUARTER / 2
    check = ch.PC_START + 2 * clock.QUARTER - 0.5
    outcomes = {}
    for entry, (pin, state, output) in enumerate(timing.constraints):
        if pin not in values:
            raise BenchError(f"{path} has no setup or hold for {pin}")
        _, checks = values[pin]
        setup, hold = checks[("setup", "rise")], checks[("hold", "fall")]
        other = next(name for name in timing.outputs if name != output)
        trials = [("setup", -setup - 0.2, True), ("setup", -setup + 0.3, False),
                  ("hold", hold + 0.2, True), ("hold", hold - 0.3, False)]
        for number, (kind, offset, safe) in enumerate(trials):
            levels = dict(state)
            levels["DIS"] = f"PWL(0 {vdd} 1n {vdd} 1.5n 0)"
            levels["PC"] = ch._power_clock(clock.QUARTER * ch.RAMP, vdd)
            begin, end = middle + offset - ch.DATA_EDGE / 2, middle + offset + ch.DATA_EDGE / 2
            if kind == "setup":
                levels[pin] = f"PWL(0 0 {begin}n 0 {end}n {vdd})"
            else:
                levels[pin] = f"PWL(0 0 0.5n 0 0.6n {vdd} {begin}n {vdd} {end}n 0)"
            found = simulate(Path(env["SIGNOFF_DIR"]) / f"{pin}_{entry}_{number}",
                             f"{cell} {pin} {kind}",
                             env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                             _sources(timing, levels, vdd, ch.LOADS[MIDDLE], output) +
                             [f".tran {ch.SLOW_STEP_PS}p {check + 0.5}n 0 {ch.SLOW_STEP_PS}p"],
                             [f"meas tran good find v({output}) at={check}n",
                              f"meas tran bad max v({other}) from={ch.PC_START}n to={check}n"],
                             ["good", "bad"])
            outcomes.setdefault((pin, kind, safe), []).append(ch.data_stored(found["good"], found["bad"], vdd))
    return {"trials_against_liberty": wrong_trials(outcomes)}


def wrong_trials(outcomes):
    """Counts the trials that disagree with Liberty, from {(pin, kind, safe): [stored, ...]} with one entry a
    state: each safe trial that lost its data, and each pin and kind whose trials past the value all stored
    it, since then no state needs the value that Liberty gives."""
    wrong = 0
    for (pin, kind, safe), stored in outcomes.items():
        if not stored:
            raise BenchError(f"no {kind} trial of {pin} was run")
        if safe:
            wrong += stored.count(False)
        elif all(stored):
            wrong += 1
    return wrong


BENCHES = {"asymmetry": asymmetry, "data_arcs": data_arcs, "cycle_arcs": cycle_arcs, "pc_arcs": pc_arcs,
           "discharge": discharge, "constraints": constraints}


def run(name, cell):
    if name not in BENCHES:
        raise BenchError(f"unknown bench {name}; known: {', '.join(BENCHES)}")
    figures = BENCHES[name](environment(), cell)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return figures
