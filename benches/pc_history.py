#!/usr/bin/env python3
"""PC to Y_N delay of spgal_and2 in state 01 after each state of the cycle before, typical corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from quflat.models import characterise, measure  # noqa: E402


def main():
    timing = characterise.spgal_and2()
    corner = characterise.corners()["typ_1p20V_25C"]
    netlist = Path("build/extracted/spgal_and2.spice").resolve()
    folder = Path("build/pc_history").resolve()
    vdd = corner["vdd"]
    arc = next(a for a in timing.arcs if a.kind == "edge" and a.state == characterise.STATES["01"])
    for before, state in characterise.STATES.items():
        # one whole cycle in the state before, DIS, then the measured rise of PC in state 01
        levels = {pin: f"PWL(0 {state[pin] * vdd} 40n {state[pin] * vdd} 40.1n 0 80n 0 80.1n {arc.state[pin] * vdd})"
                  for pin in ("A", "A_N", "B", "B_N")}
        levels["DIS"] = f"PWL(0 {vdd} 1n {vdd} 1.5n 0 64n 0 65n {vdd} 79n {vdd} 80n 0)"
        levels["PC"] = f"PWL(0 0 2n 0 21n {vdd} 41n {vdd} 60n 0 82n 0 101n {vdd})"
        text = characterise.deck(timing, corner, netlist, levels, {"Y_N": characterise.LOADS[1]}, 106,
                                 ["v(PC)", "v(Y_N)"], f"spgal_and2 01 after {before}",
                                 step=characterise.SLOW_STEP_PS)
        wave = characterise.run_deck(folder / before, text, ["v(PC)", "v(Y_N)"])
        delay, _ = measure.delay(wave["time"], wave["v(PC)"], wave["v(Y_N)"], vdd, True, True, after=82e-9)
        print(f"{before} then 01: {delay * 1e12:.0f} ps")


if __name__ == "__main__":
    main()
