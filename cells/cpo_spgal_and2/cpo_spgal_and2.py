"""cpo_spgal_and2 layout: spgal_and2 with cascodes under its single-device paths and an input-gated dummy
section, in four chains; the inner nodes p and q run as Metal2 buses above the channel."""

from quflat.channel import Plan, Transistor, draw
from quflat.devices import Device
from quflat.frames import spgal_hold

PORTS = ["A", "A_N", "B", "B_N", "Y", "Y_N", "PC", "DIS", "VDD", "VSS"]

NMOS = Device("sg13_lv_nmos", 0.50, top_contact=False)
PMOS = Device("sg13_lv_pmos", 0.50, top_contact=False)

HOLD = spgal_hold(PMOS)

NETWORK = [
    # the dummy pairs on Y_N: t emptied through B, r through A
    [Transistor("M18", NMOS, "t", "B", "VSS")],
    [
        Transistor("M17", NMOS, "t", "B_N", "Y_N"),
        Transistor("M15", NMOS, "Y_N", "A_N", "r"),
    ],
    [Transistor("M16", NMOS, "VSS", "A", "r")],
    # the A and B network of spgal_and2
    [Transistor("M5", NMOS, "Y", "A_N", "p")],
    [
        Transistor("M4", NMOS, "VSS", "B", "p"),
        Transistor("M3", NMOS, "p", "A", "Y_N"),
        Transistor("M7", NMOS, "Y_N", "B", "q"),
        Transistor("M8", NMOS, "q", "A", "VSS"),
    ],
    [Transistor("M9", NMOS, "q", "B_N", "Y")],
    # the dummy pairs on Y: u emptied through A_N, v through B_N
    [Transistor("M20", NMOS, "u", "A_N", "VSS")],
    [
        Transistor("M19", NMOS, "u", "A", "Y"),
        Transistor("M21", NMOS, "Y", "B", "v"),
    ],
    [Transistor("M22", NMOS, "VSS", "B_N", "v")],
    # the always-on cascodes, and the discharge of Y
    [
        Transistor("M13", NMOS, "VSS", "VDD", "c1"),
        Transistor("M6", NMOS, "c1", "B_N", "Y"),
        Transistor("M10", NMOS, "Y", "A_N", "c2"),
        Transistor("M14", NMOS, "c2", "VDD", "VSS"),
        Transistor("M11", NMOS, "VSS", "DIS", "Y"),
    ],
    # an empty column under the PC contact, so that no NMOS gate stands below a PMOS gate
    [],
    # the discharge of Y_N, and one DIS dummy on it
    [
        Transistor("M12", NMOS, "Y_N", "DIS", "VSS"),
        Transistor("M23", NMOS, "VSS", "DIS", "Y_N"),
    ],
]

# The six inner nodes that rise with an output are drawn alike: two contact columns with a VSS column
# between them, joined by a Metal2 bus at the same level.
INNER = ["p", "q", "r", "t", "u", "v"]

# Y_N runs between B and B_N over the same length, so that it couples to both rails of B alike and to the
# rails of A only at a distance; Y runs between A_N and B, and DIS between Y and Y_N.
TRACKS = {"A_N": 0, "Y": 1, "B": 2, "Y_N": 3, "B_N": 4, "A": 5, "DIS": 2}
REACH = {"B": (0.5, 24.5), "B_N": (0.5, 24.5), "Y": (2.5, 32)}


def layout():
    plan = Plan("cpo_spgal_and2", PORTS, NETWORK, HOLD, pmos_start=28, tie_high=["VDD"], up_pins=["PC"],
                metal2_pins=["DIS", "A"], buses=INNER, forced=TRACKS, reach=REACH)
    return draw(plan)
