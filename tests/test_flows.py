import json

import pytest

from quflat.block import flows
from quflat.block.flows import FlowError

FINAL = {"finish__design__die__area": 9120, "finish__design__core__area": 3266.5,
         "finish__design__instance__area": 1025.1, "finish__design__instance__count": 58}
ROUTE = {"detailedroute__route__wirelength": 919, "detailedroute__route__drc_errors": 0}


def flow(folder, version="baseline", final=FINAL, route=ROUTE, seconds="129.71\n", size="96 BY 95"):
    work = folder / version
    logs = work / "logs" / "ihp-sg13g2" / f"gf16_{version}" / "base"
    results = work / "results" / "ihp-sg13g2" / f"gf16_{version}" / "base"
    logs.mkdir(parents=True)
    results.mkdir(parents=True)
    (logs / "6_report.json").write_text(json.dumps(final))
    (logs / "5_2_route.json").write_text(json.dumps(route))
    (results / "block.lef").write_text(f"MACRO block\n  CLASS BLOCK ;\n  SIZE {size} ;\nEND block\n")
    (work / "flow_seconds").write_text(seconds)
    return folder


def test_figures_of_one_block(tmp_path):
    found = flows.figures(flow(tmp_path), ["baseline"])["baseline"]
    assert (found["die_width_um"], found["die_height_um"]) == (96, 95)
    assert found["die_area_um2"] == 9120 and found["core_area_um2"] == 3266.5
    assert found["cells"] == 58 and found["wire_length_um"] == 919
    assert found["flow_s"] == pytest.approx(129.71)


def test_table_shows_each_figure(tmp_path):
    text = flows.table(flows.figures(flow(tmp_path), ["baseline"]))
    row = text.splitlines()[1].split()
    assert row == ["baseline", "96", "x", "95", "9120", "3266", "31%", "58", "919", "130"]


def test_failed_flow_time_keeps_its_last_line(tmp_path):
    found = flows.figures(flow(tmp_path, seconds="Command exited with non-zero status 2\n17.96\n"), ["baseline"])
    assert found["baseline"]["flow_s"] == pytest.approx(17.96)


def test_left_violations_are_named(tmp_path):
    found = flows.figures(flow(tmp_path, route=dict(ROUTE, detailedroute__route__drc_errors=2)), ["baseline"])
    assert flows.unclean(found) == ["baseline: the detailed route left 2 violations"]
    assert flows.unclean(flows.figures(flow(tmp_path / "clean"), ["baseline"])) == []


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="no flow report .*6_report.json"):
        flows.figures(tmp_path, ["baseline"])


def test_missing_figure_fails(tmp_path):
    final = {key: value for key, value in FINAL.items() if key != "finish__design__core__area"}
    with pytest.raises(FlowError, match="has no finish__design__core__area"):
        flows.figures(flow(tmp_path, final=final), ["baseline"])


def test_garbled_report_fails(tmp_path):
    folder = flow(tmp_path)
    (folder / "baseline" / "logs" / "ihp-sg13g2" / "gf16_baseline" / "base" / "5_2_route.json").write_text("{")
    with pytest.raises(FlowError, match="is not JSON"):
        flows.figures(folder, ["baseline"])


def test_abstract_without_size_fails(tmp_path):
    with pytest.raises(FlowError, match="gives no SIZE"):
        flows.figures(flow(tmp_path, size="96"), ["baseline"])


def test_flow_time_without_a_number_fails(tmp_path):
    with pytest.raises(FlowError, match="holds no time"):
        flows.figures(flow(tmp_path, seconds=""), ["baseline"])


def test_command_prints_every_block_and_fails_on_left_violations(tmp_path, monkeypatch, capsys):
    from quflat import cli
    from quflat.block import gf16
    for version in flows.VERSIONS:
        route = dict(ROUTE, detailedroute__route__drc_errors=3 if version == "sabl" else 0)
        flow(tmp_path / "blocks", version, route=route)
    monkeypatch.setattr(gf16, "BUILD", tmp_path)
    assert cli.main(["gf16", "blocks"]) == 1
    out, err = capsys.readouterr()
    assert [line.split()[0] for line in out.splitlines()[1:]] == list(flows.VERSIONS)
    assert "sabl: the detailed route left 3 violations" in err


def test_command_without_routed_blocks_fails(tmp_path, monkeypatch, capsys):
    from quflat import cli
    from quflat.block import gf16
    monkeypatch.setattr(gf16, "BUILD", tmp_path)
    assert cli.main(["gf16", "blocks"]) == 1
    assert "run make blocks first" in capsys.readouterr().err
