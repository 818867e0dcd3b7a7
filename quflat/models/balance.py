"""Rail-pair balance: the charge each input rail draws from its driver, and the wiring of Y and Y_N."""

import os
import re
from pathlib import Path

from . import characterise as ch
from . import clock, measure, stimulus

LIMIT = 5.0                        # % between the two rails of a pair


class BalanceError(RuntimeError):
    pass


def imbalance(first, second):
    """Difference of two positive quantities in % of the larger one."""
    larger = max(first, second)
    if larger <= 0 or min(first, second) < 0:
        raise BalanceError(f"charges {first:g} and {second:g} must be positive")
    return abs(first - second) / larger * 100


def wiring(netlist, cell, nets=("Y", "Y_N")):
    """Capacitance in F that the extracted netlist gives each net, from every capacitor on it."""
    text = Path(netlist).read_text()
    body = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise BalanceError(f"{netlist} holds no subcircuit {cell}")
    found = dict.fromkeys(nets, 0.0)
    # SPICE names ignore case, and Magic writes the inner nets of a flattened block in lower case
    named = {net.lower(): net for net in nets}
    for line in body.group(0).splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        if len(fields) < 4:
            raise BalanceError(f"{netlist}: capacitor line without a value: {line}")
        value = _value(fields[3])
        if value is None:
            raise BalanceError(f"{netlist}: unreadable capacitance in {line}")
        for net in {field.lower() for field in fields[1:3]} & set(named):
            found[named[net]] += value
    absent = [net for net, value in found.items() if value <= 0]
    if absent:
        raise BalanceError(f"{netlist}: no capacitance on {', '.join(absent)}")
    return found


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _value(text):
    """A SPICE number such as 5.019e-17 or 2f, or None."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.lower())
    if not match:
        return None
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def windows(run, adiabatic):
    """(before, after, start, end) in ns of the stretch in which each transition's rails rise and hold."""
    found = []
    for (before, after), (start, _) in zip(zip(run.order, run.order[1:]), run.windows):
        if adiabatic:
            # phase-0 rails rise in the quarter before PC1 and hold while it rises
            found.append((before, after, start - clock.QUARTER, start + clock.QUARTER))
        else:
            # rails launched 10 ns into the window, then held through evaluation
            found.append((before, after, start, start + clock.PERIOD))
    return found


def rail_charges(run, wave, states, adiabatic):
    """Mean charge in C that each rail draws where it rises, by the levels of the other pairs (0 without one).
    Adiabatic rails rise in every cycle whose state holds them high, static ones only where they change."""
    pins = list(next(iter(states.values())))
    sums = {}
    for before, after, start, end in windows(run, adiabatic):
        for pin in pins:
            if states[after][pin] != 1 or not adiabatic and states[before][pin] == 1:
                continue
            others = [name for name in pins if name[0] != pin[0] and not name.endswith("_N")]
            levels = [states[after][name] for name in others]
            # one other pair gives its level, several give their levels in pin order (for example 01)
            key = (pin, levels[0] if len(levels) == 1 else "".join(str(level) for level in levels) or 0)
            drawn = -measure.charge(wave["time"], wave[f"i(v{pin.lower()})"], start * 1e-9, end * 1e-9)
            sums.setdefault(key, []).append(drawn)
    return {key: sum(values) / len(values) for key, values in sums.items()}


def pair_figures(charges):
    """Worst imbalance of each pair over the levels of the other pairs, in %."""
    figures = {}
    for pin, level in charges:
        if pin.endswith("_N"):
            continue
        pair = f"{pin.lower()}_pair_pct"
        value = imbalance(charges[(pin, level)], charges[(pin + "_N", level)])
        figures[pair] = max(figures.get(pair, 0.0), value)
    if not figures:
        raise BalanceError("no rail rose in any transition")
    return figures


def probes(states):
    """The current columns of the input sources, one for each rail."""
    return [f"i(v{pin})".lower() for pin in next(iter(states.values()))]


def columns(run):
    """The columns of a run's wave after time: voltage and current of each supply, then the run's probes."""
    supplies = [item.lower() for net, source in {**run.supplies, **run.extra}.values()
                for item in (f"v({net})", f"i({source})")]
    return supplies + [name.lower() for name in run.probes]


def run_figures(cell, run, states, wave, netlist, adiabatic):
    """Pair imbalance, the charge of each rail in fC and the output wiring, from the probes of one run."""
    charges = rail_charges(run, wave, states, adiabatic)
    found = pair_figures(charges)
    for (pin, level), value in sorted(charges.items()):
        if isinstance(level, str):
            found[f"{pin.lower()}_other_{level}_fc"] = value * 1e15
        else:
            found[f"{pin.lower()}_{'high' if level else 'low'}_other_fc"] = value * 1e15
    outputs = ("Q", "Q_N") if cell == "saff" else ("Y", "Y_N")
    capacitance = wiring(netlist, cell, outputs)
    found["output_wiring_pct"] = imbalance(*capacitance.values())
    for net, value in capacitance.items():
        found[f"{net.lower()}_wiring_ff"] = value * 1e15
    return found


def measure_cell(cell, corner, header, netlist, folder):
    """The balance figures from a run of the study's stimulus of its own, without the study's other figures."""
    vdd = float(corner["vdd"])
    run = stimulus.stimulus(cell, vdd)
    run.delays = []
    states = stimulus.subject_states(cell)
    run.probes = probes(states)
    try:
        wave = ch.run_deck(folder, stimulus.deck(run, header, [netlist], vdd), columns(run))
    except (ch.CharacteriseError, measure.MeasureError) as error:
        raise BalanceError(str(error)) from None
    return run_figures(cell, run, states, wave, netlist, cell in stimulus.ADIABATIC)


def bench(cell):
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BalanceError(f"not run by signoff: {', '.join(missing)} unset")
    if cell not in ch.CELLS or cell not in stimulus.SUBJECTS:
        raise BalanceError(f"unknown {cell}; known: {', '.join(name for name in stimulus.SUBJECTS if name in ch.CELLS)}")
    corner = {"name": os.environ["SIGNOFF_CORNER"], "vdd": os.environ["SIGNOFF_VDD"]}
    figures = measure_cell(cell, corner, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                           Path(os.environ["SIGNOFF_DIR"]) / "run")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return figures
