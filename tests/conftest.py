import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def shapes(layout, cell, layer):
    """Region of one GDS layer of a cell, empty when the layer is absent."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def texts(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return {}
    return {shape.text.string: shape.text.trans.disp for shape in cell.shapes(index).each() if shape.is_text()}


@pytest.fixture(scope="session")
def kit():
    from quflat.layout import tech
    return tech.pdk_root()
