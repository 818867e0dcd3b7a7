"""Energy per transition and conducting discharge paths of the adiabatic cells, on their extracted netlists."""

import re
from pathlib import Path

from ..models import characterise as ch
from ..models import clock, measure

# de Bruijn order over the states 00 01 10 11, after one settling cycle in 11: every ordered pair once
ORDER = ["11", "00", "00", "01", "00", "10", "00", "11", "01", "01", "10", "01", "11", "10", "10", "11", "11"]
THRESHOLD = 0.02            # share of the busiest device's charge below which a device counts as idle


class PathError(RuntimeError):
    pass


def devices(netlist, cell):
    """The NMOS of a cell's extracted netlist as (name, drain, gate, source)."""
    text = Path(netlist).read_text()
    body = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise PathError(f"{netlist} holds no subcircuit {cell}")
    found = []
    for line in body.group(0).splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("X") and len(fields) > 5 and fields[5] == "sg13_lv_nmos":
            found.append((fields[0], fields[1], fields[2], fields[3]))
    if not found:
        raise PathError(f"{cell} in {netlist} has no NMOS")
    return found


def schematic_names(nmos, schematic):
    """Extracted device name -> schematic name(s), matched by gate and by the pair of channel nets."""
    devices_of = []
    for line in Path(schematic).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("M") and len(fields) > 5 and fields[5] == "sg13_lv_nmos":
            devices_of.append((fields[0], fields[1], fields[2], fields[3]))
    names = {}
    for name, drain, gate, source in nmos:
        matches = [m for m, d, g, s in devices_of if g == gate and {d, s} == {drain, source}]
        if not matches:
            raise PathError(f"extracted device {name} ({drain} {gate} {source}) is not in {schematic}")
        names[name] = "/".join(matches)
    return names


def conducting(nmos, state):
    """Devices whose gate is high in a state: data rails at their level, cascodes on, DIS off."""
    levels = dict(state, VDD=1, VSS=0, DIS=0)
    return [device for device in nmos if levels.get(device[2], 0)]


def paths(nmos, start, end="VSS"):
    """Every simple path of devices from one net to another, as lists of device names."""
    found = []

    def walk(net, used, seen):
        if net == end:
            found.append(list(used))
            return
        for name, drain, _, source in nmos:
            if name in used:
                continue
            for here, there in ((drain, source), (source, drain)):
                if here == net and there not in seen:
                    walk(there, used + [name], seen | {there})
    walk(start, [], {start})
    return found


def probed_netlist(netlist, cell, nmos, path):
    """A copy of the netlist with a 0 V source in every NMOS drain, so that ngspice reports its current."""
    text = Path(netlist).read_text()
    lines = []
    names = {device[0] for device in nmos}
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt" and fields[1] == cell:
            inside = True
        if inside and fields and fields[0] in names:
            lines.append(" ".join([fields[0], f"probe_{fields[0]}"] + fields[2:]))
            lines.append(f"V{fields[0]} {fields[1]} probe_{fields[0]} 0")
            continue
        if inside and fields and fields[0].lower() == ".ends":
            inside = False
        lines.append(line)
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def stimulus(vdd):
    """Inputs as trapezoids of phase 0, PC of phase 1, and DIS in the idle quarter of phase 1."""
    cycles = len(ORDER)
    sources = {}
    for pin in ("A", "A_N", "B", "B_N"):
        levels = [ch.STATES[name][pin] * vdd for name in ORDER]
        sources[pin] = clock.pwl(clock.power_clock_points(0), levels)
    sources["PC"] = clock.pwl(clock.power_clock_points(1), [vdd] * cycles)
    # One period more, so that DIS also clears the last cycle. The first pulse empties the cell before PC rises.
    sources["DIS"] = clock.pwl(clock.discharge_points(1), [vdd] * (cycles + 1))
    start = clock.power_clock(1)["rise"][0]
    return sources, start, start + cycles * clock.PERIOD


def study(cell, corner, netlist, folder, load=ch.LOADS[1]):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    nmos = devices(netlist, cell)
    probed = probed_netlist(netlist, cell, nmos, folder / f"{cell}.probed.spice")
    vdd = corner["vdd"]
    sources, start, stop = stimulus(vdd)
    timing = ch.CELLS[cell]()
    probes = ["v(PC)", "i(VPC)"] + [f"i(v.xdut.v{name.lower()})" for name, *_ in nmos]
    text = ch.deck(timing, corner, probed.resolve(), sources, {"Y": load, "Y_N": load}, stop + 1, probes,
                   f"{cell} energy and paths", step=ch.SLOW_STEP_PS)
    wave = ch.run_deck(folder / "run", text, probes)
    time = wave["time"]
    power = [-v * i for v, i in zip(wave["v(PC)"], wave["i(VPC)"])]
    energies = []
    for cycle in range(1, len(ORDER)):
        begin = (start + cycle * clock.PERIOD) * 1e-9
        energies.append(((ORDER[cycle - 1], ORDER[cycle]),
                         measure.charge(time, power, begin, begin + clock.PERIOD * 1e-9)))
    found = {}
    for name, state in ch.STATES.items():
        cycle = ORDER.index(name, 1)
        begin = (start + cycle * clock.PERIOD) * 1e-9
        charges = {device: measure.charge(time, [abs(i) for i in wave[f"i(v.xdut.v{device.lower()})"]], begin,
                                          begin + 2 * clock.QUARTER * 1e-9) for device, *_ in nmos}
        low = "Y_N" if timing_rises(timing, state) == "Y" else "Y"
        found[name] = (low, routes(conducting(nmos, state), low, charges))
    return energies, found


def routes(on, low, charges):
    """Each path from the low output to VSS as (devices, depth, charge carried, busy), where a path
    carries its least device charge and is busy from THRESHOLD of the busiest device's charge."""
    busiest = max(charges.values())
    found = []
    for route in paths(on, low):
        carried = min(charges[device] for device in route)
        found.append((route, len(route), carried, carried >= THRESHOLD * busiest))
    return found


def timing_rises(timing, state):
    for arc in timing.arcs:
        if arc.kind == "edge" and arc.state == state:
            return arc.output
    raise PathError(f"{timing.cell} has no PC arc for {state}")


def spread(values):
    """(largest - least) / largest, in percent."""
    values = list(values)
    if not values:
        raise PathError("no values to spread")
    high, low = max(values), min(values)
    if high <= 0:
        raise PathError(f"largest value {high} is not positive")
    return (high - low) / high * 100
