import math
import re
from pathlib import Path

import pytest

from handcalc import ramp_into_rc, time_to
from quflat.models import bench, characterise, liberty
from quflat.study import paths

CASES = Path(__file__).resolve().parent / "cases" / "adiabatic"
CORNER_NAME = "typ_1p20V_25C"
CORNER = {"name": CORNER_NAME, "process": "tt", "vdd": 1.2, "temp": 25}
VDD = 1.2

# stand-in values, as in tests/cases/adiabatic
FOLLOW_RESISTANCE = {"Y": 100e3, "Y_N": 250e3}          # edge.spice
RESIDUAL = {"Y": 0.4, "Y_N": 0.3}                       # clear.spice, in the states of the clear arcs
STATE_01_RESIDUAL = 0.35                                # Y_N in state 01, which no clear arc uses
DRAIN_RESISTANCE = {"Y": 400e3, "Y_N": 750e3}
EARLY_SAMPLE, LATE_SAMPLE = 0.4, 0.55                   # sample.spice, shares of VDD on PC
LOAD_RESISTANCE = 50e3 + 1                              # energy.spice, with the switch
OWN_CAPACITANCE = {"Y": 6e-15, "Y_N": 16e-15}
HELD_RESISTANCE = {"Y": 1e6, "Y_N": 2e6}               # held.spice


def timing_arcs(kind):
    return [(number, arc) for number, arc in enumerate(characterise.spgal_and2().arcs) if arc.kind == kind]


def state_name(state):
    return f"{state['A']}{state['B']}"


# hand calculations
def ramp_response_time(level, ramp, tau):
    return time_to(lambda time: ramp_into_rc(time, ramp, tau), level / VDD, ramp + 40 * tau)


def follower_arc(slew_ns, tau):
    """Delay from PC at 50% and 20-80% transition of an RC following PC, which ramps over slew / 0.6."""
    ramp = slew_ns / 0.6 * 1e-9
    delay = ramp_response_time(0.5 * VDD, ramp, tau) - ramp / 2
    transition = ramp_response_time(0.8 * VDD, ramp, tau) - ramp_response_time(0.2 * VDD, ramp, tau)
    return delay, transition


def drained(share, ramp, tau):
    """Time from the start of the DIS ramp until the output has fallen to `share` of its residual.

    The drain conductance is in proportion to DIS, so its time integral is t^2 / (2 ramp) during the ramp
    and ramp/2 + (t - ramp) after it, in units of the full conductance."""
    needed = tau * math.log(1 / share)
    if needed <= ramp / 2:
        return math.sqrt(2 * ramp * needed)
    return ramp / 2 + needed


def cycle_energy(capacitance, resistance, ramp=20e-9):
    """Net energy that PC gives an RC load in one trapezoid cycle: the resistor's loss on the rise and on
    the fall, and on each plateau the settling of the lag left at the end of the ramp."""
    tau = resistance * capacitance
    slope = VDD / ramp
    decay = math.exp(-ramp / tau)
    ramp_loss = resistance * capacitance ** 2 * slope ** 2 * (ramp - 2 * tau * (1 - decay) + tau / 2 * (1 - decay ** 2))
    lag = tau * slope * (1 - decay)
    return 2 * (ramp_loss + capacitance * lag ** 2 / 2)


# setup and hold of sample.spice: PC rises from 2 ns over 20 ns and the data edge is centred on
# 12 ns + offset. A rail that rises after the early sample makes the other output glitch, and one that
# falls before the late sample leaves its output at half swing.
SETUP = 12 - (2 + 20 * EARLY_SAMPLE)
HOLD = (2 + 20 * LATE_SAMPLE) - 12
RESOLUTION = 2 * characterise.WINDOW / 2 ** characterise.BISECTIONS


# characteriser
@pytest.mark.parametrize("output, state, slew, load", [
    ("Y", "11", 11.4, 0.016),
    ("Y_N", "01", 12.6, 0.004),
])
def test_pc_arc_is_the_rc_delay_behind_the_power_clock(tmp_path, output, state, slew, load):
    timing = characterise.spgal_and2()
    arc = next(arc for _, arc in timing_arcs("edge") if state_name(arc.state) == state)
    assert arc.output == output
    found = characterise.arc_point(timing, arc, CORNER, CASES / "edge.spice", slew, load, tmp_path)
    delay, transition = follower_arc(slew, FOLLOW_RESISTANCE[output] * load * 1e-12)
    assert found["cell_rise"] * 1e9 == pytest.approx(delay * 1e9, rel=0.005)
    assert found["rise_transition"] * 1e9 == pytest.approx(transition * 1e9, rel=0.005)


@pytest.mark.parametrize("output, slew, load", [("Y", 0.6, 0.004), ("Y_N", 0.3, 0.001)])
def test_clear_arc_drains_the_residual_through_the_dis_resistor(tmp_path, output, slew, load):
    timing = characterise.spgal_and2()
    arc = next(arc for _, arc in timing_arcs("clear") if arc.output == output)
    found = characterise.arc_point(timing, arc, CORNER, CASES / "clear.spice", slew, load, tmp_path)
    ramp = slew / 0.6 * 1e-9
    tau = DRAIN_RESISTANCE[output] * load * 1e-12
    assert found["residual"] == pytest.approx(RESIDUAL[output], abs=0.002)
    delay = drained(0.5, ramp, tau) - ramp / 2
    transition = drained(0.2, ramp, tau) - drained(0.8, ramp, tau)
    assert found["cell_fall"] * 1e9 == pytest.approx(delay * 1e9, rel=0.01)
    assert found["fall_transition"] * 1e9 == pytest.approx(transition * 1e9, rel=0.01)


@pytest.mark.parametrize("pin", ["A", "B_N"])
def test_setup_and_hold_come_from_the_two_sampling_levels(tmp_path, pin):
    timing = characterise.spgal_and2()
    _, state, output = next(entry for entry in timing.constraints if entry[0] == pin)
    found = characterise._constraint(timing, pin, state, output, CORNER, CASES / "sample.spice", tmp_path)
    # the bisection stops within one step on the passing side of each boundary
    assert SETUP - 0.01 <= found["setup"] <= SETUP + RESOLUTION + 0.01
    assert HOLD - 0.01 <= found["hold"] <= HOLD + RESOLUTION + 0.01


def test_a_glitch_at_the_safe_bound_stops_the_constraint_run(tmp_path):
    # pair A held with neither rail high, so Y glitches at every offset while Y_N rises
    timing = characterise.spgal_and2()
    state = {"A": 0, "A_N": 0, "B": 0, "B_N": 1}
    with pytest.raises(characterise.CharacteriseError, match="no passing bound"):
        characterise._constraint(timing, "B_N", state, "Y_N", CORNER, CASES / "sample.spice", tmp_path)


# own benches
def write_liberty(path, middle_row=None, constraints=None):
    """A Liberty file of spgal_and2 with filler tables, in which middle_row sets the entries of the
    middle slew row as {(arc number, load column): values}."""
    timing = characterise.spgal_and2()
    timing.area = 20.0
    for pin in timing.inputs:
        timing.results[(CORNER_NAME, "cap", pin)] = 0.001
    for number, arc in enumerate(timing.arcs):
        for i in range(3):
            for j in range(3):
                if arc.kind == "edge":
                    values = {"cell_rise": 1e-9, "rise_transition": 12e-9}
                else:
                    values = {"cell_fall": 1e-9, "fall_transition": 2e-9}
                if i == 1:
                    values.update((middle_row or {}).get((number, j), {}))
                timing.results[(CORNER_NAME, "arc", number, i, j)] = values
    for pin, (setup, hold) in (constraints or {}).items():
        timing.results[(CORNER_NAME, "constraint", pin)] = {"setup": setup, "hold": hold}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty.library_text({"spgal_and2": timing}, CORNER_NAME, CORNER))


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    """Runs a bench as signoff does, from a working folder that holds lib/quflat_<corner>.lib."""
    def run(name, netlist, middle_row=None, constraints=None):
        header = tmp_path / "header.spice"
        header.write_text(".temp 25\n")
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "bench"))
        monkeypatch.setenv("SIGNOFF_HEADER", str(header))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / netlist))
        monkeypatch.setenv("SIGNOFF_CORNER", CORNER_NAME)
        monkeypatch.setenv("SIGNOFF_VDD", "1.2")
        write_liberty(tmp_path / "lib" / f"quflat_{CORNER_NAME}.lib", middle_row, constraints)
        monkeypatch.chdir(tmp_path)
        return bench.run(name, "spgal_and2")
    return run


def test_pc_arc_bench_margin_is_set_by_the_one_table_off_by_more_than_the_slack(signoff):
    loads = {1: 0.004e-12, 2: 0.016e-12}
    table = {}
    for number, arc in timing_arcs("edge"):
        for column, load in loads.items():
            delay, transition = follower_arc(12.0, FOLLOW_RESISTANCE[arc.output] * load)
            table[(number, column)] = {"cell_rise": delay, "rise_transition": transition}
    # one delay 5% + 30 ps above the hand value, where every other entry keeps at least 5% of 0.4 ns
    number = next(number for number, arc in timing_arcs("edge") if state_name(arc.state) == "00")
    table[(number, 2)]["cell_rise"] *= 1.05
    table[(number, 2)]["cell_rise"] += 30e-12
    figures = signoff("pc_arcs", "edge.spice", middle_row=table)
    assert figures["margin_ps"] == pytest.approx(-30.0, abs=0.5)


def test_discharge_bench_takes_the_worst_state(signoff):
    ramp, load = 1e-9, 0.004e-12
    tau = {output: resistance * load for output, resistance in DRAIN_RESISTANCE.items()}
    # DIS at 50% is half way up its ramp; cleared is 10% of VDD
    # the slowest state is 01, which leaves the most on Y_N
    worst = {"Y": RESIDUAL["Y"], "Y_N": STATE_01_RESIDUAL}
    falls = {output: drained(0.1 * VDD / worst[output], ramp, tau[output]) - ramp / 2 for output in tau}
    halves = {output: drained(0.5, ramp, tau[output]) - ramp / 2 for output in tau}
    table = {}
    for number, arc in timing_arcs("clear"):
        table[(number, 1)] = {"cell_fall": halves[arc.output]}
    # Y's table 5% + 20 ps slow; Y_N's is exact and keeps 5% of 2.1 ns
    number = next(number for number, arc in timing_arcs("clear") if arc.output == "Y")
    table[(number, 1)]["cell_fall"] = halves["Y"] * 1.05 + 20e-12
    figures = signoff("discharge", "clear.spice", middle_row=table)
    assert figures["residual_v"] == pytest.approx(0.4, abs=0.002)
    assert figures["residual_share"] == pytest.approx(0.4 / 1.2, abs=0.002)
    # the slowest state is a Y_N one, which holds the smaller residual
    assert figures["dis_fall_ns"] == pytest.approx(falls["Y_N"] * 1e9, rel=0.01)
    assert falls["Y_N"] > 1.3 * falls["Y"]
    assert figures["clear_arc_margin_ps"] == pytest.approx(-20.0, abs=1.0)


def test_constraint_bench_counts_the_liberty_values_that_are_wrong(signoff):
    # A_N is 0.15 ns pessimistic, inside the trials' 0.2 and 0.3 ns. B: setup 1.05 ns short, so its
    # safe trial fails. B_N: setup 0.95 ns long, so its late trial passes, and hold -0.5 ns, 1.45 ns
    # short, so its safe trial fails.
    constraints = {"A": (SETUP, HOLD), "A_N": (SETUP + 0.15, HOLD + 0.15), "B": (SETUP - 1.05, HOLD),
                   "B_N": (3.0, -0.5)}
    figures = signoff("constraints", "sample.spice", constraints=constraints)
    assert figures["trials_against_liberty"] == 3


@pytest.mark.parametrize("past", [[True, False], [False, True]])
def test_a_value_past_which_one_state_of_two_fails_is_right(past):
    outcomes = {("A", "setup", True): [True, True], ("A", "setup", False): past}
    assert bench.wrong_trials(outcomes) == 0


def test_a_value_past_which_every_state_still_stores_is_wrong_once():
    outcomes = {("A", "hold", True): [True, True], ("A", "hold", False): [True, True]}
    assert bench.wrong_trials(outcomes) == 1


@pytest.mark.parametrize("safe", [[True, False], [False, True]])
def test_each_state_that_loses_its_data_on_the_safe_side_counts(safe):
    outcomes = {("A", "hold", True): safe + [False], ("A", "hold", False): [False, False, False]}
    assert bench.wrong_trials(outcomes) == 2


def test_a_trial_group_without_a_run_fails():
    with pytest.raises(bench.BenchError, match="no setup trial of B"):
        bench.wrong_trials({("B", "setup", True): []})


def test_energy_per_cycle_is_the_rc_loss_of_the_output_that_rises(tmp_path):
    # the study's own load, 4 fF on each output
    load = 0.004
    energies, _ = paths.study("spgal_and2", CORNER, CASES / "energy.spice", tmp_path)
    expected = {output: cycle_energy(capacitance + load * 1e-12, LOAD_RESISTANCE)
                for output, capacitance in OWN_CAPACITANCE.items()}
    assert sorted(transition for transition, _ in energies) == sorted(
        (before, after) for before in characterise.STATES for after in characterise.STATES)
    for (_, state), energy in energies:
        output = "Y" if state == "11" else "Y_N"
        assert energy * 1e15 == pytest.approx(expected[output] * 1e15, rel=0.01), state


def test_paths_carry_the_charge_that_pc_pushes_through_the_low_output(tmp_path):
    # PC feeds only the output that the state holds low, where an always-on NMOS takes the current, so
    # each window's charge is the PC integral over evaluate and hold (20 ns ramp and 20 ns high, 30 V ns)
    # through that output's resistor
    _, found = paths.study("spgal_and2", CORNER, CASES / "held.spice", tmp_path)
    for state, (low, routes) in found.items():
        device, resistance = ("X1", HELD_RESISTANCE["Y_N"]) if state == "11" else ("X0", HELD_RESISTANCE["Y"])
        assert low == ("Y_N" if state == "11" else "Y"), state
        assert [(route, depth, busy) for route, depth, _, busy in routes] == [([device], 1, True)], state
        assert routes[0][2] * 1e15 == pytest.approx(VDD * 30e-9 / resistance * 1e15, rel=0.02), state


# searches that start near another corner's values or another state's bound
def trials(folder):
    return len(re.findall(r"^good\s*=", (folder / "ngspice.out").read_text(), re.M))


@pytest.fixture(scope="module")
def whole_window(tmp_path_factory):
    timing = characterise.spgal_and2()
    _, state, output = next(entry for entry in timing.constraints if entry[0] == "A")
    folder = tmp_path_factory.mktemp("window")
    found = characterise._constraint(timing, "A", state, output, CORNER, CASES / "sample.spice", folder)
    assert trials(folder / "setup") == trials(folder / "hold") == 2 + characterise.BISECTIONS
    return timing, state, output, found


@pytest.mark.parametrize("shift", [0.0, characterise.NEAR - characterise.GRID, -characterise.NEAR])
def test_a_search_near_the_other_corners_values_ends_where_the_whole_window_does(tmp_path, whole_window, shift):
    timing, state, output, found = whole_window
    near = {kind: value + shift for kind, value in found.items()}
    again = characterise._constraint(timing, "A", state, output, CORNER, CASES / "sample.spice", tmp_path, near=near)
    assert again == found
    # both ends of the 2 ns bracket and five halvings down to the grid
    assert trials(tmp_path / "setup") == trials(tmp_path / "hold") == 7
    assert not (tmp_path / "setup_window").exists() and not (tmp_path / "hold_window").exists()


@pytest.mark.parametrize("shift", [characterise.NEAR + characterise.GRID, -characterise.NEAR - 2 * characterise.GRID])
def test_a_boundary_just_outside_the_bracket_is_found_over_the_whole_window(tmp_path, whole_window, shift):
    timing, state, output, found = whole_window
    near = {kind: value + shift for kind, value in found.items()}
    again = characterise._constraint(timing, "A", state, output, CORNER, CASES / "sample.spice", tmp_path, near=near)
    assert again == found
    assert trials(tmp_path / "setup_window") == trials(tmp_path / "hold_window") == 2 + characterise.BISECTIONS


def test_a_glitch_stops_a_search_that_starts_near_the_other_corner(tmp_path):
    timing = characterise.spgal_and2()
    state = {"A": 0, "A_N": 0, "B": 0, "B_N": 1}
    with pytest.raises(characterise.CharacteriseError, match="no passing bound"):
        characterise._constraint(timing, "B_N", state, "Y_N", CORNER, CASES / "sample.spice", tmp_path,
                                 near={"setup": SETUP, "hold": HOLD})


@pytest.mark.parametrize("step", [0, 1])
def test_a_state_that_stores_at_another_states_bound_sets_nothing_after_one_run(tmp_path, whole_window, step):
    timing, state, output, found = whole_window
    beyond = {kind: value + step * characterise.GRID for kind, value in found.items()}
    again = characterise._constraint(timing, "A", state, output, CORNER, CASES / "sample.spice", tmp_path,
                                     bounded=False, beyond=beyond)
    assert again == {"setup": None, "hold": None}
    assert trials(tmp_path / "setup") == trials(tmp_path / "hold") == 1


@pytest.mark.parametrize("step", [1])
def test_a_state_that_loses_its_data_at_another_states_bound_is_searched_to_its_own(tmp_path, whole_window, step):
    timing, state, output, found = whole_window
    beyond = {kind: value - step * characterise.GRID for kind, value in found.items()}
    again = characterise._constraint(timing, "A", state, output, CORNER, CASES / "sample.spice", tmp_path,
                                     bounded=False, beyond=beyond)
    assert again == found
    assert trials(tmp_path / "setup") <= 2 + characterise.BISECTIONS


@pytest.mark.parametrize("steps", [0, 1, -1])
def test_a_search_from_the_committed_value_ends_where_the_whole_window_does(tmp_path, whole_window, steps):
    timing, state, output, found = whole_window
    stored = {kind: value + steps * characterise.GRID for kind, value in found.items()}
    again, _ = characterise._pin_constraint(timing, "A", CORNER, CASES / "sample.spice", tmp_path, stored=stored)
    assert again == found
    # the committed value and its neighbour only, and a value a step or more off is searched again
    for kind in ("setup", "hold"):
        assert (tmp_path / kind).exists() == (steps != 0)
    if steps == 0:
        assert trials(tmp_path / "setup_stored") == trials(tmp_path / "hold_stored") == 2
