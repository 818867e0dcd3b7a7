#!/usr/bin/env python3
"""Rail-pair balance of a cell's devices alone: the stand-alone balance bench (`quflat balance`) on its
extracted netlist with every capacitor taken out, so that what remains is the devices as drawn, with their
junctions, and no wiring. Typical corner; run after `make extract`."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from quflat.models import balance, characterise  # noqa: E402
from quflat.study import study  # noqa: E402


def stripped(cell, folder):
    """The extracted netlist without its capacitors, and with 1 aF on Y and Y_N, which the bench's wiring
    figure needs to find."""
    text = Path(f"build/extracted/{cell}.spice").read_text()
    lines = [line for line in text.splitlines() if not line.upper().startswith("C")]
    outputs = ("Q", "Q_N") if cell == "saff" else ("Y", "Y_N")
    end = next(i for i, line in enumerate(lines) if line.lower().startswith(".ends"))
    lines[end:end] = [f"CSTUB{number} {net} VSS 1e-18" for number, net in enumerate(outputs)]
    path = folder / f"{cell}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path.resolve()


def main():
    corner = characterise.corners()["typ_1p20V_25C"]
    for cell in sys.argv[1:] or ["spgal_and2", "cpo_spgal_and2"]:
        folder = Path("build/balance_devices") / cell
        folder.mkdir(parents=True, exist_ok=True)
        header = study.header_file(corner, folder)
        figures = balance.measure_cell(cell, corner, str(header), str(stripped(cell, folder)), folder / "run")
        pairs = " ".join(f"{name} {value:.1f}%" for name, value in figures.items() if name.endswith("pair_pct"))
        charges = " ".join(f"{name} {value:.2f}" for name, value in figures.items() if name.endswith("_fc"))
        print(f"{cell}: {pairs}; fC: {charges}")


if __name__ == "__main__":
    main()
