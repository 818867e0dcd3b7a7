"""sabl_xor3 layout: sense amplifier and inverters on the left, then the XOR3/XNOR3 network and the footer."""

from quflat.layout.channel import Plan, Transistor, draw
from quflat.layout.devices import Device
from quflat.layout.frames import sabl_sense

PORTS = ["A", "A_N", "B", "B_N", "C", "C_N", "Y", "Y_N", "CLK", "VDD", "VSS"]

NMOS = Device("sg13_lv_nmos", 0.40, top_contact=False)
PMOS = Device("sg13_lv_pmos", 0.42, top_contact=False)

# fully connected network: A steers nt and nf onto m1 and m2, B steers those onto p1 and p2, C closes to w
NETWORK = [
    [
        Transistor("M7", NMOS, "m1", "A", "nt"),
        Transistor("M8", NMOS, "nt", "A_N", "m2"),
        Transistor("M10", NMOS, "m2", "A", "nf"),
        Transistor("M9", NMOS, "nf", "A_N", "m1"),
    ],
    [
        Transistor("M17", NMOS, "p1", "B_N", "m1"),
        Transistor("M19", NMOS, "m1", "B", "p2"),
        Transistor("M20", NMOS, "p2", "B_N", "m2"),
        Transistor("M18", NMOS, "m2", "B", "p1"),
    ],
    [
        Transistor("M21", NMOS, "p1", "C_N", "w"),
        Transistor("M22", NMOS, "w", "C", "p2"),
    ],
    [Transistor("M12", NMOS, "w", "CLK", "VSS")],
]

BRIDGE = [[Transistor("M11", NMOS, "nt", "VDD", "nf")]]

SENSE, PULL_UP = sabl_sense(NMOS, PMOS)


def layout():
    # Inputs leave as Metal2 pins, clear of the m2 bus. x sits below x_n, because the other way round
    # x_n's longer trunk left the states that raise Y_N 1.5 fJ dearer (NED 11% against 4%).
    # B and B_N run on either side of CLK with their pins three columns apart, because side by side they
    # coupled 0.69 fF, which counts twice when the pair switches together. A rail's coupling to VDD and to
    # the inner nodes shifts the energy of every transition that switches it, so this order was chosen with
    # the cell study's deck, where most others raised NED by 0.4 to 2.3 points.
    plan = Plan("sabl_xor3", PORTS, SENSE + BRIDGE + NETWORK, PULL_UP, tie_high=["VDD"], buses=["m2"],
                metal2_pins=["A", "A_N", "B", "B_N", "C", "C_N"],
                forced={"A": 5, "A_N": 4, "B": 2, "B_N": 4, "C": 2, "C_N": 2, "CLK": 3, "x": 1, "x_n": 2},
                pin_columns={"B": 19, "B_N": 22, "C_N": 20, "C": 24})
    return draw(plan)
