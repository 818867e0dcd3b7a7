"""spgal_and2 layout: the two networks and the discharge pair along the bottom, the PC pair above."""

from quflat.layout.channel import Plan, Transistor, draw
from quflat.layout.devices import Device
from quflat.layout.frames import spgal_hold

PORTS = ["A", "A_N", "B", "B_N", "Y", "Y_N", "PC", "DIS", "VDD", "VSS"]

NMOS = Device("sg13_lv_nmos", 0.50, top_contact=False)
PMOS = Device("sg13_lv_pmos", 0.50, top_contact=False)

HOLD = spgal_hold(PMOS)

NETWORK = [
    [
        Transistor("M4", NMOS, "VSS", "B", "p"),
        Transistor("M3", NMOS, "p", "A", "Y_N"),
        Transistor("M7", NMOS, "Y_N", "B", "q"),
        Transistor("M8", NMOS, "q", "A", "VSS"),
    ],
    [
        Transistor("M9", NMOS, "q", "B_N", "Y"),
        Transistor("M5", NMOS, "Y", "A_N", "p"),
    ],
    [
        Transistor("M6", NMOS, "VSS", "B_N", "Y"),
        Transistor("M10", NMOS, "Y", "A_N", "VSS"),
    ],
    [
        Transistor("M11", NMOS, "Y", "DIS", "VSS"),
        Transistor("M12", NMOS, "VSS", "DIS", "Y_N"),
    ],
]


def layout():
    plan = Plan("spgal_and2", PORTS, NETWORK, HOLD, pmos_start=10, up_pins=["PC"], metal2_pins=["DIS"])
    return draw(plan)
