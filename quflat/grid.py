"""The column grid that quflat cells are drawn on.

Devices are single fingers on a 0.51 um contact pitch, NMOS along the bottom
with gate contacts above and PMOS along the top. Source and drain columns rise
on Metal2 to Metal1 tracks in the channel between the two rows, and gates of
one net are joined on Metal1 at the gate-contact row.
"""

from . import tech
from .layout import LayoutError

COLUMN_ZERO = 270
PITCH = 510
NMOS_BOTTOM = 480
PMOS_BOTTOM = 2570
GATE_Y = 1200
STRIPE_VIA_Y = 730
PMOS_VIA_Y = 2820
TRACKS_Y = [1590, 1980, 2370, 2760]
TOP_Y = 3260            # top link, 3.18 to 3.34 um, 0.22 um below the VDD rail (M1.e)
TOP_VIA_Y = 3235
TRACK_HALF = 105
PIN_TOP = 3600          # Metal2 pins stop inside the cell, so flipped rows never join them


def column(index):
    return COLUMN_ZERO + round(PITCH * index)


class Rows:
    METAL1 = tech.METAL1
    METAL2 = tech.METAL2

    def __init__(self, cell):
        self.cell = cell
        self.gate_y = GATE_Y
        self.taps = {}
        self.trunks = {}

    def track_y(self, track):
        return TOP_Y if track == "top" else TRACKS_Y[track]

    # devices
    def nmos(self, name, device, first):
        return self._place(name, device, first, NMOS_BOTTOM)

    def pmos(self, name, device, first):
        return self._place(name, device, first, PMOS_BOTTOM)

    def _place(self, name, device, first, bottom):
        x = column(first) - tech.CONT_ACTIV_ENCLOSURE - tech.CONT_SIZE // 2
        placed = self.cell.place(name, device, x, bottom)
        expected = [column(first + i) for i in range(len(placed.columns))]
        if placed.columns != expected:
            raise LayoutError(f"{name}: contact columns {placed.columns} are off the grid {expected}")
        return placed

    # wiring
    def to_vss(self, stripe):
        self.cell.rect(tech.METAL1, stripe.left, 0, stripe.right, stripe.top, "VSS")

    def gate_link(self, net, first, last, tap):
        cell = self.cell
        half_pad = 130
        left = min(column(first) - half_pad, column(tap) - 145)
        right = max(column(last) + half_pad, column(tap) + 145)
        cell.rect(tech.METAL1, left, GATE_Y - 80, right, GATE_Y + 80, net)
        self.taps[net] = cell.rect(tech.METAL1, column(tap) - 145, GATE_Y - 105,
                                   column(tap) + 145, GATE_Y + 105, net)

    def tap_box(self, net):
        return self.taps[net]

    def metal2_pin(self, net, tap, bottom_y, top_y):
        x = column(tap)
        self.cell.via1(x, bottom_y, net, horizontal_metal1=True)
        box = self.cell.rect(tech.METAL2, x - 100, bottom_y - 145, x + 100, top_y, net)
        self.cell.pin(net, tech.METAL2, box)

    def pmos_to_pin(self, net, index):
        x = column(index)
        self.cell.via1(x, PMOS_VIA_Y, net)
        box = self.cell.rect(tech.METAL2, x - 100, PMOS_VIA_Y - 145, x + 100, PIN_TOP, net)
        self.cell.pin(net, tech.METAL2, box)

    def rise(self, net, index, track):
        x = column(index)
        y = TOP_VIA_Y if track == "top" else TRACKS_Y[track]
        self.cell.via1(x, STRIPE_VIA_Y, net)
        self.cell.rect(tech.METAL2, x - 100, STRIPE_VIA_Y, x + 100, y, net)
        self.cell.via1(x, y, net, horizontal_metal1=True)

    def trunk(self, net, first, last, track):
        y = TRACKS_Y[track]
        self.trunks[net] = self.cell.rect(tech.METAL1, column(first) - 145, y - TRACK_HALF,
                                          column(last) + 145, y + TRACK_HALF, net)

    def top_trunk(self, net, first, last):
        self.trunks[net] = self.cell.rect(tech.METAL1, column(first) - 145, TOP_Y - 80,
                                          column(last) + 130, TOP_Y + 80, net)

    def trunk_box(self, net):
        return self.trunks[net]

    def top_link(self, net, stripe_index, pad_index):
        x = column(stripe_index)
        self.cell.rect(tech.METAL1, x - 130, PMOS_BOTTOM + 70, x + 130, TOP_Y + 80, net)
        self.cell.rect(tech.METAL1, x - 130, TOP_Y - 80, column(pad_index) + 130, TOP_Y + 80, net)

    def drop(self, net, pad, track):
        y = TRACKS_Y[track]
        x = pad.center().x
        self.cell.rect(tech.METAL1, x - 80, y - TRACK_HALF, x + 80, pad.top, net)

    def drop_stripe(self, net, index, track):
        x = column(index)
        y = TRACKS_Y[track]
        self.cell.rect(tech.METAL1, x - 80, y - TRACK_HALF, x + 80, PMOS_BOTTOM + 70, net)
