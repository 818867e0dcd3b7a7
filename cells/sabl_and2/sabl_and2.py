"""sabl_and2 layout: sense amplifier and inverters under the PMOS row, network to the right."""

from quflat.channel import Plan, Transistor, draw
from quflat.devices import Device

PORTS = ["A", "A_N", "B", "B_N", "Y", "Y_N", "CLK", "VDD", "VSS"]

NMOS = Device("sg13_lv_nmos", 0.40, top_contact=False)
PMOS = Device("sg13_lv_pmos", 0.42, top_contact=False)

# sense amplifier and output inverters, each NMOS below the PMOS of its net
SENSE = [
    [Transistor("M14", NMOS, "Y", "x_n", "VSS")],
    [Transistor("M5", NMOS, "x", "x_n", "nf")],
    [Transistor("M6", NMOS, "x_n", "x", "nt")],
    [Transistor("M16", NMOS, "Y_N", "x", "VSS")],
]
PULL_UP = [[
    Transistor("M13", PMOS, "Y", "x_n", "VDD"),
    Transistor("M1", PMOS, "VDD", "CLK", "x"),
    Transistor("M3", PMOS, "x", "x_n", "VDD"),
    Transistor("M2", PMOS, "VDD", "CLK", "x_n"),
    Transistor("M4", PMOS, "x_n", "x", "VDD"),
    Transistor("M15", PMOS, "VDD", "x", "Y_N"),
]]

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
