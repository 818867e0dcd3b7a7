"""Setup and hold margins of the SABL capture clocking, from the Liberty files and one inverter run."""

from pathlib import Path

from ..layout import tech
from . import characterise as ch
from . import clock, liberty, measure, spice

CLOCK_PINS = 12              # saff clock pins that one inverter drives in the demonstrator


class MarginError(RuntimeError):
    pass


def flop_limits(entry):
    """Largest setup and largest hold over every data pin and edge of a flip-flop."""
    setups, holds = [], []
    for _, checks in entry["constraints"].values():
        setups += [value for (kind, _), value in checks.items() if kind == "setup"]
        holds += [value for (kind, _), value in checks.items() if kind == "hold"]
    if not setups or not holds:
        raise MarginError("the flip-flop has no setup or no hold")
    return max(setups), max(holds)


def clock_edges(entry, clock_pin="CLK"):
    """Slowest rising and fastest falling delay of every clock arc, over every table point."""
    rises, falls = [], []
    for _, related, _, tables, _ in entry["arcs"]:
        if related != clock_pin:
            continue
        rises += [value for row in tables.get("cell_rise", []) for value in row]
        falls += [value for row in tables.get("cell_fall", []) for value in row]
    if not rises or not falls:
        raise MarginError(f"no {clock_pin} arcs with rising and falling tables")
    return max(rises), min(falls)


def margins(evaluate, first_fall, setup, hold, inverter):
    """Margins in ns of capture on SCLK and of the rejected capture on the inverted block clock."""
    sclk_before_fall = clock.CLK_FALL - clock.SCLK_RISE
    return {
        "SCLK setup": clock.SCLK_RISE - clock.CLK_RISE - evaluate - setup,
        "SCLK hold": sclk_before_fall + first_fall - hold,
        "inverted clock setup": clock.CLK_FALL - clock.CLK_RISE + inverter - evaluate - setup,
        "inverted clock hold": first_fall - inverter - hold,
    }


def inverter_delay(corner, load_pf, folder, cell="sg13g2_inv_4"):
    """Delay in ns from a falling CLK to the rising output of a kit inverter that drives the load."""
    folder = Path(folder)
    pdk = tech.pdk_root()
    vdd = corner["vdd"]
    full = ch.SLEWS[1] / ch.RAMP
    deck = "\n".join([
        f"* {cell} into {CLOCK_PINS} saff clock pins",
        f".lib {pdk}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner['process']}",
        f".include {pdk}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        f".temp {corner['temp']}",
        f"VVDD VDD 0 {vdd}", "VVSS VSS 0 0",
        f"VA A 0 PWL(0 {vdd} 1n {vdd} {1 + full}n 0)",
        f"X1 Y A VDD VSS {cell}", f"CL Y 0 {load_pf}p",
        ".tran 2p 4n 0 2p", ".control", "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames",
        "wrdata wave.txt v(A) v(Y)", ".endc", ".end", ""])
    status, _ = spice.run(folder, deck)
    if status != 0:
        raise MarginError(f"ngspice failed in {folder}")
    wave = measure.read_wrdata(folder / "wave.txt", ["v(A)", "v(Y)"])
    delay, _ = measure.delay(wave["time"], wave["v(A)"], wave["v(Y)"], vdd, False, True, after=0.5e-9)
    return delay * 1e9


def report(lib_folder="lib", build="build/margins"):
    rows = {}
    for corner_name, corner in ch.corners().items():
        cells = liberty.read_tables(Path(lib_folder) / f"quflat_{corner_name}.lib")
        for name in ("saff", "sabl_and2"):
            if name not in cells:
                raise MarginError(f"the {corner_name} Liberty has no {name}")
        setup, hold = flop_limits(cells["saff"])
        evaluate, first_fall = clock_edges(cells["sabl_and2"])
        if "CLK" not in cells["saff"]["capacitances"]:
            raise MarginError(f"the {corner_name} Liberty gives no capacitance of saff's CLK")
        capacitance = cells["saff"]["capacitances"]["CLK"]
        inverter = inverter_delay(corner, CLOCK_PINS * capacitance, Path(build) / corner_name)
        rows[corner_name] = dict(setup=setup, hold=hold, evaluate=evaluate, first_fall=first_fall,
                                 inverter=inverter, **margins(evaluate, first_fall, setup, hold, inverter))
    return rows

