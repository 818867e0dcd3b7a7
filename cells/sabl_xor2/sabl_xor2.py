"""sabl_xor2 layout: XOR/XNOR network and footer on the left, sense amplifier and inverters on the right."""

from quflat.layout.channel import Plan, Transistor, draw
from quflat.layout.devices import Device
from quflat.layout.frames import sabl_sense

PORTS = ["A", "A_N", "B", "B_N", "Y", "Y_N", "CLK", "VDD", "VSS"]

NMOS = Device("sg13_lv_nmos", 0.40, top_contact=False)
PMOS = Device("sg13_lv_pmos", 0.42, top_contact=False)

# fully connected XOR/XNOR network: A and A_N steer nt and nf onto m1 and m2, B and B_N close to w
NETWORK = [
    [
        Transistor("M7", NMOS, "m1", "A", "nt"),
        Transistor("M8", NMOS, "nt", "A_N", "m2"),
        Transistor("M10", NMOS, "m2", "A", "nf"),
        Transistor("M9", NMOS, "nf", "A_N", "m1"),
    ],
    [
        Transistor("M17", NMOS, "m1", "B_N", "w"),
        Transistor("M18", NMOS, "w", "B", "m2"),
    ],
    [Transistor("M11", NMOS, "nt", "VDD", "nf")],
    [Transistor("M12", NMOS, "VSS", "CLK", "w")],
]

SENSE, PULL_UP = sabl_sense(NMOS, PMOS)


def layout():
    plan = Plan("sabl_xor2", PORTS, NETWORK + SENSE, PULL_UP, pmos_start=12, tie_high=["VDD"])
    return draw(plan)
