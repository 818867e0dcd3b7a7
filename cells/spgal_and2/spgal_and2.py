"""spgal_and2 layout: ten NMOS along the bottom, the PC pair at the right end."""

from quflat.devices import Device
from quflat.layout import Cell
from quflat import grid

PORTS = ["A", "A_N", "B", "B_N", "Y", "Y_N", "PC", "DIS", "VDD", "VSS"]
SITES = 16

NMOS = Device("sg13_lv_nmos", 0.50, top_contact=True)
PMOS_LOW_GATE = Device("sg13_lv_pmos", 0.50, top_contact=False, bottom_contact=True)
PMOS_HIGH_GATE = Device("sg13_lv_pmos", 0.50, top_contact=True)

# NMOS by left contact column, with the nets of both columns
NETWORK = [
    ("M11", 0, "Y", "VSS"),
    ("M12", 1, "VSS", "Y_N"),
    ("M8", 3, "VSS", "q"),
    ("M3", 5, "Y_N", "p"),
    ("M4", 6, "p", "VSS"),
    ("M7", 8, "Y_N", "q"),
    ("M9", 9, "q", "Y"),
    ("M6", 10, "Y", "VSS"),
    ("M5", 12, "p", "Y"),
    ("M10", 13, "Y", "VSS"),
]

# gate links: net, left gate column, right gate column, tap column
GATES = [
    ("DIS", 0.5, 1.5, 1),
    ("A", 3.5, 5.5, 3),
    ("B", 6.5, 8.5, 7),
    ("B_N", 9.5, 10.5, 11),
    ("A_N", 12.5, 13.5, 14),
]

# channel tracks and the columns that rise to them
TRACKS = {"p": 0, "Y": 1, "q": 2}
RISERS = {"Y": [0, 10, 13], "Y_N": [2, 5, 8], "q": [4, 9], "p": [6, 12]}


def layout():
    cell = Cell("spgal_and2", SITES, PORTS)
    rows = grid.Rows(cell)

    # pull-down network and discharge pair
    for name, column, left, right in NETWORK:
        placed = rows.nmos(name, NMOS, column)
        for stripe_net, stripe in ((left, placed.left), (right, placed.right)):
            if stripe_net == "VSS":
                rows.to_vss(stripe)

    for net, first, last, tap in GATES:
        rows.gate_link(net, first, last, tap)
    rows.metal2_pin("DIS", 1, rows.gate_y, rows.track_y("top") + 100)

    # data-hold pair, sharing the PC column
    low = rows.pmos("M2", PMOS_LOW_GATE, 12)
    high = rows.pmos("M1", PMOS_HIGH_GATE, 13)
    rows.pmos_to_pin("PC", 13)
    rows.top_link("Y_N", 12, 13.5)
    rows.drop("Y", low.pads[0], TRACKS["Y"])
    rows.drop_stripe("Y", 14, TRACKS["Y"])

    # channel
    for net, columns in RISERS.items():
        track = "top" if net == "Y_N" else TRACKS[net]
        for column in columns:
            rows.rise(net, column, track)
    rows.trunk("p", 6, 12, TRACKS["p"])
    rows.trunk("Y", 0, 14, TRACKS["Y"])
    rows.trunk("q", 4, 9, TRACKS["q"])
    rows.top_trunk("Y_N", 2, 13.5)

    for net in ("A", "A_N", "B", "B_N"):
        cell.pin(net, rows.METAL1, rows.tap_box(net))
    cell.pin("Y", rows.METAL1, rows.trunk_box("Y"))
    cell.pin("Y_N", rows.METAL1, rows.trunk_box("Y_N"))
    return cell
