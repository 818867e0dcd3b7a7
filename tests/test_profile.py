import json
import os
import sys
import time

import pytest

from quflat.models import characterise, spice
from quflat import cli, profile
from quflat.profile import ProfileError


def write_steps(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# CI steps
def test_steps_give_the_core_count_and_every_step_with_the_total_last(tmp_path):
    path = write_steps(tmp_path / "steps.tsv", "cores\t2\t0\nunit tests\t94\t150\ncentral\t764\t1400\ntotal\t900\t1560\n")
    cores, rows = profile.steps(path)
    assert cores == 2
    assert rows == [("unit tests", 94, 150), ("central", 764, 1400), ("total", 900, 1560)]


@pytest.mark.parametrize("text", ["cores\t2\t0\nunit tests\t94\ntotal\t94\t150\n",
                                  "cores\t2\t0\nunit tests\tabout 94\t150\ntotal\t94\t150\n",
                                  "cores\t2\t0\nunit tests\t94\t150\n",
                                  "unit tests\t94\t150\ntotal\t94\t150\n",
                                  "cores\t2\t0\nunit tests\t-1\t150\ntotal\t94\t150\n"])
def test_a_garbled_or_short_step_file_fails(tmp_path, text):
    with pytest.raises(ProfileError):
        profile.steps(write_steps(tmp_path / "steps.tsv", text))


def test_missing_step_times_fail(tmp_path):
    with pytest.raises(ProfileError, match="no step times"):
        profile.steps(tmp_path / "steps.tsv")


# signoff checks
def test_checks_come_in_the_run_order_with_status_and_wall_time(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"drc": {"status": "pass", "seconds": 12.5},
                                           "spec": {"status": "open", "seconds": 1479.0}}}))
    assert profile.checks(path) == [("drc", "pass", 12.5), ("spec", "open", 1479.0)]


@pytest.mark.parametrize("text", ["", "{}", '{"checks": {}}', '{"checks": {"drc": {"status": "pass"}}}',
                                  '{"checks": {"drc": {"status": "pass", "seconds": "soon"}}}'])
def test_a_report_without_check_times_fails(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(ProfileError):
        profile.checks(path)


# benches
def bench_run(spec, bench, point, wall=None, cpu=None):
    folder = spec / bench / point
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("")
    if wall is not None:
        (folder / profile.BENCH_TIMES).write_text(json.dumps({"wall_s": wall, "cpu_s": cpu}))
    return folder


def test_bench_runs_are_read_from_their_folders(tmp_path):
    bench_run(tmp_path, "study_saff", "typ_1p20V_25C", 40.0, 39.5)
    bench_run(tmp_path, "study_saff", "slow_1p08V_125C", 45.0, 44.0)
    assert sorted(profile.benches(tmp_path)) == [("study_saff", "slow_1p08V_125C", 45.0, 44.0),
                                                 ("study_saff", "typ_1p20V_25C", 40.0, 39.5)]


def test_a_bench_run_without_its_times_fails(tmp_path):
    bench_run(tmp_path, "study_saff", "typ_1p20V_25C", 40.0, 39.5)
    bench_run(tmp_path, "balance_saff", "typ_1p20V_25C")
    with pytest.raises(ProfileError, match="balance_saff"):
        profile.benches(tmp_path)


def test_no_bench_run_fails(tmp_path):
    with pytest.raises(ProfileError, match="no bench runs"):
        profile.benches(tmp_path)


@pytest.mark.parametrize("first, second", [(10.0, 30.0), (30.0, 10.0)])
def test_the_costliest_row_comes_first_in_either_order(first, second):
    rows = [("a", first), ("b", second)]
    assert profile.by_cpu(rows, 1)[0][1] == 30.0


def test_a_bench_records_its_own_time_and_its_childrens(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    start = time.monotonic()
    os.system(f"{sys.executable} -c 'sum(range(3000000))'")
    cli._record_times(tmp_path, start)
    data = json.loads((tmp_path / profile.BENCH_TIMES).read_text())
    assert data["wall_s"] > 0 and data["cpu_s"] > 0


# characterisation tasks
def test_tasks_add_up_by_cell_kind_and_corner(tmp_path):
    folder = tmp_path / "saff"
    folder.mkdir()
    (folder / characterise.TASKS).write_text("saff\ttyp_1p20V_25C\tarc\t0_1_2\t1.500\t1.400\n"
                                             "saff\ttyp_1p20V_25C\tarc\t1_1_2\t2.500\t2.400\n"
                                             "saff\ttyp_1p20V_25C\tflop_constraint\tD\t30.000\t29.000\n")
    found = {row[:3]: row[3:] for row in profile.tasks(tmp_path)}
    assert found[("saff", "arc", "typ_1p20V_25C")] == (2, 4.0, pytest.approx(3.8))
    assert found[("saff", "flop_constraint", "typ_1p20V_25C")] == (1, 30.0, 29.0)


@pytest.mark.parametrize("line", ["saff\ttyp_1p20V_25C\tarc\t0_1_2\t1.500\n", "saff typ arc 0 1.5 1.4\n",
                                  "saff\ttyp_1p20V_25C\tarc\t0_1_2\tslow\t1.400\n"])
def test_a_garbled_task_line_fails(tmp_path, line):
    folder = tmp_path / "saff"
    folder.mkdir()
    (folder / characterise.TASKS).write_text(line)
    with pytest.raises(ProfileError):
        profile.tasks(tmp_path)


def test_no_task_times_fail(tmp_path):
    with pytest.raises(ProfileError, match="no characterisation task times"):
        profile.tasks(tmp_path)


def test_characterise_times_each_task_with_its_ngspice_run(tmp_path):
    # a real child process stands for ngspice: its processor time must land in the task's
    def task(seconds):
        os.system(f"{sys.executable} -c 'import time; end = time.process_time() + {seconds}\n"
                  f"while time.process_time() < end: pass'")
        return "done"

    result, wall, cpu = characterise._timed(task, 0.3)
    assert result == "done"
    # a factor of 2 either way lies outside
    assert cpu == pytest.approx(0.3, abs=0.1) and wall >= cpu * 0.9


# ngspice runs
def test_each_ngspice_run_leaves_its_times(tmp_path):
    code, output = spice.run(tmp_path / "run", "* rc\nV1 a 0 1\nR1 a b 1k\nC1 b 0 1p\n"
                                                  ".control\ntran 1n 100n\n.endc\n.end\n")
    assert code == 0, output
    wall, cpu = profile._times(tmp_path / "run" / spice.TIMES)
    assert wall > 0 and cpu > 0


def test_a_garbled_run_time_fails(tmp_path):
    path = tmp_path / spice.TIMES
    path.write_text('{"wall_s": 1.0}')
    with pytest.raises(ProfileError):
        profile._times(path)


def profile_build(tmp_path):
    write_steps(tmp_path / "profile" / "steps.tsv", "cores\t2\t0\nunit tests\t100\t99\ntotal\t100\t99\n")
    for name in ("quflat-all", "gf16"):
        (tmp_path / "signoff" / name / "spec").mkdir(parents=True)
        (tmp_path / "signoff" / name / "report.json").write_text(
            json.dumps({"checks": {"drc": {"status": "pass", "seconds": 3.0}}}))
        (tmp_path / "signoff" / name / "spec" / "table.md").write_text("| row |\n")
    bench_run(tmp_path / "signoff" / "quflat-all" / "spec", "study_saff", "typ_1p20V_25C", 40.0, 39.5)
    tasks = tmp_path / "characterise" / "saff" / characterise.TASKS
    tasks.parent.mkdir(parents=True)
    tasks.write_text("saff\ttyp_1p20V_25C\tarc\t0_0\t1.5\t1.4\n")
    return tmp_path


def test_a_run_without_benches_gets_no_bench_table_and_one_with_them_does(tmp_path):
    text = profile.report(profile_build(tmp_path))
    assert "Benches of signoff run quflat-all" in text and "Benches of signoff run gf16" not in text
    assert "Checks of signoff run gf16" in text


def test_a_bench_folder_without_its_run_still_fails_the_profile(tmp_path):
    build = profile_build(tmp_path)
    (build / "signoff" / "gf16" / "spec" / "gf16_study").mkdir()
    with pytest.raises(ProfileError, match="no bench runs"):
        profile.report(build)
