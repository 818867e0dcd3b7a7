"""Dual-rail rewrite of a netlist mapped onto sg13g2_stdcell: SPGAL, CPO-SPGAL and SABL versions."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..models import clock
from . import gf16

ROOT = Path(__file__).resolve().parents[2]


class RewriteError(RuntimeError):
    pass


# kit cell -> (function, inputs, output, inputs inverted, output inverted)
RULES = {
    "sg13g2_and2_1": ("and", ("A", "B"), "X", False, False),
    "sg13g2_nand2_1": ("and", ("A", "B"), "Y", False, True),
    "sg13g2_or2_1": ("and", ("A", "B"), "X", True, True),
    "sg13g2_nor2_1": ("and", ("A", "B"), "Y", True, False),
    "sg13g2_xor2_1": ("xor", ("A", "B"), "X", False, False),
    "sg13g2_xnor2_1": ("xor", ("A", "B"), "Y", False, True),
    "sg13g2_inv_1": ("not", ("A",), "Y", False, False),
    "sg13g2_buf_1": ("wire", ("A",), "X", False, False),
}
# flip-flop -> (data pin, output pin)
FLOPS = {"sg13g2_dfrbpq_1": ("D", "Q")}
FLOP_TIES = {"RESET_B": "1"}          # a flop pin that may be tied, and the level it must be tied to

STYLES = {
    "spgal": {"and": "spgal_and2", "xor": "spgal_xor2", "buffer": "dr_buf"},
    "cpo_spgal": {"and": "cpo_spgal_and2", "xor": "cpo_spgal_xor2", "buffer": "dr_buf"},
    "sabl": {"and": "sabl_and2", "xor": "sabl_xor2", "xor3": "sabl_xor3", "flop": "saff"},
}


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict


@dataclass
class Netlist:
    module: str
    inputs: list
    outputs: list
    instances: list
    aliases: dict = field(default_factory=dict)


@dataclass
class Result:
    style: str
    module: str
    ports: list                                  # (direction, name)
    instances: list                              # Instance of our cells
    outputs: dict                                # single-rail output bit -> (true rail, false rail)
    inputs: dict                                 # single-rail input bit -> (true rail, false rail)
    depth: int = 0                               # cells on the longest path from an operand to an output
    stages: dict = field(default_factory=dict)   # instance -> its depth, 0 for the operand buffers

    def counts(self):
        found = {}
        for instance in self.instances:
            found[instance.cell] = found.get(instance.cell, 0) + 1
        return dict(sorted(found.items()))


# reading
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
BIT = rf"{IDENTIFIER}(?:\s*\[\d+\])?"


def _bit(text):
    text = text.strip()
    if text.startswith("\\"):
        text = text[1:].strip()
    return re.sub(r"\s+", "", text)


def _declared(body, kind):
    found = []
    for width, names in re.findall(rf"\b{kind}\s+(?:wire\s+)?(\[[^\]]*\])?\s*([^;]+);", body):
        bounds = re.fullmatch(r"\[\s*(\d+)\s*:\s*(\d+)\s*\]", width)
        if width and not bounds:
            raise RewriteError(f"{kind} {names.strip()}: the range {width} is not a pair of numbers")
        for name in names.split(","):
            name = _bit(name)
            if width:
                high, low = (int(x) for x in bounds.groups())
                step = 1 if high >= low else -1
                found += [f"{name}[{index}]" for index in range(low, high + step, step)]
            else:
                found.append(name)
    return found


def parse(text):
    """The one module of a flat structural netlist as Yosys writes it with write_verilog -noattr."""
    text = re.sub(r"/\*.*?\*/|//[^\n]*", "", text, flags=re.S)
    modules = re.findall(r"\bmodule\s+(\S+?)\s*\(.*?\);(.*?)\bendmodule", text, re.S)
    if len(modules) != 1:
        raise RewriteError(f"expected one module, found {len(modules)}")
    module, body = modules[0]
    inputs, outputs = _declared(body, "input"), _declared(body, "output")
    instances = []
    for cell, name, connections in re.findall(rf"^\s*({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*?)\)\s*;", body, re.M | re.S):
        if cell in ("module", "input", "output", "wire", "reg", "assign"):
            continue
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", connections):
            pins[pin] = _bit(net)
        if not pins:
            raise RewriteError(f"{name}: no named pin connections")
        instances.append(Instance(cell, _bit(name), pins))
    aliases = {}
    for left, right in re.findall(rf"\bassign\s+({BIT})\s*=\s*([^;]+);", body):
        aliases[_bit(left)] = _bit(right)
    if not instances:
        raise RewriteError(f"{module} holds no cell")
    return Netlist(module, inputs, outputs, instances, aliases)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RewriteError(f"no netlist {path}")
    return parse(path.read_text())


# the single-rail graph
@dataclass
class Gate:
    name: str
    function: str                 # and, xor, not, wire, flop
    inputs: list                  # nets
    output: str
    invert_inputs: bool = False
    invert_output: bool = False


def gates(netlist):
    found = []
    for instance in netlist.instances:
        if instance.cell in FLOPS:
            data, output = FLOPS[instance.cell]
            for pin, net in instance.pins.items():
                if pin in FLOP_TIES and net not in (f"1'b{FLOP_TIES[pin]}", f"1'h{FLOP_TIES[pin]}"):
                    raise RewriteError(f"{instance.name}: {pin} must be tied to {FLOP_TIES[pin]}, found {net}")
            found.append(Gate(instance.name, "flop", [instance.pins[data]], instance.pins[output]))
            continue
        if instance.cell not in RULES:
            raise RewriteError(f"{instance.name}: unknown cell {instance.cell}")
        function, pins, output, invert_inputs, invert_output = RULES[instance.cell]
        missing = [pin for pin in pins + (output,) if pin not in instance.pins]
        if missing:
            raise RewriteError(f"{instance.name}: {instance.cell} without {', '.join(missing)}")
        found.append(Gate(instance.name, function, [instance.pins[pin] for pin in pins], instance.pins[output],
                          invert_inputs, invert_output))
    drivers = {}
    for gate in found:
        if gate.output in drivers:
            raise RewriteError(f"{gate.name}: {gate.output} is also driven by {drivers[gate.output].name}")
        drivers[gate.output] = gate
    return found, drivers


def _resolve(net, aliases):
    seen = set()
    while net in aliases:
        if net in seen:
            raise RewriteError(f"assign loop through {net}")
        seen.add(net)
        net = aliases[net]
    return net


def _rail(net):
    return re.sub(r"\W", "_", net).strip("_")


class _Builder:
    """Walks the single-rail graph from the outputs and gives each net its pair of rails."""

    def __init__(self, netlist, style):
        if style not in STYLES:
            raise RewriteError(f"unknown style {style}; known: {', '.join(STYLES)}")
        self.netlist, self.style, self.cells = netlist, style, STYLES[style]
        self.gates, self.drivers = gates(netlist)
        self.instances, self.pairs, self.depths, self.busy = [], {}, {}, []
        self.pads, self.stages, self.count = {}, {}, 0
        self.adiabatic = style != "sabl"

    def driver(self, net):
        return self.drivers.get(_resolve(net, self.netlist.aliases))

    def add(self, cell, pins, label, depth=0):
        name = f"u{self.count}_{label}"
        self.count += 1
        self.instances.append(Instance(cell, name, pins))
        self.stages[name] = depth
        return name

    def fresh(self, label):
        rail = f"n{self.count}_{label}"
        return rail, rail + "_N"

    # one net: its pair of rails and, for the adiabatic styles, its depth
    def pair(self, net):
        net = _resolve(net, self.netlist.aliases)
        if net in self.pairs:
            return self.pairs[net], self.depths.get(net, 0)
        if net in self.busy:
            raise RewriteError(f"loop through {self.driver(net).name if self.driver(net) else net}")
        self.busy.append(net)
        found = self._pair(net)
        self.busy.remove(net)
        self.pairs[net], self.depths[net] = found
        return found

    def _pair(self, net):
        gate = self.drivers.get(net)
        if gate is None:
            if net not in self.netlist.inputs:
                raise RewriteError(f"{net} has no driver and is no input")
            rails = (_rail(net), _rail(net) + "_N")
            if self.adiabatic:
                # every operand bit enters through a buffer of the first phase
                output = self.fresh(_rail(net))
                self.add(self.cells["buffer"], self._adiabatic_pins(rails, output, 0), "operand")
                return output, 0
            return rails, 0
        if gate.function == "flop":
            (source,) = gate.inputs
            if self.adiabatic:
                # the phase stages stand for the registers
                return self.pair(source)
            rails, _ = self.pair(source)
            output = self.fresh(_rail(net))
            operand = self.driver(source) is None
            self.add(self.cells["flop"], {"D": rails[0], "D_N": rails[1], "CLK": "CLK_N" if operand else "SCLK",
                                          "Q": output[0], "Q_N": output[1]}, "flop")
            return output, 0
        if gate.function == "wire":
            return self.pair(gate.inputs[0])
        if gate.function == "not":
            rails, depth = self.pair(gate.inputs[0])
            return (rails[1], rails[0]), depth
        return self._logic(gate)

    def _logic(self, gate):
        found = [self.pair(net) for net in gate.inputs]
        rails = [(r[1], r[0]) if gate.invert_inputs else r for r, _ in found]
        depth = max(d for _, d in found) + 1
        if self.adiabatic:
            rails = [self.padded(r, d, depth - 1) for r, (_, d) in zip(rails, found)]
        if gate.function == "xor" and not self.adiabatic:
            merged = self._xor3(gate, rails)
            if merged:
                rails = merged
        cell = self.cells["xor3" if len(rails) == 3 else gate.function]
        output = self.fresh(_rail(gate.output))
        pins = {}
        for letter, pair in zip("ABC", rails):
            pins[letter], pins[letter + "_N"] = pair
        if self.adiabatic:
            pins.update(self._phase(depth))
            pins["Y"], pins["Y_N"] = output
        else:
            pins.update(CLK="CLK", Y=output[0], Y_N=output[1])
        self.add(cell, pins, gate.name.strip("_\\") or "gate", depth)
        return ((output[1], output[0]) if gate.invert_output else output), depth

    def _xor3(self, gate, rails):
        """Two rails of the outer XOR2 and the inner XOR2's two inputs where one input is an XOR2 with no
        other load; the inner one's own instance then goes unused."""
        for position, net in enumerate(gate.inputs):
            inner = self.drivers.get(_resolve(net, self.netlist.aliases))
            if inner is None or inner.function != "xor" or self.loads(inner.output) != 1:
                continue
            inner_rails = [self.pair(source)[0] for source in inner.inputs]
            if inner.invert_inputs:
                inner_rails = [(r[1], r[0]) for r in inner_rails]
            own = self.pairs[_resolve(net, self.netlist.aliases)]
            named = [i for i in self.instances if i.pins.get("Y") in own or i.pins.get("Y_N") in own]
            # an inner gate that already took in a third input stays a cell of its own
            if len(named) != 1 or named[0].cell != self.cells["xor"]:
                continue
            self.instances.remove(named[0])
            # where the outer gate sees the inner one's Y_N as its true rail, the parity flips
            flipped = rails[position][0] != named[0].pins["Y"]
            other = rails[1 - position]
            third = (other[1], other[0]) if flipped else other
            return inner_rails + [third]
        return None

    def loads(self, net):
        net = _resolve(net, self.netlist.aliases)
        count = sum(_resolve(source, self.netlist.aliases) == net for gate in self.gates for source in gate.inputs)
        return count + sum(_resolve(port, self.netlist.aliases) == net for port in self.netlist.outputs)

    def _phase(self, depth):
        # one PC and DIS pair a stage: stages 4 and 5 run on the waveforms of phases 0 and 1 but on nets of
        # their own, so that their energy never mixes with that of stages 0 and 1
        return {"PC": f"PC{depth}", "DIS": f"DIS{depth}"}

    def _adiabatic_pins(self, rails, output, depth):
        return {"A": rails[0], "A_N": rails[1], "Y": output[0], "Y_N": output[1], **self._phase(depth)}

    def padded(self, rails, depth, target):
        """rails from a stage of the given depth, delayed by buffers until the target depth."""
        while depth < target:
            key = (rails, depth + 1)
            if key not in self.pads:
                output = self.fresh("pad")
                self.add(self.cells["buffer"], self._adiabatic_pins(rails, output, depth + 1), "pad", depth + 1)
                self.pads[key] = output
            rails, depth = self.pads[key], depth + 1
        return rails


def rewrite(netlist, style):
    builder = _Builder(netlist, style)
    found = {net: builder.pair(net) for net in netlist.outputs}
    depth = max((d for _, d in found.values()), default=0)
    if not builder.adiabatic:
        # SABL: the longest chain of cells that evaluate in one CLK phase, between the registers
        depth = max(builder.stages.values(), default=0)
    outputs = {}
    for net, (rails, own) in found.items():
        if builder.adiabatic:
            rails = builder.padded(rails, own, depth)
        outputs[net] = rails
    inputs = {net: (_rail(net), _rail(net) + "_N") for net in netlist.inputs if net in builder.pairs}
    ports = []
    for net, rails in inputs.items():
        ports += [("input", rails[0]), ("input", rails[1])]
    for net in netlist.outputs:
        ports += [("output", _rail(net)), ("output", _rail(net) + "_N")]
    if builder.adiabatic:
        stages = sorted({i.pins["PC"] for i in builder.instances}, key=lambda name: int(name[2:]))
        ports += [("input", pc) for pc in stages] + [("input", pc.replace("PC", "DIS")) for pc in stages]
    else:
        ports += [("input", "CLK"), ("input", "CLK_N"), ("input", "SCLK")]
    result = Result(style, f"{netlist.module}_{style}", ports, builder.instances, outputs, inputs, depth,
                    builder.stages)
    if builder.adiabatic:
        balanced(result)
    return result


def balanced(result):
    """Every adiabatic cell takes its inputs from the stage just before its own, on the phase before its own,
    or from the ports for the operand buffers; anything else is an error that names the instance."""
    source = {}
    for instance in result.instances:
        for rail in (instance.pins["Y"], instance.pins["Y_N"]):
            source[rail] = instance
    ports = {name for _, name in result.ports}
    for instance in result.instances:
        own = result.stages[instance.name]
        if instance.pins["PC"] != f"PC{own}" or instance.pins["DIS"] != f"DIS{own}":
            raise RewriteError(f"{instance.name}: stage {own} runs on {instance.pins['PC']} and "
                               f"{instance.pins['DIS']}")
        for pin in ("A", "A_N", "B", "B_N"):
            if pin not in instance.pins:
                continue
            rail = instance.pins[pin]
            if rail in ports:
                if own != 0:
                    raise RewriteError(f"{instance.name}: port {rail} enters at stage {own}, not the first")
                continue
            if rail not in source:
                raise RewriteError(f"{instance.name}: {pin} ({rail}) has no driver")
            before = result.stages[source[rail].name]
            if before != own - 1:
                raise RewriteError(f"{instance.name}: {pin} comes from stage {before}, not {own - 1}")
    for net, rails in result.outputs.items():
        for rail in rails:
            if rail in source and result.stages[source[rail].name] != result.depth:
                raise RewriteError(f"{source[rail].name}: output {net} leaves at stage "
                                   f"{result.stages[source[rail].name]}, not {result.depth}")


# views of a rewritten netlist
def verilog(result):
    lines = [f"// Generated by quflat.block.dualrail ({result.style}); do not edit.",
             f"module {result.module} ({', '.join(name for _, name in result.ports)});"]
    lines += [f"  {direction} {name};" for direction, name in result.ports]
    outputs = {name for direction, name in result.ports if direction == "output"}
    rails = sorted({net for i in result.instances for net in i.pins.values()} - {n for _, n in result.ports})
    lines += [f"  wire {net};" for net in rails]
    for instance in result.instances:
        pins = ", ".join(f".{pin}({net})" for pin, net in instance.pins.items())
        lines.append(f"  {instance.cell} {instance.name} ({pins});")
    for net, (true, false) in result.outputs.items():
        for rail, port in ((true, _rail(net)), (false, _rail(net) + "_N")):
            if port in outputs and rail != port:
                lines.append(f"  assign {port} = {rail};")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def cell_ports(cell, root=ROOT):
    path = Path(root) / "cells" / cell / f"{cell}.cdl"
    if not path.is_file():
        raise RewriteError(f"no schematic {path}")
    found = re.search(rf"^\.SUBCKT\s+{cell}\s+(.*)$", path.read_text(), re.M | re.I)
    if not found:
        raise RewriteError(f"{path} has no .SUBCKT {cell}")
    return found.group(1).split()


def cdl(result, root=ROOT):
    """The schematic of a rewritten netlist, with the schematics of its cells, for LVS of its routed block.
    An output port that is only another net's rail is joined to it by the cell that drives that net."""
    rename = {}
    for net, (true, false) in result.outputs.items():
        rename[true], rename[false] = _rail(net), _rail(net) + "_N"
    used = list(dict.fromkeys(instance.cell for instance in result.instances))
    lines = [f"* {result.module}: generated by quflat.block.dualrail from its own netlist; do not edit", ""]
    for cell in used:
        text = (Path(root) / "cells" / cell / f"{cell}.cdl").read_text()
        lines += [text.strip(), ""]
    ports = [name for _, name in result.ports] + ["VDD", "VSS"]
    lines.append(f".SUBCKT {result.module} {' '.join(ports)}")
    for instance in result.instances:
        nets = []
        for pin in cell_ports(instance.cell, root):
            if pin in ("VDD", "VSS"):
                nets.append(pin)
            elif pin not in instance.pins:
                raise RewriteError(f"{instance.name}: {instance.cell} pin {pin} is not connected")
            else:
                nets.append(rename.get(instance.pins[pin], instance.pins[pin]))
        lines.append(f"X{instance.name} {' '.join(nets)} {instance.cell}")
    lines += [".ENDS", ""]
    return "\n".join(lines)


# the rewritten netlist against a model, in Icarus Verilog with our cells' models
PERIOD = 80                  # ns, one input pair a period, as the cell study runs
SABL_RISE, SABL_FALL, SABL_SAMPLE = 20, 60, 55


def _clocks(result):
    lines = []
    if result.style == "sabl":
        lines += ["  initial begin CLK = 0; SCLK = 0; end",
                  f"  always begin #{SABL_RISE}; CLK = 1; #{SABL_SAMPLE - SABL_RISE}; SCLK = 1; #3; SCLK = 0; "
                  f"#{SABL_FALL - SABL_SAMPLE - 3}; CLK = 0; #{PERIOD - SABL_FALL}; end",
                  "  assign CLK_N = ~CLK;"]
        return lines
    quarter = PERIOD // clock.PHASES
    for name in sorted({i.pins["PC"] for i in result.instances}, key=lambda name: int(name[2:])):
        phase = int(name[2:]) % clock.PHASES
        dis = name.replace("PC", "DIS")
        # DIS clears every stage before the first edge, then falls in each phase's idle quarter
        lines.append(f"  initial begin {name} = 0; {dis} = 1; #1 {dis} = 0; #{phase * quarter}; forever begin "
                     f"{name} = 1; #{2 * quarter}; {name} = 0; #{quarter}; {dis} = 1; #3; {dis} = 0; "
                     f"#{quarter - 3}; end end")
    return lines


def testbench(result, vectors):
    """Applies one input vector a period and prints each vector's outputs, read from both rails, as
    'vector N BITS' with 1, 0, or x for a pair that is not exactly one high."""
    inputs, outputs = list(result.inputs), list(result.outputs)
    clocks = [name for direction, name in result.ports if direction == "input" and
              name.startswith(("PC", "DIS", "CLK", "SCLK"))]
    lines = ["`timescale 1ns / 1ps", "module tb;"]
    lines += [f"  reg {name};" for name in clocks if name != "CLK_N"]
    if "CLK_N" in clocks:
        lines.append("  wire CLK_N;")
    lines += [f"  reg {rail};" for net in inputs for rail in result.inputs[net]]
    lines += [f"  wire {_rail(net)}, {_rail(net)}_N;" for net in outputs]
    connections = ", ".join(f".{name}({name})" for _, name in result.ports)
    lines.append(f"  {result.module} dut ({connections});")
    lines += _clocks(result)
    if result.style == "sabl":
        launch, sample, checked = PERIOD // 2, 2 * PERIOD, SABL_SAMPLE + PERIOD - 1
        captured = [(i.pins["D"], i.pins["D_N"]) for i in result.instances if i.pins.get("CLK") == "SCLK"]
    else:
        launch, sample, checked = -PERIOD // 8, result.depth * PERIOD // clock.PHASES + 11, None
        captured = []
    pair = lambda true, false: f"(({true}) === 1'b1 && ({false}) === 1'b0) ? \"1\" : " \
                               f"((({true}) === 1'b0 && ({false}) === 1'b1) ? \"0\" : \"x\")"
    lines.append("  initial begin")
    for number, vector in enumerate(vectors):
        start = number * PERIOD + launch
        lines.append(f"    #({max(start, 0)} - $time);")
        for net in inputs:
            true, false = result.inputs[net]
            lines.append(f"    {true} = 1'b{vector[net]}; {false} = 1'b{1 - vector[net]};")
    lines.append("  end")
    for number in range(len(vectors)):
        if checked is not None and captured:
            moment = number * PERIOD + checked
            inner = " ".join(f"%s" for _ in captured)
            values = ", ".join(pair(f"dut.{t}", f"dut.{f}") for t, f in captured)
            lines.append(f"  initial begin #{moment}; $display(\"inner {number} {inner}\", {values}); end")
        moment = number * PERIOD + sample
        shown = " ".join("%s" for _ in outputs)
        values = ", ".join(pair(_rail(net), _rail(net) + "_N") for net in outputs)
        lines.append(f"  initial begin #{moment}; $display(\"vector {number} {shown}\", {values}); end")
    lines.append(f"  initial begin #{len(vectors) * PERIOD + sample + 1}; $finish; end")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def simulate(result, vectors, folder, root=ROOT):
    """Each vector's outputs as {net: '0', '1' or 'x'}, and the same for the pairs that the SABL product
    registers capture, from Icarus Verilog with our cells' models."""
    import shutil
    import subprocess

    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise RewriteError(f"{tool} is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "dut.v").write_text(verilog(result))
    (folder / "tb.v").write_text(testbench(result, vectors))
    models = [str(Path(root) / "cells" / cell / f"{cell}.v") for cell in sorted({i.cell for i in result.instances})]
    compiled = subprocess.run(["iverilog", "-g2005", "-o", str(folder / "sim"), str(folder / "tb.v"),
                               str(folder / "dut.v")] + models, capture_output=True, text=True, timeout=300)
    if compiled.returncode:
        raise RewriteError(f"iverilog failed in {folder}: {compiled.stderr.strip()[:400]}")
    run = subprocess.run(["vvp", "-n", str(folder / "sim")], capture_output=True, text=True, timeout=600)
    (folder / "vvp.out").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise RewriteError(f"vvp failed in {folder}, see {folder / 'vvp.out'}")
    outputs, inner = {}, {}
    for line in run.stdout.splitlines():
        found = re.fullmatch(r"(vector|inner) (\d+)((?: [01x])+)", line.strip())
        if found:
            kind, number, bits = found.groups()
            (outputs if kind == "vector" else inner)[int(number)] = bits.split()
        elif not re.fullmatch(r"\S+:\d+: \$finish called at \d+ \(\d+\w+\)", line.strip()):
            raise RewriteError(f"unparsed simulation line in {folder}: {line!r}")
    if sorted(outputs) != list(range(len(vectors))):
        raise RewriteError(f"the simulation in {folder} printed {len(outputs)} of {len(vectors)} vectors")
    names = list(result.outputs)
    return ({number: dict(zip(names, bits)) for number, bits in outputs.items()},
            {number: bits for number, bits in inner.items()})


def compare(result, vectors, model, folder, root=ROOT):
    """Every vector's decoded outputs against the model; a pair that is not exactly one high, at the outputs
    or at the SABL product registers' inputs, is a failure like a wrong bit."""
    outputs, inner = simulate(result, vectors, folder, root)
    failures = []
    for number, vector in enumerate(vectors):
        expected = model(vector)
        found = outputs[number]
        if any(bit == "x" for bit in inner.get(number, [])):
            failures.append(f"vector {number} {vector}: illegal pair at a product register's input")
        for net, bit in found.items():
            if bit == "x":
                failures.append(f"vector {number} {vector}: {net} is an illegal pair")
            elif int(bit) != expected[net]:
                failures.append(f"vector {number} {vector}: {net} is {bit}, the model gives {expected[net]}")
    return failures


# the demonstrator's three versions
def operand_vectors(width=4):
    """Every pair of operands a and b, as levels of the netlist's input bits."""
    vectors = []
    for a in range(2 ** width):
        for b in range(2 ** width):
            vector = {f"a[{bit}]": (a >> bit) & 1 for bit in range(width)}
            vector.update({f"b[{bit}]": (b >> bit) & 1 for bit in range(width)})
            vectors.append(vector)
    return vectors


def product_model(vector, width=4):
    a = sum(vector[f"a[{bit}]"] << bit for bit in range(width))
    b = sum(vector[f"b[{bit}]"] << bit for bit in range(width))
    product = gf16.multiply(a, b)
    return {f"p[{bit}]": (product >> bit) & 1 for bit in range(width)}


def demonstrator(baseline, folder, root=ROOT):
    """Rewrites the mapped multiplier into every style, writes each version's Verilog and schematic, and
    checks each against the model for all 256 operand pairs. Returns the failures, a list per style."""
    netlist = read(baseline)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vectors = operand_vectors()
    found = {}
    for style in STYLES:
        result = rewrite(netlist, style)
        (folder / f"{result.module}.v").write_text(verilog(result))
        (folder / f"{result.module}.cdl").write_text(cdl(result, root))
        failures = compare(result, vectors, product_model, folder / f"check_{style}", root)
        counts = ", ".join(f"{count} {cell}" for cell, count in result.counts().items())
        print(f"{result.module}: {counts}; {len(result.instances)} cells, path depth {result.depth}; "
              f"{len(vectors) - len({f.split(':')[0] for f in failures})} of {len(vectors)} pairs agree with the model")
        for failure in failures[:8]:
            print(f"  {failure}")
        found[style] = failures
    return found
