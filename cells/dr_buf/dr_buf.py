"""dr_buf layout: the SPGAL buffer, one NMOS from each output to VSS on the opposite input rail and the
discharge pair in two chains that give Y and Y_N one chain end each, and the PC pair above the second."""

from quflat.layout.channel import Plan, Transistor, draw
from quflat.layout.devices import Device
from quflat.layout.frames import spgal_hold

PORTS = ["A", "A_N", "Y", "Y_N", "PC", "DIS", "VDD", "VSS"]

NMOS = Device("sg13_lv_nmos", 0.50, top_contact=False)
PMOS = Device("sg13_lv_pmos", 0.50, top_contact=False)

HOLD = spgal_hold(PMOS)

NETWORK = [
    [
        Transistor("M3", NMOS, "Y", "A_N", "VSS"),
        Transistor("M4", NMOS, "VSS", "A", "Y_N"),
    ],
    [
        Transistor("M6", NMOS, "Y_N", "DIS", "VSS"),
        Transistor("M5", NMOS, "VSS", "DIS", "Y"),
    ],
]


def layout():
    plan = Plan("dr_buf", PORTS, NETWORK, HOLD, pmos_start=4, up_pins=["PC"], metal2_pins=["DIS"])
    return draw(plan)
