import time

import klayout.db as db
import pytest

from conftest import shapes, texts
from quflat.layout import cells, channel, tech
from quflat.layout.devices import Device
from quflat.layout.layout import Cell, LayoutError

ADIABATIC = ["A", "A_N", "B", "B_N", "Y", "Y_N"]
SABL = ["A", "A_N", "B", "B_N", "Y", "Y_N", "CLK"]
SIGNALS = {"spgal_and2": ADIABATIC, "cpo_spgal_and2": [net for net in ADIABATIC if net != "A"], "sabl_and2": SABL,
           "sabl_xor2": SABL, "saff": ["D", "D_N", "Q", "Q_N", "CLK"],
           "spgal_xor2": [net for net in ADIABATIC if net != "A"],
           "cpo_spgal_xor2": [net for net in ADIABATIC if net not in ("A", "B")], "dr_buf": ["A", "A_N", "Y", "Y_N"],
           "sabl_xor3": ["Y", "Y_N", "CLK"]}
METAL2_PINS = {"spgal_and2": ["PC", "DIS"], "cpo_spgal_and2": ["PC", "DIS", "A"], "sabl_and2": [], "sabl_xor2": [],
               "saff": [], "spgal_xor2": ["PC", "DIS", "A"], "cpo_spgal_xor2": ["PC", "DIS", "A", "B"],
               "dr_buf": ["PC", "DIS"], "sabl_xor3": ["A", "A_N", "B", "B_N", "C", "C_N"]}
RAIL_HALF = tech.RAIL_WIDTH // 2


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    # Cell.place caches devices under ./build/devices
    work = tmp_path_factory.mktemp("cells")
    result = {}
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(work)
        for name in cells.CELLS:
            _, gds = cells.build(name, out=work / "gds")
            layout = db.Layout()
            layout.read(str(gds))
            result[name] = layout, layout.cell(name)
    return result


def rail_bands(width):
    return db.Region([db.Box(0, -RAIL_HALF, width, RAIL_HALF),
                      db.Box(0, tech.ROW_HEIGHT - RAIL_HALF, width, tech.ROW_HEIGHT + RAIL_HALF)])


def pin_under(pins, point):
    under = [polygon for polygon in pins.each() if polygon.inside(point)]
    assert under, f"no pin shape under the label at {point}"
    return db.Region(under)


@pytest.mark.parametrize("name", cells.CELLS)
def test_metal1_pins(built, name):
    layout, top = built[name]
    box = shapes(layout, top, tech.PR_BOUNDARY).bbox()
    labels = texts(layout, top, tech.METAL1_TEXT)
    pins = shapes(layout, top, tech.METAL1_PIN)
    for net in SIGNALS[name]:
        assert net in labels, f"{net} has no Metal1 label"
        pin = pin_under(pins, labels[net])
        assert pin.bbox().left >= box.left and pin.bbox().right <= box.right
        assert pin.bbox().bottom >= box.bottom and pin.bbox().top <= box.top
        assert (pin & rail_bands(box.width())).is_empty(), f"{net} pin overlaps a rail"
        assert (pin - shapes(layout, top, tech.METAL1)).is_empty()


@pytest.mark.parametrize("name", cells.CELLS)
def test_supply_labels(built, name):
    layout, top = built[name]
    width = shapes(layout, top, tech.PR_BOUNDARY).bbox().width()
    labels = texts(layout, top, tech.METAL1_TEXT)
    pins = shapes(layout, top, tech.METAL1_PIN)
    for net, centre in (("VSS", 0), ("VDD", tech.ROW_HEIGHT)):
        assert labels[net].y == centre
        rail = db.Region(db.Box(0, centre - RAIL_HALF, width, centre + RAIL_HALF))
        assert (rail - pin_under(pins, labels[net])).is_empty(), f"{net} label is off its rail"


@pytest.mark.parametrize("name", cells.CELLS)
def test_metal2_pins(built, name):
    layout, top = built[name]
    box = shapes(layout, top, tech.PR_BOUNDARY).bbox()
    labels = texts(layout, top, tech.METAL2_TEXT)
    pins = shapes(layout, top, tech.METAL2_PIN)
    assert sorted(labels) == sorted(METAL2_PINS[name])
    if not METAL2_PINS[name]:
        assert pins.is_empty()
        return
    metal1 = shapes(layout, top, tech.METAL1)
    rails = metal1.interacting(rail_bands(box.width()))
    vias = shapes(layout, top, tech.VIA1)
    tracks = set()
    for net in METAL2_PINS[name]:
        pin = pin_under(pins, labels[net])
        strip = pin.bbox()
        assert strip.height() > strip.width(), f"{net} pin is not a vertical strip"
        assert strip.left - box.left >= 100 and box.right - strip.right >= 100, f"{net} pin is near a cell side"
        tracks.add(strip.center().x)
        own_vias = vias.interacting(pin)
        assert not own_vias.is_empty()
        assert (own_vias & rail_bands(box.width())).is_empty(), f"{net} has a Via1 in a rail band"
        assert own_vias.interacting(rails).is_empty(), f"{net} reaches a rail through Via1"
    assert len(tracks) == len(METAL2_PINS[name])


def test_unknown_cell():
    with pytest.raises(cells.CellError) as failure:
        cells.generator("nokit_cell")
    assert "spgal_and2" in str(failure.value) and "sabl_and2" in str(failure.value)


def test_short_stops_build():
    cell = Cell("short", 4, ["VDD", "VSS"])
    cell.rect(tech.METAL1, 500, 1000, 1000, 1200, "north")
    cell.rect(tech.METAL1, 900, 1000, 1400, 1200, "south")
    with pytest.raises(LayoutError, match="north") as failure:
        cell.build()
    assert "south" in str(failure.value)


def test_port_without_pin():
    cell = Cell("unpinned", 4, ["EN", "VDD", "VSS"])
    cell.rect(tech.METAL1, 500, 1000, 1000, 1200, "EN")
    with pytest.raises(LayoutError, match="EN"):
        cell.build()


def test_chain_disagrees_on_shared_net():
    device = Device("sg13_lv_nmos", 0.4)
    plan = channel.Plan("broken", ["A", "Y", "VDD", "VSS"], nmos=[[
        channel.Transistor("M1", device, "VSS", "A", "mid"),
        channel.Transistor("M2", device, "other", "A", "Y"),
    ]], pmos=[])
    with pytest.raises(LayoutError, match="M2"):
        channel.route(plan)


def test_rebuilt_gds_is_byte_equal(tmp_path, monkeypatch):
    # a second apart, so that a written date would differ
    monkeypatch.chdir(tmp_path)
    first = cells.build("spgal_and2", out=tmp_path / "first")[1].read_bytes()
    time.sleep(1.1)
    second = cells.build("spgal_and2", out=tmp_path / "second")[1].read_bytes()
    assert first == second


NMOS = Device("sg13_lv_nmos", 0.50, top_contact=False)
PMOS = Device("sg13_lv_pmos", 0.50, top_contact=False)


def _bus_plan(nmos, buses, **extra):
    hold = [[channel.Transistor("M1", PMOS, "Y", "Y_N", "PC"), channel.Transistor("M2", PMOS, "PC", "Y", "Y_N")]]
    ports = ["A", "A_N", "Y", "Y_N", "PC", "VDD", "VSS"]
    return channel.Plan("buses", ports, nmos, hold, pmos_start=10, up_pins=["PC"], buses=buses, **extra)


def _nested(inner="q", outer="p"):
    """p at columns 1 and 7, q at 3 and 5 inside it."""
    t = channel.Transistor
    return [[t("M3", NMOS, "Y", "A", outer), t("M4", NMOS, outer, "A_N", "VSS"), t("M5", NMOS, "VSS", "A", inner),
             t("M6", NMOS, inner, "A_N", "Y_N"), t("M7", NMOS, "Y_N", "A", inner), t("M8", NMOS, inner, "A_N", "VSS"),
             t("M9", NMOS, "VSS", "A", outer), t("M10", NMOS, outer, "A_N", "Y")]]


def test_nested_buses_take_two_levels():
    choice, nets, _, _, _, _, _ = channel.route(_bus_plan(_nested(), ["p", "q"]))
    # the outer bus must stand above the inner one, whose risers end below it
    assert channel.BUS_LEVELS[choice["p"]] > channel.BUS_LEVELS[choice["q"]]


def test_bus_of_a_pin_is_refused():
    with pytest.raises(LayoutError, match="Y_N"):
        channel.route(_bus_plan(_nested(), ["p", "Y_N"]))


def test_bus_with_a_gate_is_refused():
    t = channel.Transistor
    nmos = [[t("M3", NMOS, "Y", "A", "p"), t("M4", NMOS, "p", "A_N", "VSS")], [t("M5", NMOS, "Y_N", "p", "VSS")]]
    with pytest.raises(LayoutError, match="p must be NMOS diffusion only"):
        channel.route(_bus_plan(nmos, ["p"]))


def test_bus_is_drawn_on_metal2_at_its_level():
    cell = channel.draw(_bus_plan(_nested(), ["p", "q"]))
    cell.build()
    metal2 = [box for polygon, net in cell.pieces[tech.METAL2] if net == "p" for box in [polygon.bbox()]]
    top = max(box.top for box in metal2)
    assert top == max(channel.BUS_LEVELS) + channel.BUS_HALF
    # the run joins the risers of columns 1 and 7, and no Metal1 trunk stands for p
    assert min(box.left for box in metal2) == channel.column(1) - 100
    assert max(box.right for box in metal2) == channel.column(7) + 100
    assert not [polygon for polygon, net in cell.pieces[tech.METAL1] if net == "p" and polygon.bbox().height() < 300]


def test_reach_extends_a_trunk_and_a_bus():
    plan = _bus_plan(_nested(), ["p", "q"], reach={"Y_N": (0, 8), "q": (2, 6)})
    _, _, spans, _, _, _, _ = channel.route(plan)
    assert spans["Y_N"][0] <= channel.column(0) - channel.VIA_HALF
    assert spans["Y_N"][1] >= channel.column(8) + channel.VIA_HALF
    cell = channel.draw(plan)
    cell.build()
    runs = [polygon.bbox() for polygon, net in cell.pieces[tech.METAL2] if net == "q"]
    assert min(box.left for box in runs) == channel.column(2) - 100
    assert max(box.right for box in runs) == channel.column(6) + 100


def test_pin_column_holds_the_metal2_pin():
    # left to itself the router puts A's pin in column 0, the free column nearest its gates
    _, nets, _, _, _, _, _ = channel.route(_bus_plan(_nested(), ["p", "q"], metal2_pins=["A"]))
    assert [t.index for t in nets["A"] if t.strap] == [0]
    plan = _bus_plan(_nested(), ["p", "q"], metal2_pins=["A"], pin_columns={"A": 9})
    _, nets, _, _, _, _, _ = channel.route(plan)
    assert [t.index for t in nets["A"] if t.strap] == [9]
    cell = channel.draw(plan)
    layer, box = cell.labels["A"]
    assert layer == tech.METAL2 and box.center().x == channel.column(9)


def test_pin_column_on_a_taken_column_or_without_a_metal2_pin_is_refused():
    with pytest.raises(LayoutError, match="column 11 cannot hold the pin of A"):
        channel.route(_bus_plan(_nested(), ["p", "q"], metal2_pins=["A"], pin_columns={"A": 11}))
    with pytest.raises(LayoutError, match="A_N has a pin column but no Metal2 pin"):
        channel.route(_bus_plan(_nested(), ["p", "q"], metal2_pins=["A"], pin_columns={"A_N": 9}))


def test_each_cell_has_one_library_and_an_unknown_one_none():
    assert cells.library_of("saff") == "quflat" and cells.library_of("dr_buf") == "quflat_next"
    assert sorted(cells.CENTRAL + cells.NEXT) == sorted(cells.CELLS)
    with pytest.raises(cells.CellError, match="nokit_cell"):
        cells.library_of("nokit_cell")
