import re

import pytest

from quflat.models import clock


def level(points, time):
    points = points + [(points[0][0] + clock.PERIOD, points[0][1])] if points[-1][0] < clock.PERIOD else points
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    raise AssertionError(f"{time} ns lies outside the points")


def pairs(text):
    values = re.fullmatch(r"PWL\((.*)\)", text).group(1).split()
    return [(float(time.rstrip("n")), float(value)) for time, value in zip(values[::2], values[1::2])]


@pytest.mark.parametrize("phase", range(clock.PHASES))
def test_power_clock_phases_follow_the_clocking_table(phase):
    points = clock.power_clock_points(phase)
    start = 20 * phase
    expected = {start + 5: 0.25, start + 20: 1.0, start + 30: 1.0, start + 50: 0.5, start + 70: 0.0}
    for time, share in expected.items():
        assert level(points, time % 80) == pytest.approx(share, abs=1e-3), f"phase {phase} at {time} ns"


@pytest.mark.parametrize("phase", range(clock.PHASES))
def test_discharge_pulse_sits_in_the_idle_quarter(phase):
    points = clock.discharge_points(phase)
    start = 20 * phase
    assert level(points, (start + 61.5) % 80) == 0.0
    assert level(points, (start + 62.5) % 80) == pytest.approx(0.5)
    assert level(points, (start + 70) % 80) == 1.0
    assert level(points, (start + 77.5) % 80) == pytest.approx(0.5)
    assert level(points, (start + 79) % 80) == 0.0
    power = clock.power_clock_points(phase)
    for time in (62, 70, 78):
        assert level(power, (start + time) % 80) == 0.0, "DIS overlaps PC"


def test_pwl_repeats_one_period_at_each_level():
    points = pairs(clock.pwl(clock.power_clock_points(0), [1.2, 0.0, 1.08]))
    times = [time for time, _ in points]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert times.count(0.0) == 1
    assert level(points, 30) == pytest.approx(1.2)
    assert level(points, 110) == 0.0
    assert level(points, 190) == pytest.approx(1.08)
    assert points[-1] == (240.0, 0.0)


def test_pwl_closes_the_last_period():
    # phase 1 falls from 60 to 80 ns, phase 3 rises from 60 to 80 ns
    falling = pairs(clock.pwl(clock.power_clock_points(1), [1.2, 1.2]))
    assert falling[-2:] == [(140.0, 1.2), (160.0, 0.0)]
    rising = pairs(clock.pwl(clock.power_clock_points(3), [1.2, 1.08]))
    assert rising[-2:] == [(140.0, 0.0), (160.0, 1.08)]


def test_pwl_without_points_or_periods_fails():
    with pytest.raises(ValueError):
        clock.pwl([], [1.2])
    with pytest.raises(ValueError):
        clock.pwl(clock.power_clock_points(0), [])


def test_pwl_times_that_do_not_rise_fail():
    with pytest.raises(ValueError, match="must rise"):
        clock.pwl([(0.0, 0.0), (10.0, 1.0), (10.0, 0.0)], [1.2])
    with pytest.raises(ValueError, match="must rise"):
        clock.pwl([(0.0, 0.0), (80.0, 1.0)], [1.2, 1.2])
