#!/usr/bin/env python3
"""Energy per state of dummy-section variants of spgal_and2, plain schematics, typical corner."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from quflat.models import characterise  # noqa: E402
from quflat.study import paths  # noqa: E402

BASE = Path("cells/spgal_and2/spgal_and2.cdl")
CASCODES = {"M6 Y B_N VSS VSS": "M6 Y B_N c1 VSS", "M10 Y A_N VSS VSS": "M10 Y A_N c2 VSS"}


def nmos(number, drain, gate, source):
    return f"M{number} {drain} {gate} {source} VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1"


CASCODE_DEVICES = [nmos(13, "c1", "VDD", "VSS"), nmos(14, "c2", "VDD", "VSS")]
Y_N_NODES = [nmos(15, "Y_N", "A_N", "r"), nmos(16, "r", "A", "VSS"),
             nmos(17, "Y_N", "B_N", "t"), nmos(18, "t", "B", "VSS")]
Y_NODES = [nmos(19, "Y", "A", "u"), nmos(20, "u", "A_N", "VSS"),
           nmos(21, "Y", "B", "v"), nmos(22, "v", "B_N", "VSS")]

VARIANTS = {
    "spgal_and2": ([], {}),
    "cascodes": (CASCODE_DEVICES, CASCODES),
    "cascodes, two DIS dummies on Y_N": (CASCODE_DEVICES + [nmos(15, "Y_N", "DIS", "VSS"), nmos(16, "Y_N", "DIS", "VSS")],
                                         CASCODES),
    "cascodes, nodes r t on Y_N": (CASCODE_DEVICES + Y_N_NODES, CASCODES),
    "cascodes, nodes r t, four DIS dummies on Y": (CASCODE_DEVICES + Y_N_NODES + [
        nmos(19 + i, "Y", "DIS", "VSS") for i in range(4)], CASCODES),
    "cascodes, nodes r t u v": (CASCODE_DEVICES + Y_N_NODES + Y_NODES, CASCODES),
    "cascodes, nodes r t u v, one DIS dummy on Y_N": (CASCODE_DEVICES + Y_N_NODES + Y_NODES +
                                                      [nmos(23, "Y_N", "DIS", "VSS")], CASCODES),
}


def netlist(name, extra, rewired, folder):
    text = BASE.read_text().replace(".SUBCKT spgal_and2", f".SUBCKT {name}")
    for old, new in rewired.items():
        text = text.replace(old, new)
    text = text.replace(".ENDS", "\n".join(extra) + "\n.ENDS")
    # the kit's MOS models are subcircuits, so the devices become X cards
    text = re.sub(r"^M(\w+) ", r"X\1 ", text, flags=re.M)
    path = folder / f"{name}.spice"
    path.write_text(text)
    return path.resolve()


def main():
    corner = characterise.corners()["typ_1p20V_25C"]
    root = Path("build/cpo_variants")
    root.mkdir(parents=True, exist_ok=True)
    print("variant | 00 | 01 | 10 | 11 | spread")
    for number, (label, (extra, rewired)) in enumerate(VARIANTS.items()):
        name = f"variant{number}"
        characterise.CELLS[name] = lambda name=name: characterise.spgal(
            name, lambda a, b: a & b, {"Y": "A&B", "Y_N": "A_N|B_N"})
        energies, _ = paths.study(name, corner, netlist(name, extra, rewired, root), root / name)
        by_state = {after: energy for (_, after), energy in energies}
        cells = " | ".join(f"{by_state[state] * 1e15:.2f}" for state in ("00", "01", "10", "11"))
        print(f"{label} | {cells} | {paths.spread(e for _, e in energies):.1f}%")


if __name__ == "__main__":
    main()
