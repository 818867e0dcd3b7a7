"""The cell list and the loader of each cell's layout generator."""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["spgal_and2", "cpo_spgal_and2", "sabl_and2", "sabl_xor2", "saff"]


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
