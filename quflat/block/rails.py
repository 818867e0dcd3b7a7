"""Rail-pair wiring of a routed dual-rail block, from its extracted netlist."""

import re
from dataclasses import dataclass
from pathlib import Path

from ..models import balance
from . import dualrail

LIMIT = balance.LIMIT              # % between the two rails of a pair
# a fF more on the rail that rises costs about this much energy a cycle in the SPGAL cells (review R11)
ENERGY_PER_FF = 1.0                # fJ


class RailError(RuntimeError):
    pass


@dataclass
class Pair:
    true: str
    false: str
    true_ff: float
    false_ff: float

    @property
    def mismatch_pct(self):
        return balance.imbalance(self.true_ff, self.false_ff)

    @property
    def extra_fj(self):
        return abs(self.true_ff - self.false_ff) * ENERGY_PER_FF


def schematic_pairs(schematic, module, root=dualrail.ROOT):
    """The rail pairs (true, false) of a block's schematic, from the pins of every cell instance, in the
    schematic's own net names, which the extracted netlist keeps."""
    path = Path(schematic)
    if not path.is_file():
        raise RailError(f"no schematic {path}")
    body = re.search(rf"^\.SUBCKT\s+{module}\s.*?^\.ENDS", path.read_text(), re.M | re.S | re.I)
    if not body:
        raise RailError(f"{path} holds no subcircuit {module}")
    found = {}
    for line in body.group(0).splitlines()[1:-1]:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        name, nets, cell = fields[0], fields[1:-1], fields[-1]
        try:
            ports = dualrail.cell_ports(cell, root)
        except dualrail.RewriteError as error:
            raise RailError(f"{name}: {error}") from None
        if len(ports) != len(nets):
            raise RailError(f"{name}: {len(nets)} nets for the {len(ports)} ports of {cell}")
        pins = dict(zip(ports, nets))
        for pin, net in pins.items():
            # a pair that a cell takes with its rails swapped is the same pair
            if pin + "_N" in pins:
                found.setdefault(frozenset((net, pins[pin + "_N"])), (net, pins[pin + "_N"]))
    if not found:
        raise RailError(f"{path}: {module} has no rail pair")
    return list(found.values())


def wiring(schematic, netlist, module, root=dualrail.ROOT):
    """Every rail pair with the capacitance the extracted netlist gives each rail, worst mismatch first."""
    if not Path(netlist).is_file():
        raise RailError(f"no extracted netlist {netlist}; run signoff extract first")
    rails = schematic_pairs(schematic, module, root)
    nets = list(dict.fromkeys(net for pair in rails for net in pair))
    try:
        found = balance.wiring(netlist, module, nets)
    except balance.BalanceError as error:
        raise RailError(str(error)) from None
    pairs = [Pair(true, false, found[true] * 1e15, found[false] * 1e15) for true, false in rails]
    return sorted(pairs, key=lambda pair: (-pair.mismatch_pct, pair.true))


def table(pairs):
    lines = [f"{'rails':40} {'true fF':>8} {'false fF':>8} {'mismatch %':>10} {'extra fJ':>8}"]
    for pair in pairs:
        flag = "" if pair.mismatch_pct <= LIMIT else f"  over {LIMIT:g}%"
        lines.append(f"{pair.true + ' / ' + pair.false:40} {pair.true_ff:8.3f} {pair.false_ff:8.3f} "
                     f"{pair.mismatch_pct:10.1f} {pair.extra_fj:8.3f}{flag}")
    over = sum(pair.mismatch_pct > LIMIT for pair in pairs)
    lines.append(f"{len(pairs)} pairs, {over} over {LIMIT:g}%, {sum(pair.extra_fj for pair in pairs):.2f} fJ a "
                 f"cycle if every heavier rail rises, at {ENERGY_PER_FF:g} fJ per fF")
    return "\n".join(lines)
