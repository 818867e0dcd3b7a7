"""One-page datasheets of the built cells, from the committed Liberty, LEF and cell study results."""

import csv
import hashlib
import io
import itertools
import json
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from ..layout import tech
from ..models import characterise, liberty
from . import spread, study

ROOT = Path(__file__).resolve().parents[2]
# every cell of the library, built or not, with its style and the kit cells it is compared with
CELLS = {
    "spgal_and2": ("SPGAL", [("sg13g2_and2_1", 1), ("sg13g2_nand2_1", 1)]),
    "cpo_spgal_and2": ("CPO-SPGAL", [("sg13g2_and2_1", 1), ("sg13g2_nand2_1", 1)]),
    "sabl_and2": ("SABL", [("sg13g2_and2_1", 1), ("sg13g2_nand2_1", 1)]),
    "sabl_xor2": ("SABL", [("sg13g2_xor2_1", 1), ("sg13g2_xnor2_1", 1)]),
    "sabl_xor3": ("SABL", [("sg13g2_xor2_1", 2)]),
    "saff": ("sense-amplifier flip-flop", [("sg13g2_dfrbp_1", 1)]),
    "spgal_xor2": ("SPGAL", [("sg13g2_xor2_1", 1), ("sg13g2_xnor2_1", 1)]),
    "cpo_spgal_xor2": ("CPO-SPGAL", [("sg13g2_xor2_1", 1), ("sg13g2_xnor2_1", 1)]),
    "dr_buf": ("SPGAL", [("sg13g2_buf_1", 1)]),
}
ADIABATIC_STYLES = ("SPGAL", "CPO-SPGAL")
# what a cell's tables do not hold yet, said below them
TIMING_GAPS = {
    "sabl_xor3": "sabl_xor3 can resolve to the wrong rail when an input pair rises after CLK, so its data arcs "
                 "do not hold yet (signoff/pending).",
}
CLOCKING = {
    "adiabatic": "The outputs evaluate while the power clock PC rises, give their charge back to PC as it "
                 "falls, and are cleared by DIS in the idle quarter of the four-phase clock.",
    "SABL": "Both outputs are precharged low while CLK is low, and one of them rises when CLK rises to evaluate.",
    "flop": "The sense stage precharges while CLK is low and resolves D and D_N at the rising CLK, and the "
            "latch holds Q and Q_N until the next rising edge.",
}

SHEETS = ROOT / "doc" / "datasheets"
RESULTS = SHEETS / "cell_study.csv"
RUN = ROOT / "build" / "signoff" / "quflat-all"
RESULTS_COMMAND = "python -m quflat datasheet results"
SHEETS_COMMAND = "python -m quflat datasheet"
PLOTS_COMMAND = "python -m quflat datasheet plots"
RERUN = "run `signoff run signoff/quflat.toml` first"

# figures of the cell study that each datasheet prints, and those that a cell may lack
STUDY_FIGURES = (("mean_energy_fj", "extra_energy_fj") + study.FIGURES
                 + tuple(name.replace("_pct", "_floor_pct") for name in study.FIGURES)
                 + study.MEMORY + tuple(name.replace("_pct", "_floor_pct") for name in study.MEMORY))
OPTIONAL = ("memory_delay_pct", "memory_delay_floor_pct")
MISSING = "n/a"


class DatasheetError(RuntimeError):
    pass


# Liberty
def parse_liberty(path):
    """The library group of a Liberty file, through the one reader of quflat.models.liberty."""
    try:
        return liberty.read(path)
    except liberty.LibertyError as error:
        raise DatasheetError(str(error)) from None


def _numbers(text, label):
    try:
        values = [float(item) for item in text.split(",")]
    except ValueError:
        raise DatasheetError(f"{label}: garbled numbers {text!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise DatasheetError(f"{label}: {text!r} is not finite")
    return values


def middle(table, index_1, index_2, label):
    """The value at the middle of both table axes, with its slew and load."""
    if len(table) != len(index_1) or any(len(row) != len(index_2) for row in table):
        raise DatasheetError(f"{label}: {len(table)} rows of {[len(row) for row in table]} values "
                             f"against a {len(index_1)} by {len(index_2)} template")
    if len(index_1) % 2 == 0 or len(index_2) % 2 == 0:
        raise DatasheetError(f"{label}: a {len(index_1)} by {len(index_2)} table has no middle point")
    row, column = len(index_1) // 2, len(index_2) // 2
    return table[row][column], index_1[row], index_2[column]


@dataclass
class Arc:
    output: str
    related: str
    kind: str
    when: str
    tables: dict                   # cell_rise or cell_fall -> (value ns, slew ns, load pF)


@dataclass
class View:
    """One cell in the Liberty file of one corner."""
    name: str
    area: float
    inputs: dict                   # pin -> capacitance in pF
    outputs: dict                  # pin -> function
    clocks: list
    flops: dict                    # state -> (clocked_on, next_state, clear)
    arcs: list
    constraints: list              # (pin, related, kind, {"rise"/"fall": ns})


def cell_view(library, name, path="Liberty"):
    try:
        return _cell_view(library, name, path)
    except liberty.LibertyError as error:
        raise DatasheetError(str(error)) from None


def _cell_view(library, name, path):
    cells = library.get_groups("cell", name)
    if len(cells) != 1:
        raise DatasheetError(f"{path} holds {len(cells)} cells named {name}")
    cell = cells[0]
    templates = {}
    for template in library.get_groups("lu_table_template"):
        label = f"{path} template {template.args[0]}"
        if "index_1" not in template or "index_2" not in template:
            raise DatasheetError(f"{label}: no index_1 and index_2")
        templates[str(template.args[0])] = (liberty.numbers(template["index_1"][0], label),
                                            liberty.numbers(template["index_2"][0], label))

    flops = {}
    for group in cell.get_groups("ff"):
        label = f"{path} {name} ff {group.args[0]}"
        clocked_on, next_state = liberty.string(group, "clocked_on", label), liberty.string(group, "next_state", label)
        if not clocked_on or not next_state:
            raise DatasheetError(f"{label}: ff without clocked_on or next_state")
        flops[str(group.args[0])] = (clocked_on, next_state, liberty.string(group, "clear", label) or "")

    inputs, outputs, clocks, arcs, constraints = {}, {}, [], [], []
    for pin in cell.get_groups("pin"):
        pin_name = str(pin.args[0])
        label = f"{path} {name} pin {pin_name}"
        direction = liberty.string(pin, "direction", label)
        if direction == "input":
            if "capacitance" not in pin:
                raise DatasheetError(f"{label}: no capacitance")
            inputs[pin_name] = liberty.number(pin, "capacitance", label)
            if liberty.string(pin, "clock", label) == "true":
                clocks.append(pin_name)
        elif direction == "output":
            function = liberty.string(pin, "function", label)
            if not function:
                raise DatasheetError(f"{label}: no function")
            outputs[pin_name] = function
        else:
            raise DatasheetError(f"{label}: direction {direction}")
        for timing in pin.get_groups("timing"):
            related, kind = liberty.string(timing, "related_pin", label), liberty.string(timing, "timing_type", label)
            if not related or not kind:
                raise DatasheetError(f"{label}: timing without related_pin or timing_type")
            timing_label = f"{label} {kind} from {related}"
            if direction == "input":
                values = {}
                for sense in ("rise", "fall"):
                    for group in timing.get_groups(f"{sense}_constraint"):
                        found = liberty.rows(group, timing_label)
                        if len(found) != 1 or len(found[0]) != 1:
                            raise DatasheetError(f"{timing_label}: a scalar constraint needs one value")
                        values[sense] = found[0][0]
                if not values:
                    raise DatasheetError(f"{timing_label}: no value")
                constraints.append((pin_name, related, kind, values))
                continue
            tables = {}
            for kind_name in ("cell_rise", "cell_fall"):
                for group in timing.get_groups(kind_name):
                    table_label = f"{timing_label} {kind_name}"
                    if str(group.args[0]) not in templates:
                        raise DatasheetError(f"{table_label}: no template {group.args[0]}")
                    index_1, index_2 = templates[str(group.args[0])]
                    if "index_1" in group:
                        index_1 = liberty.numbers(group["index_1"][0], table_label)
                    if "index_2" in group:
                        index_2 = liberty.numbers(group["index_2"][0], table_label)
                    tables[kind_name] = middle(liberty.rows(group, table_label), index_1, index_2, table_label)
            if not tables:
                raise DatasheetError(f"{timing_label}: no delay table")
            arcs.append(Arc(pin_name, related, kind, liberty.string(timing, "when", label) or "", tables))
    if "area" not in cell:
        raise DatasheetError(f"{path} {name}: no area")
    return View(name, liberty.number(cell, "area", name), inputs, outputs, clocks, flops, arcs, constraints)


# functions
def parse_function(text):
    """A Liberty function as a tree of ("name", x), ("const", 0/1), ("not", n), ("and"/"or"/"xor", [..])."""
    tokens = re.findall(r"\s*([A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^*+()])", text)
    if "".join(tokens) != re.sub(r"\s+", "", text):
        raise DatasheetError(f"unreadable function {text!r}")
    position = 0

    def binary(kind, marks, lower):
        nonlocal position
        parts = [lower()]
        while position < len(tokens) and tokens[position] in marks:
            position += 1
            parts.append(lower())
        return parts[0] if len(parts) == 1 else (kind, parts)

    def unary():
        nonlocal position
        if position >= len(tokens):
            raise DatasheetError(f"function {text!r} ends early")
        token = tokens[position]
        position += 1
        if token == "!":
            return ("not", unary())
        if token == "(":
            inner = either()
            if position >= len(tokens) or tokens[position] != ")":
                raise DatasheetError(f"unbalanced parentheses in {text!r}")
            position += 1
            return inner
        if token in ("0", "1"):
            return ("const", int(token))
        if re.fullmatch(r"[A-Za-z_]\w*", token):
            return ("name", token)
        raise DatasheetError(f"unexpected {token!r} in {text!r}")

    def both():
        return binary("and", ("&", "*"), unary)

    def exclusive():
        return binary("xor", ("^",), both)

    def either():
        return binary("or", ("|", "+"), exclusive)

    tree = either()
    if position != len(tokens):
        raise DatasheetError(f"unexpected {tokens[position]!r} in {text!r}")
    return tree


def substitute(node, values):
    """The tree with names replaced from values, constants folded."""
    kind = node[0]
    if kind == "name":
        return values.get(node[1], node)
    if kind == "const":
        return node
    if kind == "not":
        inner = substitute(node[1], values)
        if inner[0] == "const":
            return ("const", 1 - inner[1])
        return inner[1] if inner[0] == "not" else ("not", inner)
    parts = []
    for part in (substitute(part, values) for part in node[1]):
        parts += part[1] if part[0] == kind else [part]
    constants = [part[1] for part in parts if part[0] == "const"]
    parts = [part for part in parts if part[0] != "const"]
    invert = False
    if kind == "and" and 0 in constants or kind == "or" and 1 in constants:
        return ("const", 0 if kind == "and" else 1)
    if kind == "xor":
        invert = sum(constants) % 2 == 1
    if not parts:
        return ("const", int(invert) if kind == "xor" else int(kind == "and"))
    result = parts[0] if len(parts) == 1 else (kind, parts)
    return ("not", result) if invert else result


def evaluate(node, values):
    kind = node[0]
    if kind == "name":
        return values[node[1]]
    if kind == "const":
        return node[1]
    if kind == "not":
        return 1 - evaluate(node[1], values)
    results = [evaluate(part, values) for part in node[1]]
    if kind == "and":
        return int(all(results))
    if kind == "or":
        return int(any(results))
    return sum(results) % 2


def function_text(node, top=True):
    kind = node[0]
    if kind == "name":
        return node[1]
    if kind == "const":
        return str(node[1])
    if kind == "not":
        return "!" + function_text(node[1], top=False)
    mark = {"and": " & ", "or": " | ", "xor": " ^ "}[kind]
    text = mark.join(function_text(part, top=False) for part in node[1])
    return text if top else f"({text})"


def rails(view):
    """The true rails of the data inputs, and the pins that clock or clear the cell."""
    control = set(view.clocks)
    for clocked_on, _, clear in view.flops.values():
        control.add(clocked_on)
        if clear:
            control.add(clear)
    data = [pin for pin in view.inputs if pin not in control]
    true = [pin for pin in data if not pin.endswith("_N")]
    unpaired = [pin for pin in data if (pin[:-2] if pin.endswith("_N") else pin + "_N") not in data]
    if unpaired:
        raise DatasheetError(f"{view.name}: data pins {', '.join(unpaired)} have no complementary rail")
    return true, sorted(control)


def data_functions(view):
    """Each output as a function of the true data rails: clocks high, clear low, each flip-flop cleared
    before it is clocked, and every _N rail the complement of its pair."""
    true, control = rails(view)
    constants = {pin: ("const", 0 if any(pin == clear for _, _, clear in view.flops.values()) else 1)
                 for pin in control}
    complements = {pin + "_N": ("not", ("name", pin)) for pin in true}
    cleared = {state: ("const", 0) for state in view.flops}
    cleared.update({state + "_N": ("const", 1) for state in view.flops})
    states = {}
    for state, (_, next_state, clear) in view.flops.items():
        tree = parse_function(next_state)
        if not clear and _names(tree) & set(cleared):
            raise DatasheetError(f"{view.name}: the next state of {state} depends on a state that no pin clears")
        states[state] = substitute(tree, {**constants, **complements, **cleared})
        states[state + "_N"] = substitute(("not", states[state]), {})
    functions = {}
    for output, text in view.outputs.items():
        tree = substitute(parse_function(text), {**constants, **complements, **states})
        names = _names(tree) - set(true)
        if names:
            raise DatasheetError(f"{view.name}: {output} depends on {', '.join(sorted(names))}, "
                                 "which is neither a data rail nor a clock")
        functions[output] = tree
    return true, functions


def _names(node):
    if node[0] == "name":
        return {node[1]}
    if node[0] == "const":
        return set()
    if node[0] == "not":
        return _names(node[1])
    return set().union(*(_names(part) for part in node[1]))


def truth_table(view):
    """Rows of (true rail values, output values) over every data state; each output pair must be complementary."""
    true, functions = data_functions(view)
    rows = []
    for levels in itertools.product((0, 1), repeat=len(true)):
        values = dict(zip(true, levels))
        rows.append((levels, tuple(evaluate(tree, values) for tree in functions.values())))
    outputs = list(functions)
    for output in outputs:
        if output + "_N" in functions:
            first, second = outputs.index(output), outputs.index(output + "_N")
            wrong = [levels for levels, results in rows if results[first] == results[second]]
            if wrong:
                raise DatasheetError(f"{view.name}: {output} and {output}_N agree at "
                                     f"{', '.join(''.join(map(str, levels)) for levels in wrong)}")
    return true, outputs, rows


# LEF
@dataclass
class Macro:
    name: str
    width: float
    height: float
    pins: dict                     # pin -> (direction, [layers])

    @property
    def area(self):
        return self.width * self.height


def read_macro(path, name):
    """Size and pins of one MACRO of a LEF file."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no LEF {path}")
    size, pins, pin, inside = None, {}, None, False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.replace(";", " ; ").split()
        if not fields:
            continue
        if not inside:
            inside = fields[:2] == ["MACRO", name]
            continue
        if fields == ["END", name]:
            if size is None:
                raise DatasheetError(f"{path}: MACRO {name} has no SIZE")
            incomplete = [key for key, (direction, layers) in pins.items() if not direction or not layers]
            if incomplete:
                raise DatasheetError(f"{path}: pins {', '.join(incomplete)} of {name} lack a direction or a layer")
            return Macro(name, size[0], size[1], pins)
        if pin is None:
            if fields[0] == "SIZE":
                if len(fields) != 5 or fields[2] != "BY":
                    raise DatasheetError(f"{path} line {number}: unreadable SIZE")
                label = f"{path} line {number}"
                size = (_numbers(fields[1], label)[0], _numbers(fields[3], label)[0])
            elif fields[0] == "PIN":
                pin = fields[1]
                pins[pin] = [None, []]
        elif fields == ["END", pin]:
            pins[pin] = tuple(pins[pin])
            pin = None
        elif fields[0] == "DIRECTION":
            pins[pin][0] = fields[1]
        elif fields[0] == "LAYER" and fields[1] not in pins[pin][1]:
            pins[pin][1].append(fields[1])
    raise DatasheetError(f"{path}: no complete MACRO {name}")


def kit_lef():
    path = tech.pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    if not path.is_file():
        raise DatasheetError(f"no standard-cell LEF at {path}")
    return path


# the committed views
class Sources:
    def __init__(self, root=ROOT, corners=None):
        self.root = Path(root)
        self.corners = list(corners or characterise.corners())
        self._libraries = {}

    def library(self, path):
        if path not in self._libraries:
            self._libraries[path] = parse_liberty(path)
        return self._libraries[path]

    def lef(self, cell):
        return self.root / "cells" / cell / f"{cell}.lef"

    def liberty_files(self, cell):
        """The Liberty file of each corner that holds a cell; empty when none does."""
        found = {}
        for corner in self.corners:
            paths = [path for path in sorted((self.root / "lib").glob(f"*_{corner}.lib"))
                     if self.library(path).get_groups("cell", cell)]
            if len(paths) > 1:
                raise DatasheetError(f"{cell} is in more than one Liberty file: {', '.join(map(str, paths))}")
            if paths:
                found[corner] = paths[0]
        return found

    def built(self, cell):
        """Whether a cell has its LEF and its Liberty cell at every corner; either one alone is an error."""
        files = self.liberty_files(cell)
        has_lef = self.lef(cell).is_file()
        if not files and not has_lef:
            return False
        if not has_lef:
            raise DatasheetError(f"{cell} is in {', '.join(str(path) for path in files.values())} "
                                 f"but has no LEF {self.lef(cell)}")
        missing = [corner for corner in self.corners if corner not in files]
        if missing:
            raise DatasheetError(f"{cell} has a LEF but no Liberty cell at {', '.join(missing)}")
        return True

    def views(self, cell):
        return {corner: cell_view(self.library(path), cell, path.name)
                for corner, path in self.liberty_files(cell).items()}

    def macro(self, cell):
        return read_macro(self.lef(cell), cell)


def required_figures(view):
    """The figures of one cell and corner in the results file: study, balance of each pair, output wiring."""
    true, _ = rails(view)
    return (list(STUDY_FIGURES) + [f"{pin.lower()}_pair_pct" for pin in true] + ["output_wiring_pct"]
            + [f"{output.lower()}_wiring_ff" for output in view.outputs])


# results of the cell study
def revision(root=ROOT, dirty=False):
    """The short hash of HEAD. A tree that differs from it outside doc/datasheets, which these commands
    write, is refused unless dirty is set, and then named."""
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--", ".",
                                  f":(exclude){SHEETS.relative_to(ROOT)}"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git cannot name the commit: {error}") from None
    if changes and not dirty:
        raise DatasheetError(f"the tree differs from commit {head}, so no commit holds what the signoff run "
                             "judged; commit, run signoff again, or pass --dirty to name the changes")
    return head + (" + uncommitted changes" if changes else "")


def _run_matches_views(run, sources, cells):
    """The signoff run must have used the committed LEF of every cell whose figures it gives."""
    report = Path(run) / "report.json"
    if not report.is_file():
        raise DatasheetError(f"no {report}, so the signoff run did not finish; {RERUN}")
    try:
        data = json.loads(report.read_text())
    except ValueError as error:
        raise DatasheetError(f"{report}: not JSON ({error})") from None
    inputs = data.get("inputs", {})
    for cell in cells:
        used = inputs.get(f"build/lef/{cell}.lef")
        if used is None:
            raise DatasheetError(f"{report} lists no build/lef/{cell}.lef among its inputs")
        if used != hashlib.sha256(sources.lef(cell).read_bytes()).hexdigest():
            raise DatasheetError(f"the signoff run in {run} used another LEF of {cell} than the committed one; "
                                 "commit the views of that run (`make views`) or run signoff again")
    return data.get("verdict", "unknown")


def collect(sources, run=RUN):
    """Rows (cell, corner, figure, value) of every built cell from the bench folders of a signoff run."""
    spec = Path(run) / "spec"
    if not spec.is_dir():
        raise DatasheetError(f"no signoff run in {run}; {RERUN}")
    cells = [cell for cell in CELLS if sources.built(cell)]
    verdict = _run_matches_views(run, sources, cells)
    try:
        found = study.collected(spec)
    except (study.StudyError, ValueError, KeyError) as error:
        raise DatasheetError(str(error)) from None
    rows = []
    for cell in cells:
        views = sources.views(cell)
        for corner in sources.corners:
            if (cell, corner) not in found:
                raise DatasheetError(f"no study_{cell}/{corner}/study.json under {spec}; {RERUN}")
            values = found[(cell, corner)]
            for name in required_figures(views[corner]):
                if name in values:
                    rows.append((cell, corner, name, f"{values[name]:.8g}"))
                elif name in OPTIONAL:
                    rows.append((cell, corner, name, MISSING))
                else:
                    raise DatasheetError(f"the signoff run in {run} gives no {name} of {cell} at {corner}")
    return rows, verdict


def write_results(rows, path, run, verdict, commit):
    run = Path(run)
    shown = run.relative_to(ROOT) if run.is_relative_to(ROOT) else run
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# Generated by `{RESULTS_COMMAND}` from the signoff run in {shown} "
                     f"(verdict {verdict}) at commit {commit}; do not edit.\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["cell", "corner", "figure", "value"])
        writer.writerows(rows)
    return path


def read_results(path):
    """The provenance line and the figures of a results file, by (cell, corner); None stands for n/a."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no study results {path}; run `{RESULTS_COMMAND}` after a signoff run")
    lines = path.read_text().splitlines()
    provenance = re.fullmatch(rf"# Generated by `{RESULTS_COMMAND}` from the signoff run in (\S+) "
                              r"\(verdict (\w+)\) at commit (.+); do not edit\.", lines[0] if lines else "")
    if not provenance:
        raise DatasheetError(f"{path} line 1: not the line that `{RESULTS_COMMAND}` writes, naming the run, "
                             "its verdict and the commit")
    if len(lines) < 2 or lines[1] != "cell,corner,figure,value":
        raise DatasheetError(f"{path} line 2: the header must be cell,corner,figure,value")
    results = {}
    for number, fields in enumerate(csv.reader(lines[2:]), start=3):
        if len(fields) != 4 or not all(fields):
            raise DatasheetError(f"{path} line {number}: garbled row {','.join(fields)}")
        cell, corner, name, text = fields
        value = None if text == MISSING and name in OPTIONAL else _numbers(text, f"{path} line {number}")[0]
        figures = results.setdefault((cell, corner), {})
        if name in figures:
            raise DatasheetError(f"{path} line {number}: {name} of {cell} at {corner} given twice")
        figures[name] = value
    return provenance.groups(), results


def check_results(results, expected, path=RESULTS):
    """Every built cell and corner must have exactly its figures, and no other cell may have any."""
    for key, names in expected.items():
        if key not in results:
            raise DatasheetError(f"{path} has no rows of {key[0]} at {key[1]}; run `{RESULTS_COMMAND}`")
        missing = [name for name in names if name not in results[key]]
        extra = [name for name in results[key] if name not in names]
        if missing or extra:
            raise DatasheetError(f"{path}: {key[0]} at {key[1]} lacks {', '.join(missing) or 'nothing'} "
                                 f"and has unexpected {', '.join(extra) or 'nothing'}")
    stale = sorted({cell for cell, _ in results} - {cell for cell, _ in expected})
    if stale:
        raise DatasheetError(f"{path} has rows of {', '.join(stale)}, which is not built")


def figure_text(figures, name, digits=2):
    """A study figure with its floor, or the floor alone where the figure is under RESOLVED times it."""
    floor_name = name.replace("_pct", "_floor_pct")
    if figures[name] is None:
        return MISSING
    floor = figures[floor_name]
    if study.resolved(figures, name):
        return f"{figures[name]:.{digits}f} (floor {floor:.4f})"
    if name in study.MEMORY:
        return f"below floor ({floor:.4f})"
    return f"not resolved (floor {floor:.4f})"


# Markdown
def _cell(text):
    return str(text).replace("|", "\\|")


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(_cell(item) for item in row) + " |" for row in rows]
    return lines


def _ps(value):
    return f"{value * 1000:.1f}"


def _kind(style):
    if style in ADIABATIC_STYLES:
        return "adiabatic"
    return "flop" if "flip-flop" in style else "SABL"


def _supplies(style):
    return ("PC", "DIS") if _kind(style) == "adiabatic" else ("VDD", "CLK")


def _check_pins(cell, views, macro):
    signal = {pin: value for pin, value in macro.pins.items() if pin not in ("VDD", "VSS")}
    for corner, view in views.items():
        liberty = {**{pin: "INPUT" for pin in view.inputs}, **{pin: "OUTPUT" for pin in view.outputs}}
        if {pin: direction for pin, (direction, _) in signal.items()} != liberty:
            raise DatasheetError(f"{cell}: the LEF pins {sorted(signal)} and their directions differ from "
                                 f"the Liberty pins {sorted(liberty)} at {corner}")
        if abs(view.area - macro.area) > 0.01:
            raise DatasheetError(f"{cell}: Liberty area {view.area:.4f} um2 at {corner} against "
                                 f"{macro.area:.4f} um2 from the LEF")
    style = CELLS[cell][0]
    needed = {"adiabatic": {"PC", "DIS"}, "SABL": {"CLK"}, "flop": {"CLK"}}[_kind(style)]
    if not needed <= set(signal):
        raise DatasheetError(f"{cell} is a {style} cell but lacks {', '.join(sorted(needed - set(signal)))}")


def _arc_rows(cell, views):
    corners = list(views)
    keys = {corner: [(arc.output, arc.related, arc.kind, arc.when) for arc in view.arcs]
            for corner, view in views.items()}
    if any(keys[corner] != keys[corners[0]] for corner in corners):
        raise DatasheetError(f"{cell}: the timing arcs differ between {' and '.join(corners)}")
    rows = []
    for number, (output, related, kind, when) in enumerate(keys[corners[0]]):
        arcs = [views[corner].arcs[number] for corner in corners]
        points = {(slew, load) for arc in arcs for _, slew, load in arc.tables.values()}
        if len(points) != 1:
            raise DatasheetError(f"{cell}: the middle points of the arc {related} to {output} differ")
        slew, load = points.pop()
        row = [output, related, kind, f"`{when}`" if when else "", f"{slew:g}", f"{load * 1000:g}"]
        for arc in arcs:
            row += [_ps(arc.tables[table][0]) if table in arc.tables else MISSING
                    for table in ("cell_rise", "cell_fall")]
        rows.append(row)
    return rows


def _constraint_rows(cell, views):
    corners = list(views)
    keys = {corner: [item[:3] for item in view.constraints] for corner, view in views.items()}
    if any(keys[corner] != keys[corners[0]] for corner in corners):
        raise DatasheetError(f"{cell}: the setup and hold checks differ between {' and '.join(corners)}")
    rows = []
    for number, (pin, related, kind) in enumerate(keys[corners[0]]):
        row = [pin, related, kind.replace("_rising", "")]
        for corner in corners:
            values = views[corner].constraints[number][3]
            row += [_ps(values[sense]) if sense in values else MISSING for sense in ("rise", "fall")]
        rows.append(row)
    return rows


def _size(macro, count=1):
    prefix = f"{count} × " if count > 1 else ""
    return f"{prefix}{macro.width:.2f} × {macro.height:.2f}"


def sheet(cell, views, macro, kit, results, provenance):
    """The Markdown datasheet of one built cell."""
    style, neighbours = CELLS[cell]
    kind = _kind(style)
    corners = list(views)
    typical = next(corner for corner in corners if corner.startswith("typ"))
    _check_pins(cell, views, macro)
    true, outputs, rows = truth_table(views[typical])
    _, functions = data_functions(views[typical])
    supply, extra = _supplies(style)
    main = outputs[0]
    noun = style if kind == "flop" else f"{style} cell"
    run, verdict, commit = provenance

    lines = [f"<!-- Generated by `{SHEETS_COMMAND}` from the committed Liberty and LEF views and "
             f"doc/datasheets/cell_study.csv; do not edit. -->", f"# {cell}", "",
             f"{cell} is a dual-rail {noun} for the IHP SG13G2 kit, with {main} = "
             f"{function_text(functions[main])} and {main}_N its complement. {CLOCKING[kind]}", "",
             "## Function", ""]
    function_rows = []
    for output in outputs:
        liberty = f"`{views[typical].outputs[output]}`"
        for state, (clocked_on, next_state, clear) in views[typical].flops.items():
            if re.search(rf"\b{state}(_N)?\b", views[typical].outputs[output]):
                liberty += f", {state} = `{next_state}` on {clocked_on}" + (f", cleared by {clear}" if clear else "")
        function_rows.append([output, f"`{function_text(functions[output])}`", liberty])
    lines += _table(["Output", "Data function", "Liberty function"], function_rows)
    moment = "PC has risen after DIS cleared them" if kind == "adiabatic" else "CLK has risen"
    lines += ["", f"Every _N rail is the complement of its pair, and the truth table gives the outputs once {moment}.",
              ""]
    lines += _table(true + outputs, [[str(level) for level in inputs + values] for inputs, values in rows])

    lines += ["", "## Pins", ""]
    pin_rows = []
    for pin, (direction, layers) in macro.pins.items():
        capacitances = [f"{views[corner].inputs[pin] * 1000:.3f}" if pin in views[corner].inputs else MISSING
                        for corner in corners]
        pin_rows.append([pin, direction.lower(), ", ".join(layers)] + capacitances)
    lines += _table(["Pin", "Direction", "LEF layers"] + [f"Capacitance {corner} (fF)" for corner in corners],
                    pin_rows)

    lines += ["", "## Size", "",
              f"The cell is {macro.width:.2f} um wide in the {macro.height:.2f} um row of sg13g2_stdcell. "
              f"The sizes of the kit cells are read from the kit's LEF, and the last column gives the area of "
              f"{cell} over that of each row.", ""]
    size_rows = [[cell, _size(macro), f"{macro.area:.2f}", "1.00"]]
    for name, count in neighbours:
        other = kit[name]
        label = name if count == 1 else f"{count} × {name}"
        size_rows.append([label, _size(other, count), f"{other.area * count:.2f}",
                          f"{macro.area / (other.area * count):.2f}"])
    lines += _table(["Cell", "Size (um)", "Area (um²)", "Area ratio"], size_rows)

    lines += ["", "## Timing", "",
              "Each delay is the Liberty table value at the middle of both table axes, at the input transition "
              "and load given beside it, between the 50% points of the related pin and the output "
              "(\"Characterisation\", section \"Tables and thresholds\")."]
    if kind == "adiabatic":
        lines[-1] += (" A DIS clear arc runs instead to half the residual that the output holds when DIS rises "
                      "(\"Characterisation\", section \"spgal_and2\").")
    lines.append("")
    header = ["Output", "Related pin", "Type", "When", "Transition (ns)", "Load (fF)"]
    for corner in corners:
        header += [f"Rise {corner} (ps)", f"Fall {corner} (ps)"]
    lines += _table(header, _arc_rows(cell, views))
    if cell in TIMING_GAPS:
        lines += ["", TIMING_GAPS[cell]]
    constraints = _constraint_rows(cell, views)
    if constraints:
        lines += ["", "Setup and hold are scalar values against the rising edge of the related pin.", ""]
        header = ["Pin", "Related pin", "Check"]
        for corner in corners:
            header += [f"Rise {corner} (ps)", f"Fall {corner} (ps)"]
        lines += _table(header, constraints)

    lines += ["", "## Energy and spread", "",
              "The figures come from the cell study, whose stimulus, definitions and noise floors are given in "
              f"\"Cell study\". Energies are means over every transition, from {supply} alone and with {extra} "
              f"added. A spread or memory figure under {study.RESOLVED} times its noise floor is given by its "
              f"floor alone. The figures were collected from the signoff run in {run} (verdict {verdict}) at "
              f"commit {commit}.", ""]
    figure_rows = [[f"Mean energy from {supply} (fJ)"]
                   + [f"{results[(cell, corner)]['mean_energy_fj']:.3f}" for corner in corners],
                   [f"Mean energy with {extra} (fJ)"]
                   + [f"{results[(cell, corner)]['mean_energy_fj'] + results[(cell, corner)]['extra_energy_fj']:.3f}"
                      for corner in corners]]
    labels = {"ned_pct": "NED (%)", "ncd_pct": "NCD (%)", "nsd_e_pct": "NSD_E (%)", "nsd_i_pct": "NSD_I (%)",
              "memory_energy_pct": "Energy memory (%)", "memory_current_pct": "Peak current memory (%)",
              "memory_delay_pct": f"{'PC' if kind == 'adiabatic' else 'CLK'} to output delay memory (%)"}
    for name in study.FIGURES + study.MEMORY:
        figure_rows.append([labels[name]] + [figure_text(results[(cell, corner)], name) for corner in corners])
    lines += _table(["Figure"] + corners, figure_rows)

    lines += ["", "## Rail-pair balance", "",
              "The study bench compares the charge that the two rails of each input pair draw in its normal "
              "run, and the wiring capacitance of the two outputs (\"Cell study\", section \"Rail-pair "
              "balance\"). The figures come from that one run at each corner, so they carry no noise floor.", ""]
    balance_rows = [[f"{pin} pair (%)"] + [f"{results[(cell, corner)][f'{pin.lower()}_pair_pct']:.1f}"
                                         for corner in corners] for pin in true]
    row = [f"Outputs (%), wiring of {' and '.join(outputs)} (fF)"]
    for corner in corners:
        figures = results[(cell, corner)]
        wiring = " and ".join(f"{figures[f'{output.lower()}_wiring_ff']:.2f}" for output in outputs)
        row.append(f"{figures['output_wiring_pct']:.1f} ({wiring})")
    lines += _table(["Figure"] + corners, balance_rows + [row])

    lines += ["", "## Supply current", "",
              f"The current drawn from {supply} over the study's transitions at {typical}, from the normal run "
              f"of the same signoff run.", "",
              f"![Current drawn from {supply} at {typical}]({cell}_current_typ.svg)", ""]
    return "\n".join(lines)


def index(built, sizes, functions):
    lines = [f"<!-- Generated by `{SHEETS_COMMAND}`; do not edit. -->", "# Datasheets", "",
             "Each built cell of quflat has a one-page datasheet with its function, pins, size, timing at the "
             "middle table point, and the figures of the cell study and the rail-pair balance. The datasheets "
             "are generated from the committed Liberty and LEF views and from cell_study.csv, which "
             f"`{RESULTS_COMMAND}` writes from the last signoff run. `{PLOTS_COMMAND}` draws each cell's "
             "supply current at the typical corner from the same run.", ""]
    rows = []
    for cell, (style, _) in CELLS.items():
        if cell in built:
            macro = sizes[cell]
            rows.append([cell, style, f"`{functions[cell]}`", _size(macro), f"{macro.area:.2f}",
                         f"[{cell}]({cell}.md)"])
        else:
            rows.append([cell, style, "not built yet", "", "", "none"])
    lines += _table(["Cell", "Style", "Function", "Size (um)", "Area (um²)", "Datasheet"], rows)
    lines.append("")
    return "\n".join(lines)


# supply current plots
@dataclass
class Trace:
    times: list                    # ns
    currents: list                 # uA drawn from the supplies, negative where returned
    windows: list                  # (start ns, end ns, label)
    supplies: list


def supply_current(folder):
    """The summed current drawn from the study's supplies over its transitions, from one run folder."""
    folder = Path(folder)
    missing = [name for name in ("wave.txt", "windows.json") if not (folder / name).is_file()]
    if missing:
        raise DatasheetError(f"no {' or '.join(missing)} in {folder}; {RERUN}")
    try:
        wave = spread.read_wave(folder / "wave.txt")
        supplies, _, transitions = spread.read_windows(folder / "windows.json")
    except spread.SpreadError as error:
        raise DatasheetError(str(error)) from None
    columns = [current for _, current in supplies.values()]
    absent = [name for name in columns if name not in wave]
    if absent:
        raise DatasheetError(f"{folder / 'wave.txt'} has no column {', '.join(absent)}")
    start, end = transitions[0]["start"], transitions[-1]["end"]
    times, currents = [], []
    for number, moment in enumerate(wave["time"]):
        if start <= moment <= end:
            times.append(moment * 1e9)
            # ngspice's source current flows into the + terminal, so a delivering supply reads negative
            currents.append(-sum(wave[name][number] for name in columns) * 1e6)
    if len(times) < 2:
        raise DatasheetError(f"{folder}: fewer than two points inside the transitions")
    windows = [(item["start"] * 1e9, item["end"] * 1e9, f"{item['before']}→{item['after']}")
               for item in transitions]
    return Trace(times, currents, windows, list(supplies))


def _thinned(xs, ys, columns):
    """First, lowest, highest and last point of every pixel column, in order, so no peak is lost."""
    if len(xs) <= 4 * columns:
        return list(range(len(xs)))
    keep, bucket, members = [], None, []
    for number, x in enumerate(xs):
        column = int(x)
        if column != bucket and members:
            keep += sorted({members[0], members[-1], min(members, key=ys.__getitem__),
                            max(members, key=ys.__getitem__)})
            members = []
        bucket = column
        members.append(number)
    keep += sorted({members[0], members[-1], min(members, key=ys.__getitem__), max(members, key=ys.__getitem__)})
    return keep


PLOT_DPI = 100
MARGIN = 0.05                      # of the current span, above the highest and below the lowest sample


def figure(trace, title):
    """A matplotlib figure of the trace: time from its first to its last point, and current with a margin
    beyond its lowest and highest sample, window edges dashed and labelled where they are wide enough."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot, transforms

    t_low, t_high = trace.times[0], trace.times[-1]
    i_low, i_high = min(trace.currents), max(trace.currents)
    if t_high <= t_low or i_high <= i_low:
        raise DatasheetError(f"{title}: a flat trace cannot be plotted")
    width = max(8.0, 0.56 * len(trace.windows))
    plot, axes = pyplot.subplots(figsize=(width, 4.0), dpi=PLOT_DPI)
    columns = int(width * PLOT_DPI)
    xs = [(time - t_low) / (t_high - t_low) * columns for time in trace.times]
    keep = _thinned(xs, trace.currents, columns)
    axes.plot([trace.times[number] for number in keep], [trace.currents[number] for number in keep],
              color="#1f5fa8", linewidth=0.8)
    span = i_high - i_low
    axes.set_xlim(t_low, t_high)
    axes.set_ylim(i_low - MARGIN * span, i_high + MARGIN * span)
    axes.axhline(0, color="#666", linewidth=0.6)

    # window edges and their labels
    on_top = transforms.blended_transform_factory(axes.transData, axes.transAxes)
    for edge in sorted({start for start, _, _ in trace.windows} | {end for _, end, _ in trace.windows}):
        if t_low <= edge <= t_high:
            axes.axvline(edge, color="#999", linewidth=0.6, linestyle=(0, (4, 3)))
    pixels = axes.get_position().width * width * PLOT_DPI / (t_high - t_low)
    for start, end, label in trace.windows:
        if (end - start) * pixels >= 40:
            axes.text((start + end) / 2, 1.01, label, transform=on_top, ha="center", va="bottom", fontsize=8)

    axes.set_xlabel("time (ns)")
    axes.set_ylabel("current drawn (uA)")
    axes.set_title(title, fontsize=10, pad=18)
    axes.grid(axis="y", color="#e4e4e4", linewidth=0.6)
    plot.tight_layout()
    return plot


def svg(trace, title, source):
    """The plot as SVG text whose first lines name its generator and the run it was drawn from."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    matplotlib.rcParams["svg.hashsalt"] = "quflat"
    matplotlib.rcParams["svg.fonttype"] = "none"
    plot = figure(trace, title)
    buffer = io.StringIO()
    plot.savefig(buffer, format="svg", metadata={"Date": None, "Creator": None})
    pyplot.close(plot)
    declaration, rest = buffer.getvalue().split("\n", 1)
    return f"{declaration}\n<!-- Generated by `{PLOTS_COMMAND}` from {source}; do not edit. -->\n{rest}"


# commands
def write_sheets(sources, results_path=RESULTS, folder=SHEETS):
    built = [cell for cell in CELLS if sources.built(cell)]
    provenance, results = read_results(results_path)
    views = {cell: sources.views(cell) for cell in built}
    check_results(results, {(cell, corner): required_figures(view)
                            for cell in built for corner, view in views[cell].items()}, results_path)
    kit_path = kit_lef()
    kit = {name: read_macro(kit_path, name) for cell in built for name, _ in CELLS[cell][1]}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written, sizes, functions = [], {}, {}
    for cell in built:
        macro = sources.macro(cell)
        path = folder / f"{cell}.md"
        path.write_text(sheet(cell, views[cell], macro, kit, results, provenance))
        written.append(path)
        sizes[cell] = macro
        typical = next(corner for corner in views[cell] if corner.startswith("typ"))
        _, found = data_functions(views[cell][typical])
        first = next(iter(found))
        functions[cell] = f"{first} = {function_text(found[first])}"
    path = folder / "README.md"
    path.write_text(index(built, sizes, functions))
    written.append(path)
    return written


def write_plots(sources, commit, run=RUN, folder=SHEETS):
    spec = Path(run) / "spec"
    shown = Path(run).relative_to(ROOT) if Path(run).is_relative_to(ROOT) else Path(run)
    typical = next(corner for corner in sources.corners if corner.startswith("typ"))
    folder = Path(folder)
    written = []
    for cell in CELLS:
        if not sources.built(cell):
            continue
        trace = supply_current(spec / f"study_{cell}" / typical / "normal")
        title = (f"{cell}, {typical}: current drawn from {' + '.join(trace.supplies)} "
                 "over the cell study's transitions")
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{cell}_current_typ.svg"
        path.write_text(svg(trace, title, f"the normal run of study_{cell} in the signoff run in {shown} at "
                                          f"commit {commit}"))
        written.append(path)
    return written


def command(action=None, dirty=False):
    try:
        sources = Sources()
        if action == "results":
            rows, verdict = collect(sources)
            written = [write_results(rows, RESULTS, RUN, verdict, revision(dirty=dirty))]
        elif action == "plots":
            written = write_plots(sources, revision(dirty=dirty))
        else:
            written = write_sheets(sources)
    except (DatasheetError, characterise.CharacteriseError, tech.KitError, OSError) as error:
        print(f"quflat: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    return 0
