"""cpo_spgal_and2 layout: spgal_and2 with cascodes under the single-device paths and Y_N dummies."""

from quflat.channel import Plan, Transistor, draw
from quflat.devices import Device
from quflat.frames import spgal_hold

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
    # always-on cascodes, so every state discharges through two two-device paths
    [
        Transistor("M13", NMOS, "VSS", "VDD", "c1"),
        Transistor("M6", NMOS, "c1", "B_N", "Y"),
        Transistor("M10", NMOS, "Y", "A_N", "c2"),
        Transistor("M14", NMOS, "c2", "VDD", "VSS"),
    ],
    # discharge pair, and two dummies that give Y_N as many drains as Y
    [
        Transistor("M11", NMOS, "Y", "DIS", "VSS"),
        Transistor("M12", NMOS, "VSS", "DIS", "Y_N"),
        Transistor("M15", NMOS, "Y_N", "DIS", "VSS"),
        Transistor("M16", NMOS, "VSS", "DIS", "Y_N"),
    ],
]


def layout():
    plan = Plan("cpo_spgal_and2", PORTS, NETWORK, HOLD, pmos_start=13, tie_high=["VDD"], up_pins=["PC"],
                metal2_pins=["DIS"])
    return draw(plan)
