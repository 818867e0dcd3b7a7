"""spgal_xor2 layout: two fully connected XOR/XNOR networks, one with A next to the outputs and one with B,
the discharge pair, and the PC pair past the end of the NMOS row."""

from quflat.layout.channel import Plan, Transistor, draw
from quflat.layout.devices import Device
from quflat.layout.frames import spgal_hold

PORTS = ["A", "A_N", "B", "B_N", "Y", "Y_N", "PC", "DIS", "VDD", "VSS"]

NMOS = Device("sg13_lv_nmos", 0.50, top_contact=False)
PMOS = Device("sg13_lv_pmos", 0.50, top_contact=False)

HOLD = spgal_hold(PMOS)

# Each inner node stands in two contact columns with a VSS column between them.
NETWORK = [
    # A next to the outputs: m1 and m2 over B and B_N
    [Transistor("M3", NMOS, "Y", "A", "m1")],
    [
        Transistor("M5", NMOS, "VSS", "B", "m1"),
        Transistor("M4", NMOS, "m1", "A_N", "Y_N"),
        Transistor("M7", NMOS, "Y_N", "A", "m2"),
    ],
    # and B next to the outputs: m3 and m4 over A and A_N
    [
        Transistor("M8", NMOS, "VSS", "B_N", "m2"),
        Transistor("M6", NMOS, "m2", "A_N", "Y"),
        Transistor("M11", NMOS, "Y", "B", "m3"),
    ],
    [
        Transistor("M13", NMOS, "VSS", "A", "m3"),
        Transistor("M12", NMOS, "m3", "B_N", "Y_N"),
        Transistor("M15", NMOS, "Y_N", "B", "m4"),
    ],
    [
        Transistor("M16", NMOS, "VSS", "A_N", "m4"),
        Transistor("M14", NMOS, "m4", "B_N", "Y"),
    ],
    # discharge pair
    [
        Transistor("M9", NMOS, "Y", "DIS", "VSS"),
        Transistor("M10", NMOS, "VSS", "DIS", "Y_N"),
    ],
]

# the four inner nodes join their two columns by Metal2 buses, which leave the six Metal1 tracks to the ports
INNER = ["m1", "m2", "m3", "m4"]


def layout():
    plan = Plan("spgal_xor2", PORTS, NETWORK, HOLD, pmos_start=20, up_pins=["PC"], metal2_pins=["DIS", "A"],
                buses=INNER)
    return draw(plan)
