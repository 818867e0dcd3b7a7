import pytest

from handcalc import ramp_into_rc, time_to
from quflat.models import characterise, measure
from quflat.models.measure import MeasureError

VDD = 1.2
TAU = 100e-12
RAMP = 200e-12
START = 1e-9


def rc_output(time):
    """An RC low-pass driven by a 0 to VDD ramp of RAMP seconds starting at START."""
    return VDD * ramp_into_rc(time - START, RAMP, TAU)


def rc_input(time):
    return min(max((time - START) / RAMP, 0.0), 1.0) * VDD


def solve(level):
    return START + time_to(lambda time: ramp_into_rc(time, RAMP, TAU), level / VDD, 20 * TAU)


@pytest.fixture
def rc_wave():
    step = 0.5e-12
    time = [index * step for index in range(int(3e-9 / step))]
    return time, [rc_input(t) for t in time], [rc_output(t) for t in time]


def test_rc_delay_and_slew_match_hand_calculation(rc_wave):
    time, source, target = rc_wave
    expected_delay = solve(VDD / 2) - (START + RAMP / 2)
    expected_slew = solve(0.8 * VDD) - solve(0.2 * VDD)
    measured, _ = measure.delay(time, source, target, VDD, True, True)
    assert measured * 1e12 == pytest.approx(expected_delay * 1e12, rel=0.01)
    assert measure.slew(time, target, VDD, True) * 1e12 == pytest.approx(expected_slew * 1e12, rel=0.01)


def test_ngspice_rc_matches_hand_calculation(tmp_path):
    deck = f"""* rc ramp
VIN in 0 PWL(0 0 {START}s 0 {START + RAMP}s {VDD})
R1 in out 1k
C1 out 0 100f
.tran 0.5p 3n 0 0.5p
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(in) v(out)
.endc
.end
"""
    wave = characterise.run_deck(tmp_path / "rc", deck, ["v(in)", "v(out)"])
    measured, _ = measure.delay(wave["time"], wave["v(in)"], wave["v(out)"], VDD, True, True)
    assert measured * 1e12 == pytest.approx((solve(VDD / 2) - (START + RAMP / 2)) * 1e12, rel=0.01)
    rising = measure.slew(wave["time"], wave["v(out)"], VDD, True)
    assert rising * 1e12 == pytest.approx((solve(0.8 * VDD) - solve(0.2 * VDD)) * 1e12, rel=0.01)


def test_falling_edge_is_not_taken_for_a_rising_one(rc_wave):
    time, source, target = rc_wave
    with pytest.raises(MeasureError, match="falling"):
        measure.delay(time, source, target, VDD, True, False)


def test_thresholds_in_the_wrong_order_fail(rc_wave):
    time, _, target = rc_wave
    with pytest.raises(MeasureError, match="thresholds"):
        measure.slew(time, target, VDD, True, lower_pct=80, upper_pct=20)


def test_slew_just_past_the_limits_fails(rc_wave):
    time, _, target = rc_wave
    with pytest.raises(MeasureError):
        measure.slew(time, target, VDD, True, lower_pct=0, upper_pct=80)
    with pytest.raises(MeasureError):
        measure.slew(time, target, VDD, True, lower_pct=20, upper_pct=100)


def test_charge_of_a_constant_current():
    time = [0.0, 1e-9, 2e-9, 3e-9]
    current = [2e-6] * 4
    assert measure.charge(time, current, 0.5e-9, 2.5e-9) * 1e15 == pytest.approx(4.0)


def test_charge_window_outside_the_wave_fails():
    with pytest.raises(MeasureError):
        measure.charge([0.0, 1e-9], [1.0, 1.0], 0.0, 2e-9)
    with pytest.raises(MeasureError):
        measure.charge([0.0, 1e-9], [1.0, 1.0], 1e-9, 0.5e-9)


def write(path, text):
    path.write_text(text)
    return path


def test_wrdata_is_read(tmp_path):
    path = write(tmp_path / "wave.txt", " time v(a)\n 0 0\n 1e-9 1.2\n")
    assert measure.read_wrdata(path, ["v(a)"])["v(a)"] == [0.0, 1.2]


def test_garbled_wrdata_fails(tmp_path):
    path = write(tmp_path / "wave.txt", " time v(a)\n 0 0\n 1e-9 nan?x\n")
    with pytest.raises(MeasureError, match="not a number"):
        measure.read_wrdata(path, ["v(a)"])


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "wave.txt", " time v(a)\n 0 0\n 1e-9 1.2\n")
    with pytest.raises(MeasureError, match="columns"):
        measure.read_wrdata(path, ["v(a)", "v(b)"])


def test_short_row_fails(tmp_path):
    path = write(tmp_path / "wave.txt", " time v(a) v(b)\n 0 0 0\n 1e-9 1.2\n")
    with pytest.raises(MeasureError, match="fields"):
        measure.read_wrdata(path, ["v(a)", "v(b)"])


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(MeasureError, match="no waveform"):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(a)"])
    with pytest.raises(MeasureError, match="empty"):
        measure.read_wrdata(write(tmp_path / "empty.txt", ""), ["v(a)"])


def test_no_crossing_fails():
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure.crossing([0.0, 1.0], [0.0, 0.1], 0.6, True)


def test_energy_of_a_step_into_rc_is_cv_squared(tmp_path):
    deck = """* rc step
VIN in 0 PWL(0 0 1n 0 1.001n 1.2)
R1 in out 1k
C1 out 0 100f
.tran 1p 3n 0 1p
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(in) i(vin)
.endc
.end
"""
    wave = characterise.run_deck(tmp_path / "step", deck, ["v(in)", "i(vin)"])
    power = [-v * i for v, i in zip(wave["v(in)"], wave["i(vin)"])]
    energy = measure.charge(wave["time"], power, 0.0, wave["time"][-1])
    # compared in fJ, because pytest.approx also allows 1e-12 absolute, far above an energy in J
    assert energy * 1e15 == pytest.approx(100 * VDD ** 2, rel=0.01)


def test_crossing_in_the_first_segment():
    assert measure.crossing([0.0, 1e-9, 2e-9], [0.0, 1.2, 1.2], 0.3, True) * 1e12 == pytest.approx(250.0)
    assert measure.crossing([0.0, 1e-9, 2e-9], [1.2, 0.0, 0.0], 0.3, False) * 1e12 == pytest.approx(750.0)


def test_charge_of_a_ramp_between_sample_points():
    # i = t (1 uA per ns), so the charge from 0.5 to 2.5 ns is (2.5^2 - 0.5^2) / 2 = 3 fC
    time = [0.0, 1e-9, 2e-9, 3e-9]
    current = [0.0, 1e-6, 2e-6, 3e-6]
    assert measure.charge(time, current, 0.5e-9, 2.5e-9) * 1e15 == pytest.approx(3.0)


def test_charge_of_a_ramp_on_an_offset_between_sample_points():
    # i = t (1 uA per ns) from 1 ns on: from 1.5 to 3.5 ns that is (3.5^2 - 1.5^2) / 2 = 5 fC
    time = [1e-9, 2e-9, 3e-9, 4e-9]
    current = [1e-6, 2e-6, 3e-6, 4e-6]
    assert measure.charge(time, current, 1.5e-9, 3.5e-9) * 1e15 == pytest.approx(5.0)


def test_time_that_stalls_once_fails(tmp_path):
    path = write(tmp_path / "wave.txt", " time v(a)\n 0 0\n 0 0.6\n 1e-9 1.2\n")
    with pytest.raises(MeasureError, match="does not rise"):
        measure.read_wrdata(path, ["v(a)"])


def test_slew_thresholds_just_inside_the_limits_are_taken(rc_wave):
    time, _, target = rc_wave
    assert measure.slew(time, target, VDD, True, lower_pct=1, upper_pct=99) > 0
    with pytest.raises(MeasureError, match="thresholds"):
        measure.slew(time, target, VDD, True, lower_pct=20, upper_pct=100)
    with pytest.raises(MeasureError, match="thresholds"):
        measure.slew(time, target, VDD, True, lower_pct=0, upper_pct=80)
