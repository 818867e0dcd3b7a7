"""The decks of the characteriser, the benches and the paths study, read back with ngspice stubbed."""

import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from quflat.models import bench, liberty, spice
from quflat.study import paths
from quflat.models import characterise as ch

# vdd of the slow corner, so that a hard-coded 1.2 V shows
CORNER = {"name": "slow_1p08V_125C", "process": "ss", "vdd": 1.08, "temp": 125}
VDD = 1.08
NS = 1e-9
LOOSE = 0.2e-12                 # decks write their times to 0.1 ps

# the stand-in cell
DELAY = 0.1e-9
FLOP_RAMP = 50e-12
RESIDUAL = 0.3                  # share of VDD left on a risen output after recovery
CAPACITANCE = 2e-15

FEMTOFARADS = (1, 4, 16)        # the table loads
SETUP, HOLD = 0.75, 0.3125      # ns, in the Liberty file that the benches read
ARC_CELLS = {"clock": "sabl_and2", "data": "sabl_and2", "edge": "spgal_and2", "clear": "spgal_and2", "flop": "saff"}
BENCH_CELLS = {"asymmetry": "sabl_and2", "data_arcs": "sabl_and2", "cycle_arcs": "sabl_and2", "pc_arcs": "spgal_and2",
               "discharge": "spgal_and2", "constraints": "spgal_and2"}
# every SABL run starts in evaluation, CLK falls at 0.5 ns and rises 40 ns later
RISE = 40.5

# what the stub prints for each bisection, by run folder
ECHOES = {"setup": "boundary -0.75 -0.6875", "hold": "boundary 0.25 0.3125",
          "setup_rise": "boundary 0.5 0.5625", "setup_fall": "boundary 0.625 0.6875",
          "hold_rise": "boundary 0.125 0.1875", "hold_fall": "boundary 0.25 0.3125"}


# deck reading
@dataclass
class Ramp:
    start: float
    middle: float
    slew: float                 # 20% to 80%
    rising: bool


@dataclass
class Deck:
    folder: Path
    text: str

    @property
    def title(self):
        return self.text.splitlines()[0][2:]

    @property
    def sources(self):
        return dict(re.findall(r"^V\w+ (\w+) 0 (.+)$", self.text, re.M))

    @property
    def loads(self):
        """Load capacitors in fF."""
        return {net: float(value) * 1e3 for net, value in re.findall(r"^C\w+ (\w+) 0 (\S+)p$", self.text, re.M)}

    def wave(self, net, offset=None):
        return wave(self.sources[net], offset)

    def controls(self):
        return [" ".join(normal(word) for word in line.split())
                for line in self.text[self.text.index(".control"):].splitlines()]

    def measures(self, name):
        return sorted({line.split(None, 3)[3] for line in self.controls() if line.startswith(f"meas tran {name} ")})


def normal(word):
    """A word with its number written shortest, so that val=0.5400 reads as val=0.54."""
    key, sign, value = word.rpartition("=")
    unit = "n" if value.endswith("n") else ""
    try:
        number = float(value[:-1] if unit else value)
    except ValueError:
        return word
    return f"{key}{sign}{number:g}{unit}"


def wave(value, offset=None):
    """(s, V) points of a source: a DC level, or a PWL whose {expressions} may hold the bisection's offset."""
    if not value.startswith("PWL("):
        return [(0.0, float(value))]
    numbers = [number(field, offset) for field in value[4:-1].split()]
    return list(zip(numbers[::2], numbers[1::2]))


def number(field, offset):
    if field.startswith("{"):
        return eval(field[1:-1], {"__builtins__": {}, "offset": offset})
    if field.endswith("n"):
        return float(field[:-1]) * NS
    return float(field)


def level(points, time):
    if time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1 and t1 > t0:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def ramps(points):
    """Every ramp of a PWL, each of which must swing fully between 0 and VDD."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v1 == v0:
            continue
        assert sorted((round(v0, 4), round(v1, 4))) == [0.0, VDD], f"a ramp from {v0} V to {v1} V"
        at = [t0 + (share * VDD - v0) / (v1 - v0) * (t1 - t0) for share in (0.2, 0.5, 0.8)]
        found.append(Ramp(t0, at[1], abs(at[2] - at[0]), v1 > v0))
    return found


def flat(found):
    return [value for ramp in found for value in (ramp.middle, ramp.slew)]


def expect(*ramps):
    """Ramps given as (50% time, 20-80% time, rising) in ns."""
    return [Ramp(None, middle * NS, slew * NS, rising) for middle, slew, rising in ramps]


def first_rise(points):
    return next(ramp for ramp in ramps(points) if ramp.rising)


def never_fall(points):
    times = [time for time, _ in points]
    return all(later >= earlier for earlier, later in zip(times, times[1:]))


# stand-in for ngspice
class Ngspice:
    """Takes the place of quflat.models.spice.run: keeps every deck, writes the waves that its wrdata line asks
    for, and prints what `printed` makes of the deck."""

    def __init__(self, printed=None):
        self.decks = []
        self.printed = printed or (lambda deck: "")

    def __call__(self, folder, text):
        Path(folder).mkdir(parents=True, exist_ok=True)
        if re.search(r"^wrdata wave\d+\.txt ", text, re.M):
            for single, name, names in expand(text):
                deck = Deck(Path(folder), single)
                self.decks.append(deck)
                write_wave(deck, names, name)
            return 0, ""
        deck = Deck(Path(folder), text)
        self.decks.append(deck)
        request = re.search(r"^wrdata wave\.txt (.+)$", text, re.M)
        if request:
            write_wave(deck, request.group(1).split())
        return 0, self.printed(deck)


def expand(text):
    """The decks of their own that a batch deck's runs stand for, as ngspice applies its alter lines:
    (deck text, wave file, probes) for each wrdata line."""
    head, control = text.split("\n.control\n")
    lines, found, tran = head.splitlines(), [], None
    for line in control.splitlines():
        source = re.fullmatch(r"alter @V(\w+)\[pwl\] = \[ (.+) \]", line)
        load = re.fullmatch(r"alter (C\w+) (\S+)", line)
        if source:
            pin = source.group(1)
            index = next(i for i, each in enumerate(lines) if each.startswith(f"V{pin} "))
            lines[index] = f"V{pin} {pin} 0 PWL({source.group(2)})"
        elif load:
            index = next(i for i, each in enumerate(lines) if each.startswith(f"{load.group(1)} "))
            lines[index] = " ".join(lines[index].split()[:3] + [load.group(2)])
        elif line.startswith("alter"):
            raise AssertionError(f"an alter line the stand-in does not know: {line}")
        elif line.startswith("tran "):
            tran = "." + line
        elif line.startswith("wrdata "):
            _, name, *names = line.split()
            found.append(("\n".join(lines + [tran, ".control", "run", f"wrdata wave.txt {' '.join(names)}", ".endc",
                                              ".end", ""]), name, names))
    return found


def write_wave(deck, names, name="wave.txt"):
    given = {net: wave(value) for net, value in deck.sources.items()}
    columns = [probe(name, names[0], given) for name in names]
    times = sorted({time for column in columns for time, _ in column} | {0.0})
    rows = ["time " + " ".join(names)]
    rows += [" ".join(f"{value:.15e}" for value in [time] + [level(column, time) for column in columns])
             for time in times]
    (deck.folder / name).write_text("\n".join(rows) + "\n")


def probe(name, first, given):
    """The stand-in cell: an output follows the first probed source DELAY later, a residual left after
    recovery falls as DIS rises, saff takes D at each rising CLK, and an input ramp draws CAPACITANCE."""
    net = name[2:-1]
    if name.startswith("i(v"):
        return drawn(given[net[1:]])
    if net in given:
        return given[net]
    if "D" in given:
        return stored(given, net)
    if first == "v(DIS)":
        return later(given["DIS"], lambda v: RESIDUAL * (VDD - v))
    return later(given[first[2:-1]], lambda v: v)


def later(points, shape):
    return [(0.0, shape(points[0][1]))] + [(time + DELAY, shape(value)) for time, value in points]


def stored(given, net):
    state, points = 0.0, [(0.0, 0.0)]
    for ramp in ramps(given["CLK"]):
        new = VDD if level(given["D"], ramp.middle) > VDD / 2 else 0.0
        if ramp.rising and new != state:
            points += [(ramp.middle + DELAY, state), (ramp.middle + DELAY + FLOP_RAMP, new)]
            state = new
    return points if net == "Q" else [(time, VDD - value) for time, value in points]


def drawn(points):
    """A triangle of current over each ramp, whose charge is CAPACITANCE times the swing."""
    current = [(0.0, 0.0)]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v1 != v0:
            current += [(t0, 0.0), ((t0 + t1) / 2, -2 * CAPACITANCE * (v1 - v0) / (t1 - t0)), (t1, 0.0)]
    return current


def raised(state):
    """The output of an AND2 that rises in an input state such as "01"."""
    return "Y" if state == "11" else "Y_N"


def other(output):
    return {"Y": "Y_N", "Y_N": "Y", "Q": "Q_N", "Q_N": "Q"}[output]


# runs
@dataclass
class Run:
    arc: ch.Arc
    slew: int                   # table indices
    load: int
    result: dict
    decks: list


def arc_runs(kind, folder):
    """Every table point of every arc of a kind, each arc's points in one batch as the characteriser runs them."""
    timing = ch.CELLS[ARC_CELLS[kind]]()
    stub = Ngspice()
    found = []
    each = 2 if kind == "flop" else 1          # the runs of one point: saff's rise and fall
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(spice, "run", stub)
        for number, arc in enumerate(timing.arcs):
            if arc.kind != kind:
                continue
            points = [((i, j), slew, load) for i, slew in enumerate(ch.TEMPLATES[kind]) for j, load in enumerate(ch.LOADS)]
            count = len(stub.decks)
            results = ch.arc_table(timing, arc, CORNER, folder / "cell.spice", points, folder / f"arc{number}")
            decks = stub.decks[count:]
            assert len(decks) == each * len(points)
            for index, ((i, j), _, _) in enumerate(points):
                found.append(Run(arc, i, j, results[(i, j)], decks[each * index:each * (index + 1)]))
    assert found
    return found


def bisection_runs(cell, folder):
    """(pin, result, decks) of each setup and hold search of a cell, the stub echoing ECHOES."""
    timing = ch.CELLS[cell]()
    stub = Ngspice(lambda deck: f"Note: stub\n{ECHOES[deck.folder.name]}\n")
    found = []
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(spice, "run", stub)
        for pin, state, output in timing.constraints:
            count = len(stub.decks)
            result = ch._constraint(timing, pin, state, output, CORNER, folder / "cell.spice",
                                    folder / f"constraint_{pin}")
            found.append((pin, result, stub.decks[count:]))
        for pin in timing.flop_constraints:
            count = len(stub.decks)
            result = ch._flop_constraint(timing, pin, CORNER, folder / "cell.spice", folder / f"flop_{pin}")
            found.append((pin, result, stub.decks[count:]))
    assert found
    return found


def lazily(make, tmp_path_factory):
    made = {}

    def runs(name):
        if name not in made:
            made[name] = make(name, tmp_path_factory.mktemp(name))
        return made[name]
    return runs


@pytest.fixture(scope="module")
def arcs(tmp_path_factory):
    return lazily(arc_runs, tmp_path_factory)


@pytest.fixture(scope="module")
def bisections(tmp_path_factory):
    return lazily(bisection_runs, tmp_path_factory)


@pytest.fixture(scope="module")
def capacitances(tmp_path_factory):
    folder = tmp_path_factory.mktemp("capacitance")
    timing = ch.spgal_and2()
    stub = Ngspice()
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(spice, "run", stub)
        results = {pin: ch._capacitance(timing, pin, CORNER, folder / "cell.spice", folder / f"cap_{pin}")
                   for pin in timing.inputs}
    return results, stub.decks


def filled(cell):
    """A cell's timing with made-up figures in every result that the Liberty writer reads."""
    timing = ch.CELLS[cell]()
    name = CORNER["name"]
    for pin in timing.inputs:
        timing.results[(name, "cap", pin)] = 0.002
    for number in range(len(timing.arcs)):
        for i in range(len(ch.SLEWS)):
            for j in range(len(ch.LOADS)):
                timing.results[(name, "arc", number, i, j)] = dict.fromkeys(liberty.TABLES, 1e-9)
    for pin, _, _ in timing.constraints:
        timing.results[(name, "constraint", pin)] = {"setup": SETUP, "hold": HOLD}
    return timing


def judged(setup, hold):
    """ngspice's printout for a cell whose data rail must settle `setup` ns before PC's 50% point and hold
    `hold` ns past it. A late setup leaves the output low, an early hold glitches the other output, and
    every other measure prints 1e-10."""
    def printed(deck):
        values = dict.fromkeys(re.findall(r"^\s*meas tran (\w+)", deck.text, re.M), 1e-10)
        if "good" in values:
            _, pin, kind = deck.title.split()
            data = ramps(deck.wave(pin))[-1].middle
            clock = first_rise(deck.wave("PC")).middle
            if kind == "setup":
                good, bad = (0.95, 0.05) if data <= clock - setup * NS else (0.5, 0.05)
            else:
                good, bad = (0.95, 0.05) if data >= clock + hold * NS else (0.95, 0.5)
            values.update(good=good * VDD, bad=bad * VDD)
        return "".join(f"{name:<20}=  {value:.6e}\n" for name, value in values.items())
    return printed


@pytest.fixture(scope="module")
def signoff(tmp_path_factory):
    """A bench folder as signoff leaves it, with a Liberty file of made-up figures in lib/."""
    folder = tmp_path_factory.mktemp("signoff")
    library = folder / "lib" / f"quflat_{CORNER['name']}.lib"
    library.parent.mkdir()
    library.write_text(liberty.library_text({cell: filled(cell) for cell in ("sabl_and2", "spgal_and2")},
                                            CORNER["name"], CORNER))
    environment = {"SIGNOFF_DIR": str(folder / "runs"), "SIGNOFF_HEADER": str(folder / "header.sp"),
                   "SIGNOFF_NETLIST": str(folder / "cell.spice"), "SIGNOFF_CORNER": CORNER["name"],
                   "SIGNOFF_VDD": "1.08"}
    return environment, folder


def run_bench(signoff, name, printed):
    environment, folder = signoff
    stub = Ngspice(printed)
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(folder)
        patch.setattr(spice, "run", stub)
        figures = bench.BENCHES[name](environment, BENCH_CELLS[name])
    return figures, stub.decks


@pytest.fixture(scope="module")
def benches(signoff, tmp_path_factory):
    return lazily(lambda name, _: run_bench(signoff, name, judged(SETUP, HOLD))[1], tmp_path_factory)


def offsets(deck):
    """Both ends of a bisection and its first offset, or None for a deck without one."""
    if ".param offset" not in deck.text:
        return [None]
    low, high, start, _ = bisection(deck)
    return [low, high, start]


def bisection(deck):
    """Range and first offset of a bisection, and the lines that move its bounds after a run."""
    lines = [line.strip() for line in deck.controls()]

    def value(prefix):
        return float(next(line for line in lines if line.startswith(prefix)).split()[-1])

    # the last such line is the loop's, after those of the two ends
    branch = len(lines) - 1 - lines[::-1].index("if $passed = 1")
    return value("let low ="), value("let high ="), value("alterparam offset ="), lines[branch + 1:branch + 4]


# characteriser arcs
def arc_ramps(kind, arc, slew, edge="rise"):
    """Ramps of every PWL source of an arc's deck, in ns. A straight ramp over T passes 20% to 80% in 0.6 T."""
    full = slew / 0.6
    if kind in ("clock", "data"):
        return sabl_ramps(kind, slew, arc.related)
    if kind == "edge":
        # DIS falls over 1 ns from 1 ns, and PC starts 2 ns later, as in the four-phase clock
        return {"DIS": expect((1.5, 0.6, False)), "PC": expect((4 + full / 2, slew, True))}
    if kind == "clear":
        # DIS empties the cell from 1 to 1.5 ns, PC ramps over 20 ns from 2 ns, DIS rises 2 ns after PC is low
        return {"DIS": expect((1.25, 0.3, False), (64 + full / 2, slew, True)),
                "PC": expect((12, 12, True), (52, 12, False))}
    # CLK rises at 1 and 5 ns and falls at 3 ns, and the data changes at 3 ns with the middle table slew.
    # D rises where the second edge raises the output.
    middle = 0.08 / 0.6
    rises = (arc.output == "Q") == (edge == "rise")
    return {"CLK": expect((1 + full / 2, slew, True), (3 + full / 2, slew, False), (5 + full / 2, slew, True)),
            "D": expect((3 + middle / 2, 0.08, rises)), "D_N": expect((3 + middle / 2, 0.08, not rises))}


def sabl_ramps(kind, slew, related=None):
    """The ramps of a SABL clock or data arc's deck, started as at 12.5 MHz: CLK falls at 0.5 ns and rises
    40 ns later, and a data arc's rail falls 0.2 ns after CLK begins to fall and rises 1.5 ns after CLK
    begins to rise."""
    full = slew / 0.6
    if kind == "clock":
        return {"CLK": expect((0.5 + full / 2, slew, False), (RISE + full / 2, slew, True),
                              (RISE + full + 4 + full / 2, slew, False))}
    short = 0.02 / 0.6
    return {"CLK": expect((0.5 + short / 2, 0.02, False), (RISE + short / 2, 0.02, True),
                          (RISE + short + 8 + short / 2, 0.02, False)),
            related: expect((0.7 + full / 2, slew, False), (RISE + 1.5 + full / 2, slew, True))}


def check_ramps(deck, expected, skipped=()):
    for net, value in deck.sources.items():
        if net in skipped:
            continue
        if expected.get(net) is None:
            assert not value.startswith("PWL"), f"{net} in {deck.folder} is not held"
            continue
        found = ramps(wave(value))
        assert [ramp.rising for ramp in found] == [ramp.rising for ramp in expected[net]], f"{net} in {deck.folder}"
        assert flat(found) == pytest.approx(flat(expected[net]), abs=LOOSE), f"{net} in {deck.folder}"


@pytest.mark.parametrize("kind", ARC_CELLS)
def test_arc_ramps_have_the_table_slew_at_their_edge_times(arcs, kind):
    for run in arcs(kind):
        # saff's point runs its rising output first, then its falling one
        for deck, edge in zip(run.decks, ("rise", "fall")):
            check_ramps(deck, arc_ramps(kind, run.arc, ch.TEMPLATES[kind][run.slew], edge))


@pytest.mark.parametrize("kind", ARC_CELLS)
def test_arc_results_match_the_stand_in_cell(arcs, kind):
    # its outputs are the input ramps moved by DELAY, so every delay is DELAY and every transition the input slew
    for run in arcs(kind):
        slew = ch.TEMPLATES[kind][run.slew] * NS
        expected = {"cell_rise": DELAY, "rise_transition": slew}
        if kind == "clock":
            expected.update(cell_fall=DELAY, fall_transition=slew)
        if kind == "clear":
            expected = {"cell_fall": DELAY, "fall_transition": slew, "residual": RESIDUAL * VDD}
        if kind == "flop":
            # saff's outputs ramp over FLOP_RAMP from DELAY after CLK crosses 50%
            expected = dict.fromkeys(("cell_rise", "cell_fall"), DELAY + FLOP_RAMP / 2)
            expected.update(dict.fromkeys(("rise_transition", "fall_transition"), 0.6 * FLOP_RAMP))
        assert run.result == pytest.approx(expected, abs=LOOSE), run.decks[0].folder


def transient(deck):
    """Step and stop time of a deck's .tran line, and whether the step is also the largest one."""
    step, stop, rest = re.search(r"^\.tran (\S+)p (\S+)n(.*)$", deck.text, re.M).groups()
    return float(step), float(stop), rest == f" 0 {step}p"


@pytest.mark.parametrize("kind", ARC_CELLS)
def test_arc_runs_step_finely_and_end_after_the_last_edge(arcs, kind):
    for run in arcs(kind):
        full = ch.TEMPLATES[kind][run.slew] / 0.6
        # the end of the last input ramp, and the time allowed after it
        stop = {"clock": RISE + full + 4 + full + 1.5, "data": RISE + 1.5 + full + 2, "edge": 4 + full + 1,
                "clear": 64 + full + 3, "flop": 5 + full + 2}[kind]
        step = {"clock": 10, "data": 10, "edge": 20, "clear": 20, "flop": 5}[kind]
        for deck in run.decks:
            assert transient(deck) == (step, pytest.approx(stop, abs=1e-4), True), deck.folder


@pytest.mark.parametrize("kind", ARC_CELLS)
def test_only_the_measured_output_carries_the_table_load(arcs, kind):
    for run in arcs(kind):
        for deck in run.decks:
            assert deck.loads == pytest.approx({run.arc.output: FEMTOFARADS[run.load]}), deck.folder


def test_capacitance_ramps_one_pin_and_reads_its_charge(capacitances):
    results, decks = capacitances
    timing = ch.spgal_and2()
    assert results == pytest.approx(dict.fromkeys(timing.inputs, CAPACITANCE * 1e12))
    for pin, deck in zip(timing.inputs, decks):
        check_ramps(deck, {pin: expect((1 + 0.08 / 0.6 / 2, 0.08, True))})
        # A, B, DIS and PC low, A_N and B_N high
        expected = {"A": 0.0, "A_N": VDD, "B": 0.0, "B_N": VDD, "DIS": 0.0, "PC": 0.0, "VDD": VDD, "VSS": 0.0}
        del expected[pin]
        held = {net: wave(value)[0][1] for net, value in deck.sources.items() if net != pin}
        assert held == pytest.approx(expected), deck.folder
        assert transient(deck) == (5, pytest.approx(1 + 0.08 / 0.6 + 2, abs=1e-4), True), deck.folder
        # no table load here, so each output carries the smallest one
        assert deck.loads == pytest.approx({"Y": FEMTOFARADS[0], "Y_N": FEMTOFARADS[0]}), deck.folder


def test_flop_capacitance_holds_the_other_rail_opposite(tmp_path, monkeypatch):
    stub = Ngspice()
    monkeypatch.setattr(spice, "run", stub)
    timing = ch.saff()
    for pin in timing.inputs:
        ch._capacitance(timing, pin, CORNER, tmp_path / "cell.spice", tmp_path / f"cap_{pin}")
    held = [{net: wave(value)[0][1] for net, value in deck.sources.items() if net not in (pin, "VDD", "VSS")}
            for pin, deck in zip(timing.inputs, stub.decks)]
    assert held == [{"D_N": VDD, "CLK": 0.0}, {"D": 0.0, "CLK": 0.0}, {"D": 0.0, "D_N": VDD}]


def test_dis_has_fallen_two_nanoseconds_before_the_pc_arcs(arcs, benches):
    decks = [deck for run in arcs("edge") for deck in run.decks] + benches("pc_arcs")
    for deck in decks:
        dis, pc = deck.wave("DIS"), deck.wave("PC")
        start = first_rise(pc).start
        assert dis[0][1] == pytest.approx(VDD), deck.folder
        assert dis[-1][1] == 0.0 and start - dis[-1][0] == pytest.approx(2 * NS, abs=LOOSE), deck.folder


def test_runs_from_empty_outputs_start_with_dis_high(arcs, bisections, benches):
    decks = [deck for run in arcs("clear") for deck in run.decks]
    decks += [deck for _, _, found in bisections("spgal_and2") for deck in found]
    decks += benches("discharge") + benches("constraints")
    for deck in decks:
        discharge = deck.wave("DIS")
        pc = first_rise(deck.wave("PC"))
        assert discharge[0] == (0.0, pytest.approx(VDD)), deck.folder
        assert level(discharge, pc.start) == 0.0, deck.folder


def characteriser_decks(arcs, bisections, capacitances):
    decks = [deck for kind in ARC_CELLS for run in arcs(kind) for deck in run.decks]
    decks += [deck for cell in ("spgal_and2", "saff") for _, _, found in bisections(cell) for deck in found]
    return decks + capacitances[1]


def test_characteriser_decks_are_set_for_the_corner(arcs, bisections, capacitances, kit):
    for deck in characteriser_decks(arcs, bisections, capacitances):
        lines = deck.text.splitlines()
        assert lines[1] == f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss", deck.folder
        assert lines[2].startswith(".include /") and lines[2].endswith("/cell.spice"), deck.folder
        assert lines[3:6] == [".temp 125", "VVDD VDD 0 1.08", "VVSS VSS 0 0"], deck.folder


def test_characteriser_pwl_times_never_fall(arcs, bisections, capacitances):
    for deck in characteriser_decks(arcs, bisections, capacitances):
        for offset in offsets(deck):
            for net in deck.sources:
                assert never_fall(deck.wave(net, offset)), f"{net} in {deck.folder} at offset {offset}"


def test_bench_pwl_times_never_fall(benches):
    for name in BENCH_CELLS:
        for deck in benches(name):
            for net in deck.sources:
                assert never_fall(deck.wave(net)), f"{net} in {deck.folder}"


def test_every_source_swings_between_the_rails(arcs, bisections, capacitances, benches):
    decks = characteriser_decks(arcs, bisections, capacitances)
    decks += [deck for name in BENCH_CELLS for deck in benches(name)]
    for deck in decks:
        for offset in offsets(deck):
            for net in deck.sources:
                levels = {round(value, 4) for _, value in deck.wave(net, offset)}
                assert levels <= {0.0, VDD}, f"{net} in {deck.folder} at {sorted(levels)} V"


def test_paths_stimulus_times_rise_strictly():
    sources, _, _ = paths.stimulus(VDD)
    assert set(sources) == {"A", "A_N", "B", "B_N", "PC", "DIS"}
    for net, value in sources.items():
        times = [time for time, _ in wave(value)]
        assert times[0] == 0.0, net
        assert all(later > earlier for earlier, later in zip(times, times[1:])), net


# benches
def bench_ramps(name, deck):
    if name == "asymmetry":
        return sabl_ramps("clock", 0.08)
    if name == "data_arcs":
        return sabl_ramps("data", 0.08, deck.title.split()[1])
    if name == "cycle_arcs":
        # the inputs of these starts have a test of their own
        return {"CLK": sabl_ramps("data" if deck.title.split()[1] != "clock" else "clock", 0.08, "A")["CLK"]}
    if name == "pc_arcs":
        return {"DIS": expect((1.5, 0.6, False)), "PC": expect((14, 12, True))}
    if name == "discharge":
        # DIS rises over 1 ns (0.6 ns from 20% to 80%) 2 ns after the PC cycle ends at 62 ns
        return {"DIS": expect((1.25, 0.3, False), (64.5, 0.6, True)), "PC": expect((12, 12, True), (52, 12, False))}
    return {"DIS": expect((1.25, 0.3, False)), "PC": expect((12, 12, True))}


@pytest.mark.parametrize("name", BENCH_CELLS)
def test_bench_ramps_have_the_middle_slew_at_their_edge_times(benches, name):
    decks = benches(name)
    assert decks
    # PC rises over 20 ns from 4 ns in pc_arcs, and DIS rises over 1 ns from 64 ns in discharge
    middle = 0.08 / 0.6
    for deck in decks:
        stop = {"asymmetry": RISE + middle + 1.5, "data_arcs": RISE + 1.5 + middle + 2, "pc_arcs": 25, "discharge": 68,
                "constraints": 42}.get(name)
        if name == "cycle_arcs":
            stop = RISE + middle + 4 + middle + 1.5 if deck.title.split()[1] == "clock" else RISE + 1.5 + middle + 2
        step = 10 if name in ("asymmetry", "data_arcs", "cycle_arcs") else 20
        assert transient(deck) == (step, pytest.approx(stop), True), deck.folder
        skipped = ()
        if name == "constraints":
            # the data rail of a constraint trial has a test of its own
            skipped = deck.title.split()[1:2]
        if name == "cycle_arcs":
            skipped = [pin for pin in deck.sources if pin not in ("CLK", "VDD", "VSS")]
        check_ramps(deck, bench_ramps(name, deck), skipped=skipped)


def bench_output(name, deck):
    words = deck.title.split()
    if name == "data_arcs":
        return words[3]
    if name == "cycle_arcs":
        return cycle_key(words[2])[1]
    if name == "constraints":
        return "Y_N" if words[1].endswith("_N") else "Y"
    return raised(words[-1][:2])


@pytest.mark.parametrize("name", BENCH_CELLS)
def test_bench_loads_only_the_measured_output(benches, name):
    for deck in benches(name):
        column = int(deck.title[-1]) if name == "pc_arcs" else 1
        assert deck.loads == pytest.approx({bench_output(name, deck): FEMTOFARADS[column]}), deck.folder
    if name == "pc_arcs":
        # each state at the middle load and the largest
        assert sorted(deck.title[-4:] for deck in benches(name)) == ["00_1", "00_2", "01_1", "01_2", "10_1", "10_2",
                                                                     "11_1", "11_2"]


def test_bench_measures_use_the_corner_thresholds(benches):
    # 10, 20, 50 and 80% of 1.08 V are 0.108, 0.216, 0.54 and 0.864 V
    for deck in benches("asymmetry"):
        assert deck.measures("delay") == [f"trig v(CLK) val=0.54 td={RISE:g}n rise=1 targ v(Y_N) val=0.54 td={RISE:g}n rise=1"]
    for deck in benches("data_arcs"):
        related, output = deck.title.split()[1::2]
        assert deck.measures("delay") == [f"trig v({related}) val=0.54 td={RISE + 1.5:g}n rise=1 "
                                          f"targ v({output}) val=0.54 td={RISE + 1.5:g}n rise=1"]
    middle = 0.08 / 0.6
    for deck in benches("cycle_arcs"):
        related, output, _ = cycle_key(deck.title.split()[2])
        at = RISE if related == "CLK" else RISE + 1.5
        stop = RISE + middle + 4 + middle + 1.5 if related == "CLK" else RISE + 1.5 + middle + 2
        assert deck.measures("delay") == [f"trig v({related}) val=0.54 td={at:g}n rise=1 "
                                          f"targ v({output}) val=0.54 td={at:g}n rise=1"], deck.folder
        assert deck.measures("other") == [f"max v({other(output)}) from={at:g}n to={written(stop)}"], deck.folder
        if related == "CLK":
            fall = written(RISE + middle + 4)
            assert deck.measures("fall") == [f"trig v(CLK) val=0.54 td={fall} fall=1 "
                                             f"targ v({output}) val=0.54 td={fall} fall=1"], deck.folder
    for deck in benches("pc_arcs"):
        output = bench_output("pc_arcs", deck)
        assert deck.measures("delay") == [f"trig v(PC) val=0.54 rise=1 targ v({output}) val=0.54 rise=1"]
        assert deck.measures("transition") == [f"trig v({output}) val=0.216 rise=1 targ v({output}) val=0.864 rise=1"]
    for deck in benches("discharge"):
        output = bench_output("discharge", deck)
        assert deck.measures("residual") == [f"find v({output}) at=64n"]
        assert deck.measures("edge") == ["when v(DIS)=0.54 rise=1 td=63n"]
        assert deck.measures("cleared") == [f"when v({output})=0.108 fall=1 td=64n"]
        assert deck.measures("halfway") == [f"when v({output})=$&half fall=1 td=64n"]
    for deck in benches("constraints"):
        # the end of the hold quarter, 0.5 ns before PC begins to fall at 42 ns
        output = bench_output("constraints", deck)
        assert deck.measures("good") == [f"find v({output}) at=41.5n"]
        assert deck.measures("bad") == [f"max v({other(output)}) from=2n to=41.5n"]


def written(time):
    """A time in ns as a deck writes it to 0.1 ps and normal() reads it back."""
    return f"{float(f'{time:.4f}'):g}n"


def cycle_key(key):
    """(related pin, output, the rest) of a cycle_arcs run's key, such as CLK_Y_N_01 or A_N_Y_B1."""
    related, output, rest = re.fullmatch(r"(CLK|[A-C](?:_N)?)_(Y(?:_N)?)_(\w+)", key).groups()
    return related, output, rest


def test_asymmetry_is_state_01_against_state_10(signoff):
    def printed(deck):
        return {"sabl_and2 state 01": "delay = 4.8e-10\n", "sabl_and2 state 10": "delay = 3.8e-10\n"}[deck.title]

    figures, _ = run_bench(signoff, "asymmetry", printed)
    # 480 ps against 380 ps is 100 ps, 20.8% of the slower state 01
    assert figures == pytest.approx({"delay_01_ps": 480, "delay_10_ps": 380, "difference_ps": 100,
                                     "difference_pct": 100 / 4.8})


def test_bench_constraint_trials_sit_either_side_of_the_liberty_figures(benches):
    # PC is at 50% at 12 ns, the data edge is centred on the trial: setup 0.2 ns safe and 0.3 ns past, then hold alike
    middles = [12 - SETUP - 0.2, 12 - SETUP + 0.3, 12 + HOLD + 0.2, 12 + HOLD - 0.3]
    decks = benches("constraints")
    assert len(decks) == 4 * len(middles)
    for deck in decks:
        # each run's folder names the pin, the state's place in the cell's constraint list and the trial
        pin, _, number = deck.folder.name.rsplit("_", 2)
        data = ramps(deck.wave(pin))
        senses = [True] if int(number) < 2 else [True, False]
        assert [ramp.rising for ramp in data] == senses, deck.folder
        assert data[-1].middle == pytest.approx(middles[int(number)] * NS, abs=LOOSE), deck.folder


def test_bench_constraint_trials_agree_with_the_liberty(signoff):
    figures, _ = run_bench(signoff, "constraints", judged(SETUP, HOLD))
    assert figures == {"trials_against_liberty": 0}

    # a cell that needs 0.5 ns more than the Liberty says fails the safe trial of each of its four pins
    figures, _ = run_bench(signoff, "constraints", judged(SETUP + 0.5, HOLD))
    assert figures == {"trials_against_liberty": 4}
    figures, _ = run_bench(signoff, "constraints", judged(SETUP, HOLD + 0.5))
    assert figures == {"trials_against_liberty": 4}


# SPGAL setup and hold
def test_spgal_bisection_measures_and_pass_conditions(bisections):
    # 90% and 10% of 1.08 V are 0.972 and 0.108 V
    runs = bisections("spgal_and2")
    assert [pin for pin, _, _ in runs] == ["A", "A_N", "B", "B_N"]
    for pin, _, decks in runs:
        output = "Y_N" if pin.endswith("_N") else "Y"
        assert [deck.folder.name for deck in decks] == ["setup", "hold"]
        for deck in decks:
            lines = [line.strip() for line in deck.controls()]
            assert deck.measures("good") == [f"find v({output}) at=41.5n"], deck.folder
            assert deck.measures("bad") == [f"max v({other(output)}) from=2n to=41.5n"], deck.folder
            # both ends and every halving judge a run by the one pass condition
            assert lines.count("if good > 0.972 and bad < 0.108") == 2 + 1, deck.folder
            assert "if $passed = 0" in lines and lines.count("if $passed = 1") == 2, deck.folder
            assert deck.loads == pytest.approx({output: 4.0}), deck.folder
            assert transient(deck) == (20, pytest.approx(42), True), deck.folder


def spgal_data(deck, offset):
    pin = deck.folder.parent.name.removeprefix("constraint_")
    return ramps(deck.wave(pin, offset))


def test_spgal_data_edge_follows_the_offset_after_pc(bisections):
    for _, _, decks in bisections("spgal_and2"):
        for deck in decks:
            pc = first_rise(deck.wave("PC", 0.0))
            assert pc.middle == pytest.approx(12 * NS, abs=LOOSE)
            for offset in (-1.0, 0.0, 1.5):
                data = spgal_data(deck, offset)
                # setup: the rail rises once; hold: it rises at 0.5 ns and falls back late
                senses = [True] if deck.folder.name == "setup" else [True, False]
                assert [ramp.rising for ramp in data] == senses, deck.folder
                assert data[-1].middle == pytest.approx(pc.middle + offset * NS, abs=LOOSE), deck.folder


def test_spgal_data_edge_is_at_the_offset_by_its_50_percent_point(bisections):
    # Liberty reads setup and hold between 50% points, as the saff search places its data
    for _, _, decks in bisections("spgal_and2"):
        for deck in decks:
            pc = first_rise(deck.wave("PC", 0.0))
            data = spgal_data(deck, 1.0)
            assert data[-1].middle == pytest.approx(pc.middle + 1.0 * NS, abs=5e-12), deck.folder


def test_spgal_bisection_starts_on_and_keeps_the_passing_bound(bisections):
    for _, _, decks in bisections("spgal_and2"):
        for deck in decks:
            low, high, start, moved = bisection(deck)
            at_low, at_high = (spgal_data(deck, offset)[-1].middle for offset in (low, high))
            # setup passes with the data early, hold with the data late
            early = "low" if at_low < at_high else "high"
            passing = early if deck.folder.name == "setup" else other_bound(early)
            assert start == {"low": low, "high": high}[passing], deck.folder
            assert moved == [f"let {passing} = middle", "else", f"let {other_bound(passing)} = middle"], deck.folder


def other_bound(bound):
    return "high" if bound == "low" else "low"


def test_spgal_boundary_becomes_setup_and_hold_in_ns(bisections):
    # setup is minus the passing low bound of "boundary -0.75 -0.6875", hold the passing high bound of
    # "boundary 0.25 0.3125"
    for pin, found, _ in bisections("spgal_and2"):
        assert found == pytest.approx({"setup": 0.75, "hold": 0.3125}), pin


# saff setup and hold
# the output that a passing run leaves high
SAFF_GOOD = {("D", "setup_rise"): "Q", ("D", "setup_fall"): "Q_N", ("D", "hold_rise"): "Q_N",
             ("D", "hold_fall"): "Q", ("D_N", "setup_rise"): "Q_N", ("D_N", "setup_fall"): "Q",
             ("D_N", "hold_rise"): "Q", ("D_N", "hold_fall"): "Q_N"}
SAFF_EDGE = (5 + 0.05 / 0.6 / 2) * NS      # the measured CLK rise at 50%, with a 0.05 ns slew


def test_saff_bisection_measures_and_pass_conditions(bisections):
    runs = bisections("saff")
    assert [pin for pin, _, _ in runs] == ["D", "D_N"]
    for pin, _, decks in runs:
        assert [deck.folder.name for deck in decks] == ["setup_rise", "setup_fall", "hold_rise", "hold_fall"]
        for deck in decks:
            good = SAFF_GOOD[(pin, deck.folder.name)]
            lines = [line.strip() for line in deck.controls()]
            # both outputs are checked 2 ns after the edge at 5 ns
            assert deck.measures("good") == [f"find v({good}) at=7n"], deck.folder
            assert deck.measures("bad") == [f"find v({other(good)}) at=7n"], deck.folder
            assert deck.measures("delay") == [f"trig v(CLK) val=0.54 rise=2 targ v({good}) val=0.54 rise=1 td=5n"]
            assert "if good < 0.972 or bad > 0.108" in lines, deck.folder
            assert "if good > 0.972 and bad < 0.108 and delay <= $limit" in lines, deck.folder
            assert "let limit = delay * 1.1" in lines, deck.folder
            assert deck.loads == pytest.approx({"Q": 4.0, "Q_N": 4.0}), deck.folder
            assert transient(deck) == (5, pytest.approx(7.2), True), deck.folder


def test_saff_data_edge_is_placed_by_the_offset_either_side_of_clk(bisections):
    for pin, _, decks in bisections("saff"):
        for deck in decks:
            kind, direction = deck.folder.name.split("_")
            low, high, start, _ = bisection(deck)
            for offset in (low, 0.25, high):
                data = ramps(deck.wave(pin, offset))
                clock = ramps(deck.wave("CLK"))
                assert [ramp.middle for ramp in clock if ramp.rising][-1] == pytest.approx(SAFF_EDGE, abs=LOOSE)
                assert [ramp.slew for ramp in clock + data] == pytest.approx([0.05 * NS] * (len(clock) + len(data)))
                assert data[-1].rising == (direction == "rise"), deck.folder
                sign = -1 if kind == "setup" else 1
                assert data[-1].middle == pytest.approx(SAFF_EDGE + sign * offset * NS, abs=LOOSE), deck.folder
                complement = [number for time, value in deck.wave("D", offset) for number in (time, VDD - value)]
                assert [number for point in deck.wave("D_N", offset) for number in point] == pytest.approx(complement)
            # with the passing offset the data stores the other level from the one at the first edge
            data = deck.wave("D", start)
            first = next(ramp for ramp in ramps(deck.wave("CLK")) if ramp.rising).middle
            assert level(data, first) == pytest.approx(VDD - level(data, SAFF_EDGE))
            high_output = "Q" if level(data, SAFF_EDGE) > VDD / 2 else "Q_N"
            assert high_output == SAFF_GOOD[(pin, deck.folder.name)], deck.folder


def test_saff_bisection_starts_on_and_keeps_the_passing_bound(bisections):
    for pin, _, decks in bisections("saff"):
        for deck in decks:
            low, high, start, moved = bisection(deck)
            at_low, at_high = (ramps(deck.wave(pin, offset))[-1].middle for offset in (low, high))
            early = "low" if at_low < at_high else "high"
            passing = early if deck.folder.name.startswith("setup") else other_bound(early)
            assert start == {"low": low, "high": high}[passing], deck.folder
            assert moved == [f"let {passing} = middle", "else", f"let {other_bound(passing)} = middle"], deck.folder


def test_saff_boundary_becomes_setup_and_hold_in_seconds(bisections):
    # the passing high bound of each echo, in ns, taken to s
    expected = {"setup_rise": 0.5625e-9, "setup_fall": 0.6875e-9, "hold_rise": 0.1875e-9, "hold_fall": 0.3125e-9}
    for pin, found, _ in bisections("saff"):
        assert found == pytest.approx(expected, abs=1e-15), pin


@pytest.mark.parametrize("state, name", [({"A": 0, "A_N": 1, "B": 1, "B_N": 0}, "01"), ({"A": 1, "A_N": 0}, "1")])
def test_a_bench_names_a_state_by_its_true_rails(state, name):
    assert bench.state_name(state) == name


@pytest.mark.parametrize("cell, library", [("spgal_and2", "quflat"), ("spgal_xor2", "quflat_next")])
def test_a_bench_reads_the_liberty_file_of_its_cells_library(cell, library):
    assert liberty.path_of(cell, "slow_1p08V_125C") == Path(f"lib/{library}_slow_1p08V_125C.lib")


# the starts of cycle_arcs
def pairs_at(levels, time):
    """The level of each rail at `time` from the sources of a start, in V."""
    return {pin: level(wave(value) if isinstance(value, str) else [(0.0, value * VDD)], time * NS)
            for pin, value in levels.items() if pin != "CLK"}


@pytest.mark.parametrize("cell", ["sabl_and2", "sabl_xor3"])
def test_cycle_starts_begin_legal_and_reach_the_arc_state(cell):
    timing = ch.CELLS[cell]()
    for arc in (arc for arc in timing.arcs if arc.kind in ("clock", "data")):
        starts = bench.cycle_starts(timing, arc, 0.08, VDD)
        assert [name for name, _, _ in starts] == (["clock"] if arc.kind == "clock" else ["settled", "upstream"])
        for name, levels, start in starts:
            assert start == pytest.approx(RISE if arc.kind == "clock" else RISE + 1.5), (arc, name)
            before, during = pairs_at(levels, 0.0), pairs_at(levels, start + 1)
            # one rail of each pair high in the evaluation before, and the arc's state once its rail has risen
            for pair in {pin.removesuffix("_N") for pin in before}:
                assert sorted((before[pair], before[pair + "_N"])) == [0.0, VDD], (arc, name, pair)
            assert during == pytest.approx({**{pin: level * VDD for pin, level in arc.state.items()},
                                            **({arc.related: VDD} if arc.kind == "data" else {})}), (arc, name)
            # every pair is empty or settled while CLK rises; before that the previous data has left by 0.7 ns
            precharge = pairs_at(levels, 1.0)
            if name == "clock" or name == "settled":
                for pin, level in arc.state.items():
                    if pin.removesuffix("_N") != arc.related.removesuffix("_N"):
                        assert precharge[pin] == level * VDD, (arc, name, pin)
                        if level:
                            assert first_rise(wave(levels[pin])).middle == pytest.approx((0.7 + 0.08 / 1.2) * NS)
            else:
                assert all(value == 0.0 for value in precharge.values()), (arc, name)
                for pin, level in arc.state.items():
                    if level:
                        assert first_rise(wave(levels[pin])).middle == pytest.approx((RISE + 0.5 + 0.08 / 1.2) * NS)
            if arc.kind == "data":
                assert precharge[arc.related] == 0.0
                assert first_rise(wave(levels[arc.related])).middle == pytest.approx((RISE + 1.5 + 0.08 / 1.2) * NS)


def cycle_printed(delay=1e-10, other_share=0.05, failed=()):
    """ngspice's printout for cycle_arcs: every delay `delay`, the other output at `other_share` of VDD, and
    the runs whose key is in `failed` without a rising output."""
    def printed(deck):
        key = deck.title.split()[2]
        if key in failed:
            lines = [f" meas tran delay {deck.measures('delay')[0]} failed!"]
        else:
            lines = [f"delay = {delay:.6e}"]
        if deck.measures("fall"):
            lines.append(f"fall = {delay:.6e}")
        lines.append(f"other = {other_share * VDD:.6e}")
        return "\n".join(lines) + "\n"
    return printed


def test_cycle_arcs_against_liberty_per_start(signoff):
    # every table in the Liberty file is 1 ns, so a 1 ns cell keeps the whole 5%
    figures, decks = run_bench(signoff, "cycle_arcs", cycle_printed(1e-9))
    # four clock states, and four data arcs each from two starts
    assert len(decks) == 4 + 2 * 4
    assert figures["wrong_rail"] == 0
    for start in ("clock", "settled", "upstream"):
        assert figures[f"{start}_margin_ps"] == pytest.approx(50), start
    assert figures["clock_CLK_Y_N_01_rise_ps"] == pytest.approx(1000)
    assert figures["upstream_A_N_Y_N_B1_rise_ps"] == pytest.approx(1000)
    # just past 5% fails, just inside passes
    figures, _ = run_bench(signoff, "cycle_arcs", cycle_printed(1.0527e-9))
    assert figures["settled_margin_ps"] < 0 < run_bench(signoff, "cycle_arcs", cycle_printed(1.0523e-9))[0]["settled_margin_ps"]


def test_cycle_arcs_count_a_run_that_resolves_late_or_to_the_wrong_rail(signoff):
    # the other output just below VDD/2 is still a resolved run, just above it is not
    figures, _ = run_bench(signoff, "cycle_arcs", cycle_printed(1e-9, other_share=0.49))
    assert figures["wrong_rail"] == 0
    figures, _ = run_bench(signoff, "cycle_arcs", cycle_printed(1e-9, other_share=0.51))
    assert figures["wrong_rail"] == 12
    assert all(figures[f"{start}_margin_ps"] < -1000 for start in ("clock", "settled", "upstream"))

    # an output that never rises counts as the whole run, only in its own start
    figures, _ = run_bench(signoff, "cycle_arcs", cycle_printed(1e-9, failed=("B_Y_A1",)))
    assert figures["wrong_rail"] == 2
    assert figures["settled_B_Y_A1_rise_ps"] == pytest.approx((2 + 0.08 / 0.6) * 1000, abs=0.1)
    assert figures["clock_margin_ps"] == pytest.approx(50)
    assert figures["settled_margin_ps"] < -1000 and figures["upstream_margin_ps"] < -1000
