"""Row template, device placement and wiring for quflat cells, in klayout.db."""

from dataclasses import dataclass, field

import klayout.db as db

from . import devices, tech


class LayoutError(RuntimeError):
    pass


@dataclass
class Placed:
    """A device copied into a cell, with its terminals in cell coordinates."""

    name: str
    device: devices.Device
    activ: db.Box
    columns: list           # x of each source/drain contact column, left to right
    stripes: list           # Metal1 box over each column
    gates: list             # x of each gate finger
    pads: list              # Metal1 box of each gate contact
    poly_pads: list         # GatPoly box of each gate contact

    @property
    def left(self):
        return self.stripes[0]

    @property
    def right(self):
        return self.stripes[-1]


@dataclass
class Shape:
    layer: tuple
    box: db.Box
    net: str = ""


@dataclass
class Cell:
    name: str
    sites: int
    ports: list
    pins: dict = field(default_factory=dict)      # net -> pin layer, METAL1 or METAL2
    shapes: list = field(default_factory=list)
    placed: list = field(default_factory=list)

    def __post_init__(self):
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.top = self.layout.create_cell(self.name)
        self.width = self.sites * tech.SITE_WIDTH
        self._template()

    # row template
    def _template(self):
        width = self.width
        height = tech.ROW_HEIGHT
        half = tech.RAIL_WIDTH // 2
        self.rect(tech.METAL1, 0, -half, width, half, "VSS")
        self.rect(tech.METAL1, 0, height - half, width, height + half, "VDD")
        self.rect(tech.NWELL, -tech.NWELL_OVERHANG, tech.NWELL_BOTTOM,
                  width + tech.NWELL_OVERHANG, tech.NWELL_TOP)
        self.rect(tech.PSD, -tech.PSD_OVERHANG, tech.PSD_PMOS_BOTTOM,
                  width + tech.PSD_OVERHANG, tech.PSD_PMOS_TOP)
        self.rect(tech.PSD, -tech.PSD_OVERHANG, -tech.PSD_TIE_HALF,
                  width + tech.PSD_OVERHANG, tech.PSD_TIE_HALF)
        for centre in (0, height):
            self.rect(tech.ACTIV, 0, centre - tech.TIE_HALF, width, centre + tech.TIE_HALF)
            x = tech.TIE_CONTACT_OFFSET
            while x + tech.CONT_SIZE <= width:
                self.rect(tech.CONT, x, centre - tech.CONT_SIZE // 2, x + tech.CONT_SIZE,
                          centre + tech.CONT_SIZE // 2)
                x += tech.TIE_CONTACT_PITCH
        self.rect(tech.PR_BOUNDARY, 0, 0, width, height)
        self.pins["VSS"] = tech.METAL1
        self.pins["VDD"] = tech.METAL1

    # drawing
    def rect(self, layer, x1, y1, x2, y2, net=""):
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        if box.width() <= 0 or box.height() <= 0:
            raise LayoutError(f"{self.name}: empty shape on {layer} at {box}")
        self.shapes.append(Shape(layer, box, net))
        return box

    def wire(self, layer, x1, y1, x2, y2, net, width=None):
        """A straight Metal1 or Metal2 wire between two centre points, square ends of half its width."""
        if width is None:
            width = tech.METAL1_WIDTH if layer == tech.METAL1 else tech.METAL2_WIDTH
        half = width // 2
        if x1 != x2 and y1 != y2:
            raise LayoutError(f"{self.name}: wire of {net} from ({x1},{y1}) to ({x2},{y2}) is not straight")
        return self.rect(layer, min(x1, x2) - half, min(y1, y2) - half,
                         max(x1, x2) + half, max(y1, y2) + half, net)

    def via1(self, x, y, net, horizontal_metal1=False, horizontal_metal2=False):
        """Via1 centred on (x, y) with both metals enclosing it to the kit's rules."""
        size = tech.VIA1_SIZE
        half = size // 2
        self.rect(tech.VIA1, x - half, y - half, x + half, y + half, net)
        side = half + tech.VIA1_ENCLOSURE
        end = half + tech.VIA1_END_ENCLOSURE
        if horizontal_metal1:
            self.rect(tech.METAL1, x - end, y - side, x + end, y + side, net)
        else:
            self.rect(tech.METAL1, x - side, y - end, x + side, y + end, net)
        side = half + tech.METAL2_VIA1_ENCLOSURE
        if horizontal_metal2:
            self.rect(tech.METAL2, x - end, y - side, x + end, y + side, net)
        else:
            self.rect(tech.METAL2, x - side, y - end, x + side, y + end, net)

    def pin(self, net, layer, box):
        """Marks a port: its shapes on this layer become the pin, and a label sits on the given box."""
        if net not in self.ports:
            raise LayoutError(f"{self.name}: {net} is not a port")
        self.pins[net] = layer
        self.labels = getattr(self, "labels", {})
        self.labels[net] = (layer, box)

    # devices
    def place(self, name, device, x, y, mirror=False):
        """Copies a generated device so that its Activ's lower left corner lands on (x, y)."""
        source_layout, source = devices.read(device)
        index = {(info.layer, info.datatype): i for i, info in
                 ((i, source_layout.get_info(i)) for i in source_layout.layer_indexes())}
        activ = _bbox(source, index.get(tech.ACTIV))
        if mirror:
            flipped = activ.transformed(db.Trans(db.Trans.M90, 0, 0))
            transform = db.Trans(db.Trans.M90, x - flipped.left, y - flipped.bottom)
        else:
            transform = db.Trans(x - activ.left, y - activ.bottom)
        copied = {}
        for layer, source_index in index.items():
            if layer in (tech.NWELL, tech.PSD):
                continue
            for shape in source.shapes(source_index).each():
                if shape.is_text():
                    continue
                box = shape.bbox().transformed(transform)
                if not shape.is_box() and shape.polygon.num_points() != 4:
                    raise LayoutError(f"{device.name}: non-rectangular shape on {layer}")
                copied.setdefault(layer, []).append(box)
                self.shapes.append(Shape(layer, box, ""))
        activ = activ.transformed(transform)
        contacts = [box for box in copied.get(tech.CONT, []) if activ.contains(box.center())]
        columns = sorted({box.center().x for box in contacts})
        metal = copied.get(tech.METAL1, [])
        stripes = []
        for column in columns:
            over = [box for box in metal if box.left <= column <= box.right and box.overlaps(activ)]
            if len(over) != 1:
                raise LayoutError(f"{name}: found {len(over)} Metal1 stripes on column {column}")
            stripes.append(over[0])
        gate_contacts = [box for box in copied.get(tech.CONT, []) if not activ.contains(box.center())]
        pads = sorted((box for box in metal if any(box.contains(c.center()) for c in gate_contacts)),
                      key=lambda box: (box.center().x, box.center().y))
        poly = copied.get(tech.GATPOLY, [])
        poly_pads = sorted((box for box in poly if any(box.contains(c.center()) for c in gate_contacts)),
                           key=lambda box: (box.center().x, box.center().y))
        gates = sorted({box.center().x for box in poly if box.overlaps(activ)})
        placed = Placed(name, device, activ, columns, stripes, gates, pads, poly_pads)
        self.placed.append(placed)
        return placed

    def chain(self, entries, x, y):
        """Places devices left to right. An entry is (name, device, mirror, shared); shared devices overlap
        the previous one by a contact column, the others start an Activ space after it."""
        result = []
        for name, device, mirror, shared in entries:
            if result:
                previous = result[-1]
                if shared:
                    x = previous.activ.right - (previous.activ.right - previous.columns[-1]) * 2
                else:
                    x = previous.activ.right + tech.ACTIV_SPACE
            result.append(self.place(name, device, x, y, mirror))
        return result

    # output
    def build(self):
        """Writes every shape into the top cell, merged by layer, with pins and labels.

        Each merged Metal1 and Metal2 piece takes the net of the tagged shapes inside it,
        so a piece that holds two nets stops the build as a short.
        """
        layout, top = self.layout, self.top
        top.clear()
        by_layer = {}
        for shape in self.shapes:
            by_layer.setdefault(shape.layer, []).append(shape.box)
        for layer, boxes in by_layer.items():
            region = db.Region()
            for box in boxes:
                region.insert(box)
            top.shapes(layout.layer(*layer)).insert(region.merged())
        self.pieces = {}
        for layer in (tech.METAL1, tech.METAL2):
            region = db.Region()
            for box in by_layer.get(layer, []):
                region.insert(box)
            pieces = []
            for polygon in region.merged().each():
                nets = {shape.net for shape in self.shapes
                        if shape.layer == layer and shape.net and polygon.touches(shape.box)}
                if len(nets) > 1:
                    raise LayoutError(f"{self.name}: nets {', '.join(sorted(nets))} short on {layer} at {polygon.bbox()}")
                pieces.append((polygon, nets.pop() if nets else ""))
            self.pieces[layer] = pieces
        labels = dict(getattr(self, "labels", {}))
        for net in ("VSS", "VDD"):
            y = 0 if net == "VSS" else tech.ROW_HEIGHT
            labels[net] = (tech.METAL1, db.Box(0, y, self.width, y))
        for net, (layer, box) in labels.items():
            pin_layer = tech.METAL1_PIN if layer == tech.METAL1 else tech.METAL2_PIN
            text_layer = tech.METAL1_TEXT if layer == tech.METAL1 else tech.METAL2_TEXT
            owned = [polygon for polygon, owner in self.pieces[layer] if owner == net]
            if not owned:
                raise LayoutError(f"{self.name}: port {net} has no shapes on its pin layer")
            for polygon in owned:
                top.shapes(layout.layer(*pin_layer)).insert(polygon)
            top.shapes(layout.layer(*text_layer)).insert(db.Text(net, db.Trans(box.center())))
        missing = [port for port in self.ports if port not in labels]
        if missing:
            raise LayoutError(f"{self.name}: ports without a pin: {', '.join(missing)}")
        self.pin_layers = {net: layer for net, (layer, box) in labels.items()}
        return layout

    def write(self, path):
        layout = self.build()
        # no BGNLIB and BGNSTR dates, so that a rebuilt cell is byte-equal to the last one
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        layout.write(str(path), options)
        return path


def _bbox(cell, index):
    if index is None:
        raise LayoutError(f"{cell.name} has no Activ")
    return cell.bbox_per_layer(index)
