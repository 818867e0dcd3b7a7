"""The cell list and the loader of each cell's layout generator."""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
# the central cells come first, and CI judges them before it builds the cells that follow
CENTRAL = ["spgal_and2", "cpo_spgal_and2", "sabl_and2", "sabl_xor2", "saff"]
NEXT = ["spgal_xor2", "cpo_spgal_xor2", "dr_buf", "sabl_xor3"]
CELLS = CENTRAL + NEXT
# each group has Liberty files of its own, so that the central ones are made without the others
LIBRARIES = {"quflat": CENTRAL, "quflat_next": NEXT}


def library_of(name):
    """The Liberty library that holds a cell."""
    for library, members in LIBRARIES.items():
        if name in members:
            return library
    raise CellError(f"unknown cell {name}; known cells: {', '.join(CELLS)}")


class CellError(RuntimeError):
    pass


def generator(name, root=ROOT):
    if name not in CELLS:
        raise CellError(f"unknown cell {name}; known cells: {', '.join(CELLS)}")
    path = Path(root) / "cells" / name / f"{name}.py"
    if not path.is_file():
        raise CellError(f"cell {name} has no layout generator at {path}")
    spec = importlib.util.spec_from_file_location(f"quflat_cell_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def build(name, out="build/gds", lef_dir=None, root=ROOT):
    module = generator(name, root)
    cell = module.layout()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    gds = cell.write(out / f"{name}.gds")
    if lef_dir is not None:
        from .lef import write_lef
        Path(lef_dir).mkdir(parents=True, exist_ok=True)
        write_lef(cell, Path(lef_dir) / f"{name}.lef")
    return cell, gds
