"""Two-row cells: NMOS along the bottom, PMOS along the top, a Metal1 channel between.

Source and drain columns rise on Metal2 and gates rise in GatPoly to Metal1
tracks, so the two kinds of riser never meet. Each net gets one track; a net
whose only members stand above one another is joined by a single riser.

A net of NMOS diffusion only may instead run as a Metal2 bus at one of two
levels above the channel's middle: its risers climb straight to it, and no
other net's Metal2 may come within the Metal2 space of the bus or its risers,
so nets under a bus keep to the lower tracks there. A bus frees a Metal1 track
where the row needs more than six; the LEF blocks its Metal2.
"""

from dataclasses import dataclass, field

from . import tech
from .devices import Device
from .layout import Cell, LayoutError

COLUMN_ZERO = 270
PITCH = 510
NMOS_BOTTOM = 480
PMOS_TOP = 3300               # pSD.i: 0.30 um of pSD beyond the PMOS gate
TRACK_PITCH = 390
TRACK_HALF = 105
RAIL_SPACE = 220               # M1.e: a long track beside the 0.44 um rail
VIA_HALF = 145                 # Via1 with its end enclosure
CONTACT_HALF = 130             # gate contact with its Metal1 end enclosure
POLY_PAD_HALF = 150
METAL1_SPACE = tech.METAL1_SPACE
RISER_GAP = 500                # least distance of two track centres where risers of two nets meet end to end
STRIPE_LOW = 400               # short stripes grow to the Metal1 area rule
STRIPE_HIGH = 3380
STRIPE_GROW = 30               # widest growth that keeps 0.18 um to a neighbour's via
METAL2_LENGTH = 720            # M2.d for a 0.2 um riser
PIN_LENGTH = 600               # a Metal1 pin spans at least one Metal2 track
# Metal2 pins and buses end 0.355 um below the VDD rail's centre: in the routed library block the power grid
# drops via stacks on the rails whose Metal2 reaches 0.145 um into the cell, and Metal2 keeps 0.21 um from it
PIN_TOP = 3425
RAIL_VIA_Y = 105               # Via1 on the VSS rail, its Metal2 clear of the cell's lower edge
METAL2_SPACE = tech.METAL2_SPACE
STRAP_CANDIDATES = 8
ACCESS_CLEAR = 410               # a router's Via1 pad from another net's 0.2 um Metal2
ACCESS_REACH = 355               # Metal2 that far above or below a pin's centre still blocks its via
ACCESS_WINDOW = 480              # one Metal2 pitch, so that some track lands in the window
ACCESS_EDGE = 250                # via centres this far inside the cell, clear of a neighbour's Metal2
RAIL_CONTACT_Y = 3390          # gate contact of a tie to VDD, just below the rail
BUS_HALF = 100
PIN_BOTTOM = PIN_TOP - METAL2_LENGTH        # a Metal2 pin strip reaches at least this low, for the Metal2 area
BUS_LEVELS = (PIN_TOP - BUS_HALF, PIN_TOP - 510)   # a bus under the top one ends its risers 0.21 um below it


def column(index):
    return COLUMN_ZERO + round(PITCH * index)


def tracks(plan):
    """Track centres, and how many of them fit under the PMOS row."""
    nmos_width = max((round(t.device.w * 1000) for chain in plan.nmos for t in chain), default=0)
    pmos_width = max((round(t.device.w * 1000) for chain in plan.pmos for t in chain), default=0)
    nmos_top = NMOS_BOTTOM + nmos_width
    first = max(nmos_top - tech.CONT_ACTIV_ENCLOSURE + METAL1_SPACE + TRACK_HALF,
                nmos_top + tech.POLY_ACTIV_SPACE + POLY_PAD_HALF)
    pmos_bottom = PMOS_TOP - pmos_width
    ceiling = tech.ROW_HEIGHT - tech.RAIL_WIDTH // 2 - RAIL_SPACE - TRACK_HALF
    ys = []
    y = first
    while y <= ceiling:
        ys.append(y)
        y += TRACK_PITCH
    under = sum(1 for y in ys if y + TRACK_HALF + METAL1_SPACE <= pmos_bottom + tech.CONT_ACTIV_ENCLOSURE
                and y + POLY_PAD_HALF + tech.POLY_ACTIV_SPACE <= pmos_bottom)
    return ys, under


@dataclass(frozen=True)
class Transistor:
    name: str
    device: Device
    left: str
    gate: str
    right: str


@dataclass
class Terminal:
    net: str
    index: float          # column; half columns are gates
    kind: str             # "diffusion" or "gate"
    row: str              # "n" or "p"
    strap: bool = False   # a Metal2 pin strip or rail drop, placed by the router


@dataclass
class Plan:
    name: str
    ports: list
    nmos: list                    # chains of Transistor, each a list; chains follow one another with a gap
    pmos: list
    pmos_start: int = 0           # column of the PMOS row's first contact
    nmos_start: int = 0
    sites: int = 0
    tie_high: list = field(default_factory=list)    # gate nets drawn straight up to the VDD rail
    tie_low: list = field(default_factory=list)     # gate nets whose trunk drops to the VSS rail on Metal2
    up_pins: list = field(default_factory=list)     # PMOS diffusion nets that leave upwards as a Metal2 pin
    metal2_pins: list = field(default_factory=list) # nets whose pin is a Metal2 strip rising from their trunk
    pin_columns: dict = field(default_factory=dict) # net -> column of its Metal2 pin strip
    forced: dict = field(default_factory=dict)      # net -> track
    buses: list = field(default_factory=list)       # NMOS diffusion nets joined by a Metal2 bus above the channel
    reach: dict = field(default_factory=dict)       # net -> (first, last) column that its trunk spans at least


def _chain_columns(chains, start):
    placed = []
    index = start
    for chain in chains:
        for position, transistor in enumerate(chain):
            if position and chain[position - 1].right != transistor.left:
                raise LayoutError(f"{transistor.name}: shares a column with {chain[position - 1].name} "
                                  f"but its left net {transistor.left} differs from {chain[position - 1].right}")
            placed.append((transistor, index))
            index += 1
        index += 1
    return placed, index - 1


def terminals(plan):
    found = []
    nmos, nmos_end = _chain_columns(plan.nmos, plan.nmos_start)
    pmos, pmos_end = _chain_columns(plan.pmos, plan.pmos_start)
    for row, placed in (("n", nmos), ("p", pmos)):
        rail = "VSS" if row == "n" else "VDD"
        for transistor, index in placed:
            for net, position in ((transistor.left, index), (transistor.right, index + 1)):
                if net != rail:
                    found.append(Terminal(net, position, "diffusion", row))
            if transistor.gate not in plan.tie_high:
                found.append(Terminal(transistor.gate, index + 0.5, "gate", row))
    unique = {(t.net, t.index, t.kind, t.row): t for t in found}
    return list(unique.values()), nmos, pmos, max(nmos_end, pmos_end)


def _span(members, pin):
    xs = [column(t.index) for t in members]
    halves = [VIA_HALF if t.kind == "diffusion" else CONTACT_HALF for t in members]
    left = min(x - h for x, h in zip(xs, halves))
    right = max(x + h for x, h in zip(xs, halves))
    if pin and right - left < PIN_LENGTH:
        middle = max((left + right) // 2, COLUMN_ZERO - VIA_HALF + PIN_LENGTH // 2)
        left, right = middle - PIN_LENGTH // 2, middle + PIN_LENGTH // 2
    return left, right


def _cut(intervals, low, high):
    result = []
    for a, b in intervals:
        if high <= a or low >= b:
            result.append((a, b))
            continue
        if a < low:
            result.append((a, low))
        if high < b:
            result.append((high, b))
    return result


def _bus_extent(plan, net, xs):
    """Left and right edge of a bus's run: its risers, or the columns that plan.reach names."""
    first, last = plan.reach.get(net, (None, None))
    left = min(xs[0], column(first)) if first is not None else xs[0]
    right = max(xs[-1], column(last)) if last is not None else xs[-1]
    return left - 100, right + 100


def _near(a, b, space):
    """Whether two rectangles of different nets come closer than space."""
    return a[0] < b[2] + space and b[0] < a[2] + space and a[1] < b[3] + space and b[1] < a[3] + space


def _needs_trunk(members, ports, net):
    if net in ports:
        return True
    places = {(t.index, t.kind) for t in members}
    return len(places) > 1


def route(plan):
    """Chooses a track for every net, and a column for every strap, or raises when none fits."""
    found, nmos, pmos, last = terminals(plan)
    ys, under = tracks(plan)
    nets = {}
    for terminal in found:
        nets.setdefault(terminal.net, []).append(terminal)
    pmos_left = column(plan.pmos_start) - 300 if pmos else None
    pmos_right = column(max(index for _, index in pmos) + 1) + 300 if pmos else None
    tie_columns = [column(index + 0.5) for transistor, index in nmos if transistor.gate in plan.tie_high]
    if pmos:
        activ_left = column(plan.pmos_start) - tech.CONT_ACTIV_ENCLOSURE - tech.CONT_SIZE // 2
        activ_right = column(max(index for _, index in pmos) + 1) + tech.CONT_ACTIV_ENCLOSURE + tech.CONT_SIZE // 2
        clearance = POLY_PAD_HALF + tech.POLY_ACTIV_SPACE
        for x in tie_columns:
            if activ_left - clearance < x < activ_right + clearance:
                raise LayoutError(f"{plan.name}: the tie to VDD at x={x} runs into the PMOS row")
    pmos_via_bottom = min((PMOS_TOP - round(t.device.w * 1000) + tech.CONT_ACTIV_ENCLOSURE
                           for t, _ in pmos), default=tech.ROW_HEIGHT)

    # power clock pins
    up_columns = set()
    for net in plan.up_pins:
        members = nets.get(net, [])
        if not members or any(t.row != "p" or t.kind != "diffusion" for t in members):
            raise LayoutError(f"{plan.name}: {net} must be PMOS diffusion only to leave upwards")
        if len({t.index for t in members}) != 1:
            raise LayoutError(f"{plan.name}: {net} must use one PMOS column to leave upwards")
        up_columns |= {t.index for t in members}

    # strap candidates
    n_columns = {t.index for t in found if t.kind == "diffusion" and t.row == "n"}
    p_columns = {t.index for t in found if t.kind == "diffusion" and t.row == "p"}
    strap_row = {net: "p" for net in plan.metal2_pins}
    for net in plan.pin_columns:
        if net not in plan.metal2_pins:
            raise LayoutError(f"{plan.name}: {net} has a pin column but no Metal2 pin")
    strap_row.update({net: "n" for net in plan.tie_low})
    candidates = {}
    for net, row in strap_row.items():
        if net not in nets:
            raise LayoutError(f"{plan.name}: {net} has no terminal to strap")
        taken = p_columns if row == "p" else n_columns
        centre = sum(t.index for t in nets[net]) / len(nets[net])
        columns = [c for c in range(0, last + 1) if c not in taken and c not in up_columns]
        if net in plan.pin_columns:
            if plan.pin_columns[net] not in columns:
                raise LayoutError(f"{plan.name}: column {plan.pin_columns[net]} cannot hold the pin of {net}")
            candidates[net] = [plan.pin_columns[net]]
            continue
        candidates[net] = sorted(columns, key=lambda c: (abs(c - centre), c))[:STRAP_CANDIDATES]

    for net in plan.buses:
        if net not in nets or any(t.row != "n" or t.kind != "diffusion" for t in nets[net]):
            raise LayoutError(f"{plan.name}: {net} must be NMOS diffusion only to run as a Metal2 bus")
        if net in plan.ports or net in strap_row or net in plan.up_pins:
            raise LayoutError(f"{plan.name}: {net} is a pin and cannot run as a Metal2 bus")
    routed = [net for net in nets if net not in plan.up_pins and
              (net in strap_row or net in plan.buses or _needs_trunk(nets[net], plan.ports, net))]
    straps = {}

    def members(net):
        return nets[net] + ([straps[net]] if net in straps else [])

    def span(net):
        left, right = _span(members(net), net in plan.ports and net not in plan.metal2_pins)
        if net in plan.reach:
            first, last_column = plan.reach[net]
            left, right = min(left, column(first) - VIA_HALF), max(right, column(last_column) + VIA_HALF)
        return left, right

    routed.sort(key=lambda net: (net not in strap_row, -(span(net)[1] - span(net)[0])))

    def clear(track, left, right):
        """Whether a trunk from left to right on this track keeps clear of the PMOS row and the ties."""
        if track >= under and pmos and right > pmos_left and left < pmos_right:
            return False
        return not (track == len(ys) - 1 and any(left - 350 < x < right + 350 for x in tie_columns))

    def allowed(net, track):
        if net in plan.buses:
            return track < len(BUS_LEVELS)
        if net in plan.forced and plan.forced[net] != track:
            return False
        if not clear(track, *span(net)):
            return False
        for terminal in members(net):
            if terminal.row == "p" and not terminal.strap and track >= under:
                return False
            if terminal.row == "n" and terminal.index in up_columns and terminal.kind == "diffusion":
                if ys[track] + VIA_HALF + METAL2_SPACE > min(pmos_via_bottom - tech.VIA1_SIZE // 2, PIN_BOTTOM):
                    return False
        return True

    def clash(net, track, other, other_track):
        if net in plan.buses or other in plan.buses:
            return any(_near(a, b, METAL2_SPACE) for a in metal2_of(net, track) for b in metal2_of(other, other_track))
        if track == other_track:
            a, b = span(net), span(other)
            if a[0] < b[1] + METAL1_SPACE and b[0] < a[1] + METAL1_SPACE:
                return True
        for mine in members(net):
            for theirs in members(other):
                if mine.index != theirs.index or mine.kind != theirs.kind:
                    continue
                if mine.row == theirs.row:
                    if mine.strap or theirs.strap:
                        return True
                    continue
                low, high = (track, other_track) if mine.row == "n" else (other_track, track)
                if ys[high] - ys[low] < RISER_GAP:
                    return True
        return False

    choice = {}
    extended = {}
    n_via = NMOS_BOTTOM + max((round(t.device.w * 1000) for t, _ in nmos), default=0) \
        - tech.CONT_ACTIV_ENCLOSURE - VIA_HALF
    p_via = pmos_via_bottom + VIA_HALF
    width = column(last) + COLUMN_ZERO

    def metal2_of(net, track):
        """The Metal2 rectangles (left, bottom, right, top) that net draws on the given track or bus level."""
        if net in plan.buses:
            y = BUS_LEVELS[track]
            xs = sorted({column(t.index) for t in nets[net]})
            rects = [(x - 100, n_via - VIA_HALF, x + 100, y + BUS_HALF) for x in xs]
            left, right = _bus_extent(plan, net, xs)
            return rects + [(left, y - BUS_HALF, right, y + BUS_HALF)]
        places = {}
        for terminal in members(net):
            if terminal.kind == "diffusion":
                places.setdefault((terminal.index, terminal.strap), []).append(terminal)
        rects = []
        for (index, strap), group in places.items():
            ends = [ys[track]] if track is not None else []
            for terminal in group:
                if strap:
                    ends.append(PIN_TOP if terminal.row == "p" else RAIL_VIA_Y)
                else:
                    ends.append(n_via if terminal.row == "n" else p_via)
            if net in plan.up_pins:
                ends += [PIN_TOP, PIN_BOTTOM + VIA_HALF]
            if strap and group[0].row == "p":
                ends.append(PIN_BOTTOM + VIA_HALF)
            if len(ends) > 1:
                rects.append((column(index) - 100, min(ends) - VIA_HALF, column(index) + 100, max(ends) + VIA_HALF))
        return rects

    def metal2():
        """Every vertical Metal2 piece as (net, x, bottom, top), from the current choice; a bus adds its
        risers, and its horizontal run as one piece per column it passes."""
        pieces = []
        for net in nets:
            if net in plan.buses and net not in choice:
                continue
            for left, bottom, right, top in metal2_of(net, choice.get(net)):
                for x in range(left + 100, right - 99, PITCH // 2):
                    pieces.append((net, x, bottom, top))
        return pieces

    def accessible():
        """Each Metal1 pin keeps a stretch, at least one Metal2 pitch long, where a router's Via1 clears
        every other net's Metal2; a pin that has none is stretched along its track to the nearest one."""
        pieces = metal2()
        found = {}
        for net in routed:
            if net not in plan.ports or net in plan.metal2_pins or net in ("VDD", "VSS"):
                continue
            y = ys[choice[net]]
            free = [(ACCESS_EDGE, width - ACCESS_EDGE)]
            for other, x, bottom, top in pieces:
                if other == net or top < y - ACCESS_REACH or bottom > y + ACCESS_REACH:
                    continue
                free = _cut(free, x - ACCESS_CLEAR, x + ACCESS_CLEAR)
            windows = [(a, b) for a, b in free if b - a >= ACCESS_WINDOW]
            if not windows:
                return None
            left, right = span(net)
            inside = [(a, b) for a, b in windows if min(b, right - VIA_HALF) - max(a, left + VIA_HALF) >= ACCESS_WINDOW]
            if inside:
                continue
            # stretch towards the nearest window
            def growth(window):
                a, b = window
                if b - ACCESS_WINDOW < left + VIA_HALF:
                    return (b - ACCESS_WINDOW - VIA_HALF, right)
                return (left, max(right, a + ACCESS_WINDOW + VIA_HALF))
            grown = min((growth(w) for w in windows), key=lambda g: g[1] - g[0])
            if not clear(choice[net], *grown):
                return None
            for other, track in choice.items():
                if other != net and track == choice[net]:
                    o = found.get(other, extended.get(other, span(other)))
                    if grown[0] < o[1] + METAL1_SPACE and o[0] < grown[1] + METAL1_SPACE:
                        return None
            found[net] = grown
        return found

    def place(position):
        if position == len(routed):
            grown = accessible()
            if grown is None:
                return False
            extended.update(grown)
            return True
        net = routed[position]
        for strap in candidates.get(net, [None]):
            if strap is not None:
                straps[net] = Terminal(net, strap, "diffusion", strap_row[net], strap=True)
            for track in range(len(ys)):
                if not allowed(net, track):
                    continue
                if any(clash(net, track, other, choice[other]) for other in choice):
                    continue
                choice[net] = track
                if place(position + 1):
                    return True
                del choice[net]
            straps.pop(net, None)
        return False

    # risers of nets without a trunk still meet other nets' risers end to end
    for net, members_of in nets.items():
        if net in routed or net in plan.up_pins:
            continue
        rows = {t.row for t in members_of}
        if len(rows) == 2:
            for other in routed:
                for theirs in nets[other]:
                    if any(t.index == theirs.index and t.kind == theirs.kind for t in members_of):
                        raise LayoutError(f"{plan.name}: {net} runs through column {theirs.index} of {other}")
    if not place(0):
        raise LayoutError(f"{plan.name}: no track assignment fits nets {', '.join(routed)}")
    for net, strap in straps.items():
        nets[net] = nets[net] + [strap]
    spans = {net: extended.get(net, span(net)) for net in routed}
    return choice, nets, spans, nmos, pmos, last, ys


def draw(plan):
    choice, nets, spans, nmos, pmos, last, ys = route(plan)
    sites = plan.sites or -(-(column(last) + 270) // tech.SITE_WIDTH)
    cell = Cell(plan.name, sites, plan.ports)
    if column(last) + 270 > cell.width:
        raise LayoutError(f"{plan.name}: {sites} sites are too narrow for column {last}")

    # devices
    for row, placed in (("n", nmos), ("p", pmos)):
        for transistor, index in placed:
            x = column(index) - 150
            if row == "n":
                device = cell.place(transistor.name, transistor.device, x, NMOS_BOTTOM)
            else:
                device = cell.place(transistor.name, transistor.device, x, PMOS_TOP - round(transistor.device.w * 1000))
            if device.columns != [column(index), column(index + 1)]:
                raise LayoutError(f"{transistor.name}: contact columns {device.columns} are off the grid")
            rail = "VSS" if row == "n" else "VDD"
            for net, stripe in ((transistor.left, device.left), (transistor.right, device.right)):
                if net != rail:
                    low, high = (STRIPE_LOW, stripe.top) if row == "n" else (stripe.bottom, STRIPE_HIGH)
                    # a narrow device's stripe is widened until it meets the Metal1 area rule
                    grow = 0
                    while (stripe.width() + 2 * grow) * (high - low) < tech.METAL1_MIN_AREA:
                        grow += 5
                    if grow > STRIPE_GROW:
                        raise LayoutError(f"{transistor.name}: a stripe of {net} is too short for the Metal1 area")
                    cell.rect(tech.METAL1, stripe.left - grow, low, stripe.right + grow, high)
                    continue
                if row == "n":
                    cell.rect(tech.METAL1, stripe.left, 0, stripe.right, stripe.top, "VSS")
                else:
                    cell.rect(tech.METAL1, stripe.left, stripe.bottom, stripe.right, tech.ROW_HEIGHT, "VDD")
            if transistor.gate in plan.tie_high:
                _tie_high(cell, column(index + 0.5), device.activ.top)
            device.gate_net = transistor.gate
            device.row = row

    # trunks, and the Metal2 runs of buses
    for net, track in choice.items():
        if net in plan.buses:
            left, right = _bus_extent(plan, net, sorted({column(t.index) for t in nets[net]}))
            y = BUS_LEVELS[track]
            cell.rect(tech.METAL2, left, y - BUS_HALF, right, y + BUS_HALF, net)
            continue
        left, right = spans[net]
        y = ys[track]
        box = cell.rect(tech.METAL1, left, y - TRACK_HALF, right, y + TRACK_HALF, net)
        if net in plan.ports and net not in plan.metal2_pins:
            cell.pin(net, tech.METAL1, box)

    # risers
    devices = {d.name: d for d in cell.placed}
    for net, members in nets.items():
        track = choice.get(net)
        by_place = {}
        for terminal in members:
            by_place.setdefault((terminal.index, terminal.kind, terminal.strap), []).append(terminal)
        if track is None and net not in plan.up_pins and len(by_place) == 1:
            continue
        for (index, kind, strap), group in by_place.items():
            rows = {t.row for t in group}
            x = column(index)
            if strap:
                _strap(cell, net, x, ys[track], group[0].row)
            elif net in plan.up_pins:
                y = _activ_centre(devices, nmos, pmos, index, "p")
                cell.via1(x, y, net)
                bottom = min(y - VIA_HALF, PIN_BOTTOM)
                cell.pin(net, tech.METAL2, cell.rect(tech.METAL2, x - 100, bottom, x + 100, PIN_TOP, net))
            elif net in plan.buses:
                y = _activ_centre(devices, nmos, pmos, index, "n")
                cell.via1(x, y, net)
                cell.rect(tech.METAL2, x - 100, y - VIA_HALF, x + 100, BUS_LEVELS[track] + BUS_HALF, net)
            elif kind == "diffusion":
                centres = {row: _activ_centre(devices, nmos, pmos, index, row) for row in rows}
                _diffusion_riser(cell, net, x, centres, None if track is None else ys[track])
            else:
                activ = {row: _activ_edge(devices, nmos, pmos, index, row) for row in rows}
                _gate_riser(cell, net, x, activ, None if track is None else ys[track])
    return cell


def _strap(cell, net, x, track, row):
    """A Metal2 pin rising from a trunk (row p), or a drop from a trunk to the VSS rail (row n)."""
    cell.via1(x, track, net, horizontal_metal1=True)
    if row == "p":
        bottom = min(track - VIA_HALF, PIN_BOTTOM)
        cell.pin(net, tech.METAL2, cell.rect(tech.METAL2, x - 100, bottom, x + 100, PIN_TOP, net))
    else:
        cell.via1(x, RAIL_VIA_Y, net, horizontal_metal1=True, horizontal_metal2=True)
        cell.rect(tech.METAL2, x - 100, RAIL_VIA_Y - 100, x + 100, track + VIA_HALF, net)


def _activ_edge(devices, nmos, pmos, index, row):
    placed = nmos if row == "n" else pmos
    for transistor, start in placed:
        if start + 0.5 == index:
            activ = devices[transistor.name].activ
            return activ.top if row == "n" else activ.bottom
    raise LayoutError(f"no {row} gate at column {index}")


def _activ_centre(devices, nmos, pmos, index, row):
    """Via height on a stripe: flush with the stripe's end that faces the channel."""
    placed = nmos if row == "n" else pmos
    inset = tech.CONT_ACTIV_ENCLOSURE + VIA_HALF
    for transistor, start in placed:
        if index in (start, start + 1):
            activ = devices[transistor.name].activ
            return activ.top - inset if row == "n" else activ.bottom + inset
    raise LayoutError(f"no {row} contact column at {index}")


def _diffusion_riser(cell, net, x, centres, track):
    ys = []
    for y in centres.values():
        cell.via1(x, y, net)
        ys.append(y)
    if track is not None:
        cell.via1(x, track, net, horizontal_metal1=True)
        ys.append(track)
    if len(ys) < 2:
        raise LayoutError(f"{cell.name}: {net} at x={x} leads nowhere")
    bottom, top = min(ys) - VIA_HALF, max(ys) + VIA_HALF
    if top - bottom < METAL2_LENGTH:
        if "n" in centres:
            bottom = top - METAL2_LENGTH
        else:
            top = bottom + METAL2_LENGTH
    cell.rect(tech.METAL2, x - 100, bottom, x + 100, top, net)


def _gate_riser(cell, net, x, activ, track):
    half = 65
    ys = []
    if "n" in activ:
        ys.append(activ["n"])
    if "p" in activ:
        ys.append(activ["p"])
    if track is not None:
        y = track
        cell.rect(tech.GATPOLY, x - POLY_PAD_HALF, y - POLY_PAD_HALF, x + POLY_PAD_HALF, y + POLY_PAD_HALF)
        cell.rect(tech.CONT, x - 80, y - 80, x + 80, y + 80)
        ys.append(y)
    if len(ys) < 2:
        raise LayoutError(f"{cell.name}: gate {net} at x={x} leads nowhere")
    cell.rect(tech.GATPOLY, x - half, min(ys), x + half, max(ys))


def _tie_high(cell, x, activ_top):
    y = RAIL_CONTACT_Y
    cell.rect(tech.GATPOLY, x - 65, activ_top, x + 65, y)
    cell.rect(tech.GATPOLY, x - POLY_PAD_HALF, y - POLY_PAD_HALF, x + POLY_PAD_HALF, y + POLY_PAD_HALF)
    cell.rect(tech.CONT, x - 80, y - 80, x + 80, y + 80)
    cell.rect(tech.METAL1, x - 130, y - 80, x + 130, tech.ROW_HEIGHT, "VDD")
