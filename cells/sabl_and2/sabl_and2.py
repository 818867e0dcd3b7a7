"""sabl_and2 layout: sense amplifier and inverters under the PMOS row, network to the right."""

from quflat.layout.channel import Plan, Transistor, draw
from quflat.layout.devices import Device
from quflat.layout.frames import sabl_sense

PORTS = ["A", "A_N", "B", "B_N", "Y", "Y_N", "CLK", "VDD", "VSS"]

NMOS = Device("sg13_lv_nmos", 0.40, top_contact=False)
PMOS = Device("sg13_lv_pmos", 0.42, top_contact=False)

SENSE, PULL_UP = sabl_sense(NMOS, PMOS)

# footer, AND/NAND network and the always-on bridge M11
NETWORK = [
    [
        Transistor("M12", NMOS, "VSS", "CLK", "w"),
        Transistor("M8", NMOS, "w", "B", "m"),
        Transistor("M7", NMOS, "m", "A", "nt"),
        Transistor("M11", NMOS, "nt", "VDD", "nf"),
        Transistor("M9", NMOS, "nf", "A_N", "m"),
    ],
    [Transistor("M10", NMOS, "nf", "B_N", "w")],
]


def layout():
    plan = Plan("sabl_and2", PORTS, SENSE + NETWORK, PULL_UP, tie_high=["VDD"])
    return draw(plan)
