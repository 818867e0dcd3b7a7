"""cpo_spgal_xor2 layout: the network of spgal_xor2, redrawn so that both outputs see the same wiring.

The network needs no dummy section: every state holds its low output through two paths of two devices and
raises one inner node of each network with its high output (the CDL). What spgal_xor2's energy spread comes
from is its wiring, so this layout draws each inner node alike and orders the tracks so that the output that
rises couples to one falling input rail of the same length in every state (doc/paths.rst). A second
discharge pair adds the same capacitance to both outputs.
"""

from quflat.layout.channel import Plan, Transistor, draw
from quflat.layout.devices import Device
from quflat.layout.frames import spgal_hold

PORTS = ["A", "A_N", "B", "B_N", "Y", "Y_N", "PC", "DIS", "VDD", "VSS"]

NMOS = Device("sg13_lv_nmos", 0.50, top_contact=False)
PMOS = Device("sg13_lv_pmos", 0.50, top_contact=False)

HOLD = spgal_hold(PMOS)

# Each inner node stands between the two gates that join it to the outputs, and at the end of a chain of
# two devices to VSS beside it; Y and Y_N each end six chains.
NETWORK = [
    # the network with A next to the outputs: m1 and m2
    [
        Transistor("M3", NMOS, "Y", "A", "m1"),
        Transistor("M4", NMOS, "m1", "A_N", "Y_N"),
    ],
    [
        Transistor("M5", NMOS, "m1", "B", "VSS"),
        Transistor("M8", NMOS, "VSS", "B_N", "m2"),
    ],
    [
        Transistor("M7", NMOS, "Y_N", "A", "m2"),
        Transistor("M6", NMOS, "m2", "A_N", "Y"),
    ],
    [],
    # the network with B next to the outputs: m3 and m4
    [
        Transistor("M12", NMOS, "Y_N", "B_N", "m3"),
        Transistor("M11", NMOS, "m3", "B", "Y"),
    ],
    [
        Transistor("M13", NMOS, "m3", "A", "VSS"),
        Transistor("M16", NMOS, "VSS", "A_N", "m4"),
    ],
    [
        Transistor("M14", NMOS, "Y", "B_N", "m4"),
        Transistor("M15", NMOS, "m4", "B", "Y_N"),
    ],
    # two empty columns, where the DIS and PC straps rise clear of the inner nodes' buses
    [],
    [],
    # the discharge pair, under the PMOS pair
    [
        Transistor("M9", NMOS, "Y", "DIS", "VSS"),
        Transistor("M10", NMOS, "VSS", "DIS", "Y_N"),
    ],
    # a second discharge pair, which gives each output the capacitance that keeps a rising input rail from
    # lifting it above 10% of VDD while it floats low (doc/paths.rst)
    [
        Transistor("M17", NMOS, "Y", "DIS", "VSS"),
        Transistor("M18", NMOS, "VSS", "DIS", "Y_N"),
    ],
]

# the four inner nodes join their two columns by Metal2 buses of the same length
INNER = ["m1", "m2", "m3", "m4"]

# Y runs between A and B, which fall in the two states that raise Y, and Y_N between B and A_N, which fall
# in the two states that raise it; A and B have Metal2 pins because the inner nodes' risers leave no access
# to a Metal1 pin on the lower tracks.
TRACKS = {"A": 0, "Y": 1, "B": 2, "Y_N": 3, "A_N": 4, "B_N": 5}

# A_N is drawn as far as B along Y_N, so that Y_N meets its two falling rails over the same length
REACH = {"A_N": (0, 16)}


def layout():
    plan = Plan("cpo_spgal_xor2", PORTS, NETWORK, HOLD, pmos_start=19, up_pins=["PC"],
                metal2_pins=["DIS", "A", "B"], buses=INNER, forced=TRACKS, reach=REACH)
    return draw(plan)
