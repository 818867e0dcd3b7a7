import pytest

from quflat.models import bench
from quflat.models.bench import BenchError


def test_measures_are_read():
    text = "delay               =  3.58171e-10 targ=  1.3e-09 trig=  1.0e-09\nother = 1\n"
    assert bench.measures(text, ["delay"])["delay"] * 1e12 == pytest.approx(358.171)


def test_a_failed_measure_stops_the_bench():
    text = "Error: measure  delay  (trig) : out of interval\n delay = failed\n"
    with pytest.raises(BenchError, match="delay"):
        bench.measures(text, ["delay"])


def test_a_garbled_measure_stops_the_bench():
    with pytest.raises(BenchError, match="garbled"):
        bench.measures("delay = 1.2e-9e3\n", ["delay"])


def test_a_missing_measure_stops_the_bench():
    with pytest.raises(BenchError, match="no value for edge"):
        bench.measures("delay = 1e-9\n", ["delay", "edge"])


def test_worst_margin_takes_the_least_in_either_order():
    measured = {"a": 100e-12, "b": 400e-12}
    tighter = {"a": 101e-12, "b": 415e-12}
    first = bench.worst_margin(measured, tighter)
    second = bench.worst_margin(dict(reversed(measured.items())), dict(reversed(tighter.items())))
    assert first == second == pytest.approx(4e-12, abs=1e-16)


def test_worst_margin_just_past_the_slack_is_negative():
    measured = {"a": 400e-12}
    assert bench.worst_margin(measured, {"a": 420.5e-12}) < 0
    assert bench.worst_margin(measured, {"a": 419.5e-12}) > 0


def test_small_delays_get_two_picoseconds():
    assert bench.worst_margin({"a": 10e-12}, {"a": 11.9e-12}) > 0
    assert bench.worst_margin({"a": 10e-12}, {"a": 12.1e-12}) < 0


def test_arcs_that_differ_stop_the_bench():
    with pytest.raises(BenchError):
        bench.worst_margin({"a": 1.0}, {"b": 1.0})
    with pytest.raises(BenchError):
        bench.worst_margin({}, {})


def test_outside_signoff_the_bench_stops(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BenchError, match="not run by signoff"):
        bench.environment()


def test_unknown_bench_is_named():
    with pytest.raises(BenchError, match="known: asymmetry"):
        bench.run("nokit", "sabl_and2")


def test_an_optional_measure_that_ngspice_failed_is_none():
    text = ("Error: measure  delay  trig(TARG) : out of interval\n"
            " meas tran delay trig v(CLK) val=0.6 td=40.5n rise=1 targ v(Y) val=0.6 td=40.5n rise=1 failed!\n"
            "other = 0.7\n")
    assert bench.measures(text, ["delay", "other"], optional=["delay"]) == {"delay": None, "other": 0.7}


def test_an_optional_measure_still_stops_the_bench_when_missing_or_garbled():
    with pytest.raises(BenchError, match="no value for delay"):
        bench.measures("other = 0.7\n", ["delay", "other"], optional=["delay"])
    with pytest.raises(BenchError, match="garbled"):
        bench.measures("delay = 1.2e-9e3\nother = 0.7\n", ["delay", "other"], optional=["delay"])
    # a failed measure outside the optional ones stops it
    text = " meas tran other max v(Y) from=1n to=2n failed!\ndelay = 1e-10\n"
    with pytest.raises(BenchError, match="no value for other"):
        bench.measures(text, ["delay", "other"], optional=["delay"])
