"""GF(2^4) arithmetic of the demonstrator, and the multiplier's sg13g2_stdcell baseline."""

import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

from ..layout import tech
from ..models import liberty as liberty_reader

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "gf16_mul.v"
TESTBENCH = ROOT / "benches" / "gf16" / "gf16_tb.v"
BUILD = ROOT / "build" / "gf16"
TOP = "gf16_mul"
BENCH_TOP = "gf16_tb"

# x^4 + x + 1
POLYNOMIAL = 0x13
PAIRS = 256

# the kit cells that the dual-rail rewrite knows
GATES = ("sg13g2_and2_1", "sg13g2_nand2_1", "sg13g2_or2_1", "sg13g2_nor2_1",
         "sg13g2_xor2_1", "sg13g2_xnor2_1", "sg13g2_inv_1", "sg13g2_buf_1")
# Every flip-flop of the kit has a reset. RESET_B stays a constant 1 in the netlist, because the
# rewrite knows no tie cell. The routed block and its schematic give each tied pin a sg13g2_tiehi.
FLIP_FLOP = "sg13g2_dfrbpq_1"
CELLS = GATES + (FLIP_FLOP,)

TIMEOUT = 300
MISMATCHES_SHOWN = 8


class Gf16Error(RuntimeError):
    pass


# model
def multiply(a, b):
    """The product in GF(2^4): the carry-less product of a and b reduced modulo POLYNOMIAL."""
    if not (0 <= a < 16 and 0 <= b < 16):
        raise ValueError(f"operands must lie in 0 to 15, not {a} and {b}")
    product = 0
    for bit in range(4):
        if b >> bit & 1:
            product ^= a << bit
    for bit in (6, 5, 4):
        if product >> bit & 1:
            product ^= POLYNOMIAL << (bit - 4)
    return product


# kit views
def liberty():
    return tech.pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


def cell_models():
    """The kit's Verilog models, the user primitives of the flip-flops first."""
    folder = tech.pdk_root() / "libs.ref" / "sg13g2_stdcell" / "verilog"
    return [folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"]


def liberty_cells(path):
    try:
        names = [str(cell.args[0]) for cell in liberty_reader.read(path).get_groups("cell")]
    except liberty_reader.LibertyError as error:
        raise Gf16Error(str(error)) from None
    if not names:
        raise Gf16Error(f"{path} describes no cells")
    return names


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise Gf16Error(f"{name} is not on PATH")
    return path


def _run(command, folder):
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise Gf16Error(f"{Path(command[0]).name} did not finish in {TIMEOUT} s") from None


# baseline
def script(rtl, netlist, library, avoided):
    dont_use = " ".join(f"-dont_use {name}" for name in avoided)
    return "\n".join([
        f"read_verilog {rtl}",
        f"synth -top {TOP} -flatten",
        # port directions of the kit cells for check
        f"read_liberty -lib {library}",
        f"dfflibmap -liberty {library} {dont_use}",
        f"abc -liberty {library} {dont_use}",
        "opt_clean",
        "check -assert",
        f"write_verilog -noattr {netlist}",
        "",
    ])


def baseline(netlist=BUILD / "baseline.v", rtl=RTL):
    """Map the RTL onto CELLS alone with Yosys, and return the cells of the netlist by type."""
    # A failed run must leave no earlier netlist behind for the check to pass on.
    netlist = Path(netlist).resolve()
    netlist.unlink(missing_ok=True)
    folder = netlist.parent
    folder.mkdir(parents=True, exist_ok=True)

    yosys = _tool("yosys")
    library = liberty()
    names = liberty_cells(library)
    missing = [name for name in CELLS if name not in names]
    if missing:
        raise Gf16Error(f"{library} lacks {', '.join(missing)}")

    steps = folder / f"{netlist.stem}.ys"
    steps.write_text(script(Path(rtl).resolve(), netlist, library, [name for name in names if name not in CELLS]))
    log = folder / f"{netlist.stem}.yosys.log"
    result = _run([yosys, "-q", "-l", str(log), str(steps)], folder)
    if result.returncode != 0:
        lines = (result.stderr or result.stdout).strip().splitlines()[-10:]
        raise Gf16Error(f"yosys failed ({result.returncode}), log in {log}:\n" + "\n".join(lines))
    if not netlist.is_file():
        raise Gf16Error(f"yosys wrote no netlist {netlist}")
    return cells(netlist)


def cells(netlist):
    """The cells of a mapped netlist by type. Any statement other than a declaration, an assign
    or a cell of CELLS with named connections is an error."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise Gf16Error(f"no netlist {netlist}; run python -m quflat gf16 baseline first")
    text = re.sub(r"/\*.*?\*/|//[^\n]*", "", netlist.read_text(), flags=re.DOTALL)
    modules = re.findall(r"\bmodule\s+(\w+)\s*\(.*?\);(.*?)\bendmodule\b", text, re.DOTALL)
    if [name for name, _ in modules] != [TOP]:
        raise Gf16Error(f"{netlist} must hold the one module {TOP}, not {[name for name, _ in modules]}")

    counts = Counter()
    foreign = []
    for statement in modules[0][1].split(";"):
        statement = " ".join(statement.split())
        if not statement or re.match(r"(input|output|wire|assign)\b", statement):
            continue
        instance = re.fullmatch(r"(\w+) (\S+) \((.*)\)", statement)
        if not instance or not re.fullmatch(r"( ?\.\w+\([^()]*\) ?,)* ?\.\w+\([^()]*\) ?", instance.group(3)):
            raise Gf16Error(f"{netlist}: unparsed statement: {statement[:80]}")
        cell, name = instance.group(1), instance.group(2)
        if cell not in CELLS:
            foreign.append(f"{name} ({cell})")
        counts[cell] += 1
    if foreign:
        raise Gf16Error(f"{netlist} holds cells outside {', '.join(CELLS)}: {', '.join(foreign)}")
    if not counts:
        raise Gf16Error(f"{netlist} holds no cells")
    return counts


def count_table(counts):
    width = max(len(cell) for cell in counts)
    rows = [f"{cell:<{width}}  {counts[cell]:>3}" for cell in sorted(counts)]
    return "\n".join(rows + [f"{'total':<{width}}  {sum(counts.values()):>3}"])


# simulation against the model
def simulate(sources, folder, kit=False):
    """Run the testbench over every operand pair and return the product of each pair."""
    iverilog, vvp = _tool("iverilog"), _tool("vvp")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [Path(source).resolve() for source in sources]
    for source in sources:
        if not source.is_file():
            raise Gf16Error(f"no Verilog source {source}")
    models = cell_models() if kit else []
    for model in models:
        if not model.is_file():
            raise Gf16Error(f"no kit cell model {model}")

    # The testbench goes first, so its timescale also covers the RTL and the netlist.
    compiled = folder / "bench.vvp"
    result = _run([iverilog, "-g2005", "-s", BENCH_TOP, "-o", str(compiled), str(TESTBENCH)]
                  + [str(path) for path in sources + models], folder)
    # Icarus parses the kit models' specify blocks with one sorry line for each ifnone edge path,
    # and ignores those blocks. Every delay in them is zero.
    benign = re.compile(r".*sg13g2_stdcell\.v:\d+: sorry: ifnone with an edge-sensitive path is not supported\.")
    messages = [line for line in result.stderr.splitlines() if line.strip() and not benign.fullmatch(line)]
    if result.returncode != 0 or messages:
        raise Gf16Error(f"iverilog failed ({result.returncode}):\n" + "\n".join(messages[:10]))

    result = _run([vvp, "-n", str(compiled)], folder)
    if result.returncode != 0 or result.stderr.strip():
        raise Gf16Error(f"vvp failed ({result.returncode}):\n{result.stderr.strip()[:1000]}")
    products = {}
    for number, line in enumerate(result.stdout.splitlines(), start=1):
        match = re.fullmatch(r"([0-9a-f]) ([0-9a-f]) ([0-9a-f])", line.strip())
        if not match:
            raise Gf16Error(f"testbench line {number} is not a known a b p triple: {line!r}")
        a, b, p = (int(field, 16) for field in match.groups())
        if (a, b) in products:
            raise Gf16Error(f"testbench gave the pair {a:x} {b:x} twice")
        products[a, b] = p
    if len(products) != PAIRS:
        raise Gf16Error(f"testbench gave {len(products)} of {PAIRS} pairs")
    return products


def verify(sources, folder, kit=False):
    """Every simulated product against the model. Returns the number of pairs that match."""
    products = simulate(sources, folder, kit)
    wrong = [(a, b, p, multiply(a, b)) for (a, b), p in sorted(products.items()) if p != multiply(a, b)]
    if wrong:
        shown = ", ".join(f"{a:x}*{b:x} = {p:x} (model {expected:x})" for a, b, p, expected in wrong[:MISMATCHES_SHOWN])
        raise Gf16Error(f"{len(wrong)} of {PAIRS} products differ from the model: {shown}")
    return len(products)


def check_rtl(rtl=RTL, folder=BUILD / "rtl"):
    return verify([rtl], folder)


def check_baseline(netlist=BUILD / "baseline.v", folder=BUILD / "baseline"):
    cells(netlist)
    return verify([netlist], folder, kit=True)
