"""cpo_spgal_and2 layout: spgal_and2 with cascodes under its single-device paths and an input-gated dummy
section. The six inner nodes that rise with an output are drawn alike, and the tracks are ordered so that
the output that rises couples to the falling input rails alike in every state (doc/paths.rst)."""

from quflat.layout.channel import Plan, Transistor, draw
from quflat.layout.devices import Device
from quflat.layout.frames import spgal_hold

PORTS = ["A", "A_N", "B", "B_N", "Y", "Y_N", "PC", "DIS", "VDD", "VSS"]

NMOS = Device("sg13_lv_nmos", 0.50, top_contact=False)
PMOS = Device("sg13_lv_pmos", 0.50, top_contact=False)

HOLD = spgal_hold(PMOS)

# Each inner node stands in two contact columns with a VSS column between them.
NETWORK = [
    # the dummy pairs on Y: u emptied through A_N, v through B_N
    [Transistor("M20", NMOS, "u", "A_N", "VSS")],
    [
        Transistor("M19", NMOS, "u", "A", "Y"),
        Transistor("M21", NMOS, "Y", "B", "v"),
    ],
    [Transistor("M22", NMOS, "VSS", "B_N", "v")],
    # the A and B network of spgal_and2
    [Transistor("M5", NMOS, "Y", "A_N", "p")],
    [
        Transistor("M4", NMOS, "VSS", "B", "p"),
        Transistor("M3", NMOS, "p", "A", "Y_N"),
        Transistor("M7", NMOS, "Y_N", "B", "q"),
        Transistor("M8", NMOS, "q", "A", "VSS"),
    ],
    [Transistor("M9", NMOS, "q", "B_N", "Y")],
    # the dummy pairs on Y_N: t emptied through B, r through A
    [Transistor("M18", NMOS, "t", "B", "VSS")],
    [
        Transistor("M17", NMOS, "t", "B_N", "Y_N"),
        Transistor("M15", NMOS, "Y_N", "A_N", "r"),
    ],
    [Transistor("M16", NMOS, "VSS", "A", "r")],
    # the always-on cascodes
    [
        Transistor("M13", NMOS, "VSS", "VDD", "c1"),
        Transistor("M6", NMOS, "c1", "B_N", "Y"),
        Transistor("M10", NMOS, "Y", "A_N", "c2"),
        Transistor("M14", NMOS, "c2", "VDD", "VSS"),
    ],
    # the discharge pair under the PMOS pair, with an empty column under the PC contact so that no NMOS
    # gate stands below a PMOS gate, and one DIS dummy on Y_N
    [Transistor("M11", NMOS, "VSS", "DIS", "Y")],
    [],
    [
        Transistor("M12", NMOS, "Y_N", "DIS", "VSS"),
        Transistor("M23", NMOS, "VSS", "DIS", "Y_N"),
    ],
]

# the six inner nodes join their two columns by Metal2 buses, which leave the six Metal1 tracks to the ports
INNER = ["p", "q", "r", "t", "u", "v"]

# Y_N runs between B and B_N, so that the B rail that falls couples to it alike in every state, and Y lies
# beside B only, which falls in the one state that raises Y; A and A_N keep to the top tracks, A with a
# Metal2 pin because the buses leave no access to a Metal1 pin there.
TRACKS = {"Y": 0, "B": 1, "Y_N": 2, "B_N": 3, "A_N": 4, "A": 5}


def layout():
    plan = Plan("cpo_spgal_and2", PORTS, NETWORK, HOLD, pmos_start=29, tie_high=["VDD"], up_pins=["PC"],
                metal2_pins=["DIS", "A"], buses=INNER, forced=TRACKS)
    return draw(plan)
