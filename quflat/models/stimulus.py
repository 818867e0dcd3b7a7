"""Stimulus and deck of the cell study's runs, shared with the balance bench."""

from dataclasses import dataclass, field

from . import characterise as ch
from . import clock


class StimulusError(RuntimeError):
    pass


LOAD = 0.004                       # pF on each output in every comparison between cells
RELTOL = 1e-6                      # at 1e-5 SABL energies move 0.3% against the floor run, over a tenth of their NED
# Largest time step of the normal run and of the floor run. ngspice takes the .tran step as its largest
# step, so it sets the run time. The kit cells' sharp supply spikes need the short steps for the
# trapezoid of quflat.study.spread to agree with the integrator.
STEPS_PS = {"cell": (100, 20), "kit": (20, 10)}
EDGE = 0.1                         # ns, input and CLK edges of the runs on VDD
LAUNCH = 10.0                      # ns after CLK falls, when the inputs of a run on VDD change

# kit cells that stand for plain CMOS, with the net that each output drives
KIT = {"kit_and2": [("sg13g2_and2_1", "Y"), ("sg13g2_nand2_1", "Y_N")], "kit_xor2": [("sg13g2_xor2_1", "Y")]}
ADIABATIC = ["spgal_and2", "cpo_spgal_and2", "spgal_xor2", "cpo_spgal_xor2", "dr_buf"]
SABL = ["sabl_and2", "sabl_xor2", "sabl_xor3"]
SUBJECTS = ADIABATIC + SABL + ["saff"] + list(KIT)
BALANCED = ADIABATIC + SABL + ["saff"]    # whose study bench also gives the rail-pair balance


def de_bruijn(symbols):
    """An order in which every ordered pair of symbols follows once; the first symbol settles."""
    count = len(symbols)
    sequence, digits = [], [0] * (2 * count)

    def extend(t, p):
        if t > 2:
            if 2 % p == 0:
                sequence.extend(digits[1:p + 1])
            return
        digits[t] = digits[t - p]
        extend(t + 1, p)
        for digit in range(digits[t - p] + 1, count):
            digits[t] = digit
            extend(t + 1, t)

    extend(1, 1)
    order = [symbols[index] for index in sequence]
    return order + [order[0]]


@dataclass
class Run:
    subject: str
    order: list                    # state names, the first one settles
    sources: dict                  # net -> source value
    supplies: dict                 # name -> (net, source) whose energy makes the figures
    extra: dict                    # DIS or CLK, printed apart
    instances: list                # netlist lines of the cells and loads
    windows: list                  # (start, end) in ns of each transition
    delays: list = field(default_factory=list)   # (trigger net, level share, target net, start) per transition
    stop: float = 0.0
    probes: list = field(default_factory=list)   # wave columns after the supplies', such as i(va)


def subject_states(subject):
    """The input states of a subject: its timing description's, and the two-input ones for the kit's cells."""
    return ch.STATES if subject in KIT else ch.CELLS[subject]().states


def _rising(subject, state):
    timing = ch.CELLS[subject]()
    for arc in timing.arcs:
        if arc.kind in ("edge", "clock") and arc.state == state:
            return arc.output
    raise StimulusError(f"{subject} has no arc that raises an output in {state}")


def _ports(subject):
    return ch.CELLS[subject]().ports


def _instance(name, subject, nets):
    return f"{name} {' '.join(nets.get(port, port) for port in _ports(subject))} {subject}"


def adiabatic(subject, vdd, context=False, dis_edge=clock.DIS_EDGE):
    """The cell on PC1, its inputs as phase-0 trapezoids and DIS1 in the idle quarter. In context its
    outputs drive the A pair of a second copy on PC2, whose B pair, where it has one, holds B=1 from phase 1."""
    states = subject_states(subject)
    order = de_bruijn(list(states))
    cycles = len(order)
    pins = list(next(iter(states.values())))
    sources = {pin: clock.pwl(clock.power_clock_points(0), [states[name][pin] * vdd for name in order])
               for pin in pins}
    sources["PC1"] = clock.pwl(clock.power_clock_points(1), [vdd] * cycles)
    sources["DIS1"] = clock.pwl(clock.discharge_points(1, dis_edge), [vdd] * (cycles + 1))
    sources["VDD"], sources["VSS"] = f"{vdd}", "0"
    instances = [_instance("XDUT", subject, {"PC": "PC1", "DIS": "DIS1"})]
    if context:
        sources["PC2"] = clock.pwl(clock.power_clock_points(2), [vdd] * cycles)
        sources["DIS2"] = clock.pwl(clock.discharge_points(2, dis_edge), [vdd] * (cycles + 1))
        receiver = {"A": "Y", "A_N": "Y_N", "Y": "RY", "Y_N": "RY_N", "PC": "PC2", "DIS": "DIS2"}
        if "B" in pins:
            sources["RB"] = clock.pwl(clock.power_clock_points(1), [vdd] * cycles)
            sources["RB_N"] = "0"
            receiver.update(B="RB", B_N="RB_N")
        instances.append(_instance("XRCV", subject, receiver))
        instances += [f"CRY RY 0 {LOAD}p", f"CRY_N RY_N 0 {LOAD}p"]
    else:
        instances += [f"CY Y 0 {LOAD}p", f"CY_N Y_N 0 {LOAD}p"]
    start = clock.power_clock(1)["rise"][0]
    windows = [(start + cycle * clock.PERIOD, start + (cycle + 1) * clock.PERIOD) for cycle in range(1, len(order))]
    delays = [("PC1", 0.5, _rising(subject, states[name]), begin) for name, (begin, _) in zip(order[1:], windows)]
    return Run(subject, order, sources, {"PC1": ("PC1", "VPC1")}, {"DIS1": ("DIS1", "VDIS1")},
               instances, windows, delays, windows[-1][1] + 1)


def _launched(order, states, pin, vdd):
    """A rail that holds each state for a period and changes LAUNCH after the CLK fall before it."""
    points = [(0.0, states[order[0]][pin] * vdd)]
    for period, (before, after) in enumerate(zip(order, order[1:]), start=1):
        if states[before][pin] != states[after][pin]:
            change = period * clock.PERIOD - clock.QUARTER + LAUNCH
            points += [(change, states[before][pin] * vdd), (change + EDGE, states[after][pin] * vdd)]
    return "PWL(" + " ".join(f"{time:.4f}n {value:.4f}" for time, value in points) + ")"


def _clock(periods, vdd):
    """CLK high from 20 ns to 60 ns of every period, so each run starts in precharge."""
    high = [(clock.QUARTER + clock.CLK_RISE, 0.0), (clock.QUARTER + clock.CLK_RISE + EDGE, 1.0),
            (clock.QUARTER + clock.CLK_FALL, 1.0), (clock.QUARTER + clock.CLK_FALL + EDGE, 0.0)]
    return clock.pwl(clock.wrap(high), [vdd] * periods)


def on_vdd(subject, vdd, context=False):
    """SABL cells, saff and the kit's cells: VDD and, where clocked, CLK; inputs launched in precharge."""
    states = subject_states(subject)
    order = de_bruijn(list(states))
    style = "kit" if subject in KIT else "flop" if subject == "saff" else "sabl"
    pins = ("A", "B") if style == "kit" else list(next(iter(states.values())))
    sources = {pin: _launched(order, states, pin, vdd) for pin in pins}
    sources["VDD"], sources["VSS"] = f"{vdd}", "0"
    extra = {}
    if style == "kit":
        # every kit cell here has the ports of its output, A, B, VDD and VSS in that order
        instances = []
        for cell, net in KIT[subject]:
            instances += [f"X{cell} {net} A B VDD VSS {cell}", f"C{net} {net} 0 {LOAD}p"]
    else:
        sources["CLK"] = _clock(len(order), vdd)
        extra = {"CLK": ("CLK", "VCLK")}
        outputs = ("Q", "Q_N") if style == "flop" else ("Y", "Y_N")
        instances = [_instance("XDUT", subject, {"VDD": "VDD"})]
        if context:
            # a second copy on its own supply, its A pair on our outputs and every other pair at 1
            sources["VDDR"] = f"{vdd}"
            receiver = {"A": "Y", "A_N": "Y_N", "Y": "RY", "Y_N": "RY_N", "VDD": "VDDR"}
            for pin in pins:
                if pin[0] != "A":
                    receiver[pin] = f"R{pin}"
                    sources[f"R{pin}"] = "0" if pin.endswith("_N") else f"{vdd}"
            instances.append(_instance("XRCV", subject, receiver))
            instances += [f"CRY RY 0 {LOAD}p", f"CRY_N RY_N 0 {LOAD}p"]
        else:
            instances += [f"C{net} {net} 0 {LOAD}p" for net in outputs]
    windows = [(period * clock.PERIOD - clock.QUARTER, (period + 1) * clock.PERIOD - clock.QUARTER)
               for period in range(1, len(order))]
    delays = []
    if style == "sabl":
        delays = [("CLK", 0.5, _rising(subject, states[name]), begin + 2 * clock.QUARTER)
                  for name, (begin, _) in zip(order[1:], windows)]
    return Run(subject, order, sources, {"VDD": ("VDD", "VVDD")}, extra, instances, windows, delays,
               windows[-1][1] + clock.QUARTER)


def stimulus(subject, vdd, context=False):
    """The run of a subject: on the power clock for the adiabatic cells, on VDD for the others."""
    return (adiabatic if subject in ADIABATIC else on_vdd)(subject, vdd, context=context)


def deck(run, header, netlists, vdd, tight=False):
    """The deck of one run. The study's own energy is the voltage of a 1 pF integrator that the supplies'
    power charges, read at every window edge, a second way beside quflat.study.spread's trapezoid."""
    lines = [f"* cell study of {run.subject}", f".include {header}"]
    lines += [f".include {path}" for path in netlists]
    lines.append(f".option reltol={RELTOL / 10 if tight else RELTOL}")
    lines += [f"V{net} {net} 0 {value}" for net, value in run.sources.items()]
    lines += run.instances
    power = " + ".join(f"v({net}) * i({source})" for net, source in run.supplies.values())
    # held at zero through the operating point, so that leakage does not charge it before the run
    lines += [f"BENERGY 0 energy I = time > 0 ? -({power}) : 0", "CENERGY energy 0 1p", "RENERGY energy 0 1e15"]
    step, cap = STEPS_PS["kit" if run.subject in KIT else "cell"]
    lines.append(f".tran {step}p {run.stop:.4f}n" + (f" 0 {cap}p" if tight else ""))
    lines += [".control", "set num_threads=1", "run"]
    current = " + ".join(f"abs(i({source}))" for _, source in run.supplies.values())
    lines.append(f"let i_total = {current}")
    edges = [run.windows[0][0]] + [end for _, end in run.windows]
    for number, moment in enumerate(edges):
        lines.append(f"meas tran a{number} find v(energy) at={moment:.4f}n")
    for number, (start, end) in enumerate(run.windows):
        lines.append(f"meas tran i{number} max i_total from={start:.4f}n to={end:.4f}n")
    for number, (trigger, share, target, start) in enumerate(run.delays):
        lines.append(f"meas tran d{number} trig v({trigger}) val={share * vdd:.4f} td={start:.4f}n rise=1 "
                     f"targ v({target}) val={share * vdd:.4f} td={start:.4f}n rise=1")
    columns = [f"v({net}) i({source})" for net, source in {**run.supplies, **run.extra}.values()] + run.probes
    # 16 digits: the steps at PWL corners of a tight run are shorter than the default digits resolve
    lines += ["set numdgt=15", "set wr_singlescale", "set wr_vecnames", f"wrdata wave.txt {' '.join(columns)}",
              ".endc", ".end", ""]
    return "\n".join(lines)
