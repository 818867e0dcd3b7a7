import klayout.db as db
import pytest

from conftest import shapes
from quflat.layout import tech

KIT_CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1"]


@pytest.fixture(scope="module")
def library(kit):
    layout = db.Layout()
    layout.read(str(kit / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"))
    return layout


@pytest.fixture(params=KIT_CELLS)
def kit_cell(request, library):
    cell = library.cell(request.param)
    assert cell is not None, f"kit has no {request.param}"
    boundary = shapes(library, cell, tech.PR_BOUNDARY).bbox()
    return library, cell, boundary


def boxes(region):
    return sorted((box.left, box.bottom, box.right, box.top) for box in (p.bbox() for p in region.merged().each()))


def full_width_parts(region, width):
    parts = [part.bbox() for polygon in region.merged().each()
             for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)]
    return [(box.left, box.bottom, box.right, box.top) for box in parts if box.width() >= width]


def test_height_and_site(kit_cell):
    layout, cell, boundary = kit_cell
    assert layout.dbu == tech.DBU
    assert (boundary.left, boundary.bottom, boundary.top) == (0, 0, tech.ROW_HEIGHT)
    assert boundary.width() % tech.SITE_WIDTH == 0


def test_rails(kit_cell):
    layout, cell, boundary = kit_cell
    metal = shapes(layout, cell, tech.METAL1)
    half = tech.RAIL_WIDTH // 2
    for centre in (0, tech.ROW_HEIGHT):
        near = metal & db.Region(db.Box(-1000, centre - 600, boundary.width() + 1000, centre + 600))
        assert full_width_parts(near, boundary.width()) == [(0, centre - half, boundary.width(), centre + half)]


def test_nwell(kit_cell):
    layout, cell, boundary = kit_cell
    assert boxes(shapes(layout, cell, tech.NWELL)) == [
        (-tech.NWELL_OVERHANG, tech.NWELL_BOTTOM, boundary.width() + tech.NWELL_OVERHANG, tech.NWELL_TOP)]


def test_psd(kit_cell):
    layout, cell, boundary = kit_cell
    left, right = -tech.PSD_OVERHANG, boundary.width() + tech.PSD_OVERHANG
    assert boxes(shapes(layout, cell, tech.PSD)) == [
        (left, -tech.PSD_TIE_HALF, right, tech.PSD_TIE_HALF),
        (left, tech.PSD_PMOS_BOTTOM, right, tech.PSD_PMOS_TOP)]


def test_ties(kit_cell):
    layout, cell, boundary = kit_cell
    width = boundary.width()
    activ = shapes(layout, cell, tech.ACTIV)
    contacts = shapes(layout, cell, tech.CONT)
    for centre in (0, tech.ROW_HEIGHT):
        band = db.Region(db.Box(-1000, centre - 400, width + 1000, centre + 400))
        assert boxes(activ & band) == [(0, centre - tech.TIE_HALF, width, centre + tech.TIE_HALF)]
        lefts = [box[0] for box in boxes(contacts & band)]
        expected = list(range(tech.TIE_CONTACT_OFFSET, width - tech.CONT_SIZE + 1, tech.TIE_CONTACT_PITCH))
        assert lefts == expected
        for box in boxes(contacts & band):
            assert box[1:4:2] == (centre - tech.CONT_SIZE // 2, centre + tech.CONT_SIZE // 2)


def layer_map(kit):
    found = {}
    text = (kit / "libs.tech" / "klayout" / "tech" / "sg13g2.map").read_text()
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and not line.startswith("#"):
            name, purposes, layer, datatype = words
            found[(name, purposes.split(",")[0])] = (int(layer), int(datatype))
    return found


def test_layer_map(kit):
    found = layer_map(kit)
    assert found[("Metal1", "NET")] == tech.METAL1
    assert found[("Metal1", "PIN")] == tech.METAL1_PIN
    assert found[("NAME", "Metal1/PIN")] == tech.METAL1_TEXT
    assert found[("Metal2", "NET")] == tech.METAL2
    assert found[("Metal2", "PIN")] == tech.METAL2_PIN
    assert found[("NAME", "Metal2/PIN")] == tech.METAL2_TEXT
    assert found[("Via1", "VIA")] == tech.VIA1
