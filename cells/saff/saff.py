"""saff layout: output latch on the left, sense stage under its PMOS, network and footer on the right."""

from quflat.layout.channel import Plan, Transistor, draw
from quflat.layout.devices import Device

PORTS = ["D", "D_N", "Q", "Q_N", "CLK", "VDD", "VSS"]

NMOS = Device("sg13_lv_nmos", 0.40, top_contact=False)
PMOS = Device("sg13_lv_pmos", 0.42, top_contact=False)
KEEPER_NMOS = Device("sg13_lv_nmos", 0.30, top_contact=False)
KEEPER_PMOS = Device("sg13_lv_pmos", 0.30, top_contact=False)

# output latch: drivers from the sense nodes and their inversions, weak keepers
LATCH_NMOS = [
    [Transistor("M20", KEEPER_NMOS, "Q", "Q_N", "VSS"), Transistor("M22", KEEPER_NMOS, "VSS", "Q", "Q_N")],
    [Transistor("M16", NMOS, "Q", "r", "VSS"), Transistor("M18", NMOS, "VSS", "s", "Q_N")],
]
LATCH_PMOS = [
    [Transistor("M19", KEEPER_PMOS, "Q", "Q_N", "VDD"), Transistor("M21", KEEPER_PMOS, "VDD", "Q", "Q_N")],
    [Transistor("M15", PMOS, "Q", "x_n", "VDD"), Transistor("M17", PMOS, "VDD", "x", "Q_N")],
]

# sense stage: a SABL buffer whose inverters give s and r
SENSE_NMOS = [
    [Transistor("M12", NMOS, "s", "x_n", "VSS")],
    [Transistor("M5", NMOS, "x", "x_n", "nf")],
    [Transistor("M6", NMOS, "x_n", "x", "nt")],
    [Transistor("M14", NMOS, "r", "x", "VSS")],
    [
        Transistor("M10", NMOS, "VSS", "CLK", "w"),
        Transistor("M7", NMOS, "w", "D", "nt"),
        Transistor("M9", NMOS, "nt", "VDD", "nf"),
        Transistor("M8", NMOS, "nf", "D_N", "w"),
    ],
]
SENSE_PMOS = [[
    Transistor("M11", PMOS, "s", "x_n", "VDD"),
    Transistor("M1", PMOS, "VDD", "CLK", "x"),
    Transistor("M3", PMOS, "x", "x_n", "VDD"),
    Transistor("M2", PMOS, "VDD", "CLK", "x_n"),
    Transistor("M4", PMOS, "x_n", "x", "VDD"),
    Transistor("M13", PMOS, "VDD", "x", "r"),
]]


def layout():
    plan = Plan("saff", PORTS, LATCH_NMOS + SENSE_NMOS, LATCH_PMOS + SENSE_PMOS, tie_high=["VDD"])
    return draw(plan)
