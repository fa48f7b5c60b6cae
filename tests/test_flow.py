import importlib.util
import json
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("figures", Path(__file__).parents[1] / "flow" / "figures.py")
figures = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(figures)

VIOLATION = """violation type: Short
\tsrcs: net:_0855_ net:VSS
\tbbox = (107.4200, 26.3150) - (107.4350, 26.6050) on Layer Metal2
"""


def metrics(errors):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 396,
                       "detailedroute__route__drc_errors": errors})


def counts(slew=0, capacitance=0, fanout=0):
    return (f"max_slew_violations = {slew}\nmax_capacitance_violations = {capacitance}\n"
            f"max_fanout_violations = {fanout}\n")


def report(setup, hold, check="", electrical=None):
    electrical = counts() if electrical is None else electrical
    return (f"cells = 1406\ncore_area_um2 = 45418.1\n== check_setup\n{check}== end check_setup\n"
            "Startpoint: start (input port clocked by clk)\n   197.363   slack (MET)\n"
            f"== electrical\n{electrical}== end electrical\n"
            f"worst slack max {setup}\nworst slack min {hold}\n")


def final(slew=0, capacitance=0, fanout=0):
    rule = "=" * 74 + "\n"
    dash = "-" * 74 + "\n"
    return (f"\n{rule}finish max_slew_check_slack\n{dash}0.9312\n"
            f"\n{rule}finish max_slew_violation_count\n{dash}max slew violation count {slew}\n"
            f"\n{rule}finish max_fanout_violation_count\n{dash}max fanout violation count {fanout}\n"
            f"\n{rule}finish max_cap_violation_count\n{dash}max cap violation count {capacitance}\n"
            f"\n{rule}finish setup_violation_count\n{dash}setup violation count 0\n")


def test_route_violations_counted():
    print("the router's final count is read when its DRC report agrees")
    assert figures.route_violations(metrics(3), VIOLATION * 3) == 3
    assert figures.route_violations(metrics(0), "") == 0


@pytest.mark.parametrize("metrics_text, drc_text", [
    (metrics(0), VIOLATION),
    (metrics(2), ""),
    (json.dumps({"detailedroute__route__drc_errors__iter:0": 5}), ""),
    (json.dumps({"detailedroute__route__drc_errors": "none"}), ""),
    (json.dumps({"detailedroute__route__drc_errors": -1}), ""),
    ('{"detailedroute__route__drc_errors": ', ""),
])
def test_route_violations_garbled_fail(metrics_text, drc_text):
    print("a missing, garbled or disagreeing route count fails")
    with pytest.raises(figures.FigureError):
        figures.route_violations(metrics_text, drc_text)


def test_slacks_keep_sign():
    print("setup and hold slack are read with their sign")
    assert figures.slacks(report("24.1646", "-0.0312")) == pytest.approx((24.1646, -0.0312))


@pytest.mark.parametrize("text", [
    report("24.1646", "0.3338").replace("worst slack min 0.3338\n", ""),
    report("INF", "0.3338"),
    report("24.1646", "0.3338") + "worst slack max 20.0\n",
    report("24.16x", "0.3338"),
    report("24.1646", "0.3338", check="Warning: There is 1 unconstrained endpoint.\n  sync[0]/D\n"),
    report("24.1646", "0.3338").split("== end check_setup")[0],
    "",
])
def test_slacks_missing_or_unconstrained_fail(text):
    print("a missing, infinite, doubled or unconstrained slack fails")
    with pytest.raises(figures.FigureError):
        figures.slacks(text)


@pytest.mark.parametrize("slow, fast", [((20.0, 0.3), (24.0, 0.1)), ((24.0, 0.1), (20.0, 0.3))])
def test_figures_keep_corners_apart(slow, fast):
    print("each corner's slacks go to its own lines, whichever is worse")
    lines = figures.figures(metrics(0), "", report(*slow), report(*fast))
    assert lines == [
        "route_violations = 0",
        f"setup_slack_slow_ns = {slow[0]:.4f}",
        f"hold_slack_slow_ns = {slow[1]:.4f}",
        f"setup_slack_fast_ns = {fast[0]:.4f}",
        f"hold_slack_fast_ns = {fast[1]:.4f}",
    ]


def test_size_read():
    print("cell count and core area are read from the timing report")
    assert figures.size(report("1", "1")) == (1406, pytest.approx(45418.1))
    with pytest.raises(figures.FigureError):
        figures.size(report("1", "1").replace("cells = 1406", "cells = 0"))


FANOUT = ("max fanout\n\nPin  Limit Fanout  Slack\n"
          "clkbuf_0_clk/X   8   16   -8 (VIOLATED)\nclkbuf_1_clk/X   8   9   -1 (VIOLATED)\n")


def test_electrical_violations_counted():
    print("slew, capacitance and fanout counts are read apart from one corner's report")
    assert figures.electrical_violations(report("1", "1", electrical=FANOUT + counts(1, 3, 2))) == {
        "slew": 1, "capacitance": 3, "fanout": 2}
    assert figures.electrical_violations(report("1", "1")) == {"slew": 0, "capacitance": 0, "fanout": 0}


@pytest.mark.parametrize("text", [
    report("1", "1").replace("== end electrical", ""),
    report("1", "1").replace("max_fanout_violations = 0\n", ""),
    report("1", "1").replace("max_slew_violations = 0", "max_slew_violations = none"),
    report("1", "1").replace("max_slew_violations = 0", "max_slew_violations = -1"),
    report("1", "1", electrical=counts() + counts()),
    report("1", "1", electrical=FANOUT + counts()),
    report("1", "1", electrical=counts(fanout=2)).replace("== electrical", "== elec"),
    "",
])
def test_electrical_violations_garbled_fail(text):
    print("a missing, garbled, doubled or disagreeing electrical count fails")
    with pytest.raises(figures.FigureError):
        figures.electrical_violations(text)


def test_final_violations_counted():
    print("the final report's slew, capacitance and fanout counts are read apart")
    assert figures.final_violations(final(2, 5, 1)) == {"slew": 2, "capacitance": 5, "fanout": 1}
    assert figures.final_violations(final()) == {"slew": 0, "capacitance": 0, "fanout": 0}


@pytest.mark.parametrize("text", [
    final().replace("finish max_cap_violation_count\n", ""),
    final().replace("max cap violation count 0", "max cap violation count"),
    final().replace("max slew violation count 0", "max slew violation count 0.5"),
    final() + final(),
    final().split("finish max_fanout")[0],
    "",
])
def test_final_violations_garbled_fail(text):
    print("a final report without one of its counts, or with a garbled or doubled one, fails")
    with pytest.raises(figures.FigureError):
        figures.final_violations(text)


@pytest.mark.parametrize("slow, fast", [((0, 0, 3), (1, 0, 0)), ((1, 0, 0), (0, 0, 3))])
def test_worst_electrical_in_either_order(slow, fast):
    print("the worst report's total is taken, whichever corner it is")
    reports = {"final": dict(zip(figures.KINDS, (0, 2, 0))), "slow": dict(zip(figures.KINDS, slow)),
               "fast": dict(zip(figures.KINDS, fast))}
    assert figures.worst_electrical(reports) == 3
    with pytest.raises(figures.FigureError):
        figures.worst_electrical({})


def arguments_in(folder):
    return ["--metrics", str(folder / "route.json"), "--drc", str(folder / "drc.rpt"),
            "--final", str(folder / "6_finish.rpt"), "--slow", str(folder / "slow.log"),
            "--fast", str(folder / "fast.log")]


def test_main_prints_nothing_on_missing_report(tmp_path, capsys):
    print("a missing report ends the script with an error and no figure")
    (tmp_path / "route.json").write_text(metrics(0))
    (tmp_path / "drc.rpt").write_text("")
    (tmp_path / "6_finish.rpt").write_text(final())
    (tmp_path / "slow.log").write_text(report("24.0", "0.3"))
    capsys.readouterr()
    assert figures.main(arguments_in(tmp_path)) == 1
    assert capsys.readouterr().out == ""
    (tmp_path / "fast.log").write_text(report("20.0", "0.1"))
    assert figures.main(arguments_in(tmp_path)) == 0
    printed = capsys.readouterr().out
    assert "setup_slack_fast_ns = 20.0000" in printed
    assert "hold_slack_slow_ns = 0.3000" in printed
    assert "electrical_violations = 0" in printed
    (tmp_path / "6_finish.rpt").unlink()
    assert figures.main(arguments_in(tmp_path)) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("where", ["final", "slow", "fast"])
def test_main_fails_on_electrical_violations(tmp_path, capsys, where):
    print("a slew, capacitance or fanout violation in any report fails the flow")
    (tmp_path / "route.json").write_text(metrics(0))
    (tmp_path / "drc.rpt").write_text("")
    (tmp_path / "6_finish.rpt").write_text(final(capacitance=2) if where == "final" else final())
    for corner in ("slow", "fast"):
        electrical = FANOUT + counts(fanout=2) if corner == where else None
        (tmp_path / f"{corner}.log").write_text(report("24.0", "0.3", electrical=electrical))
    capsys.readouterr()
    assert figures.main(arguments_in(tmp_path)) == 1
    printed = capsys.readouterr().out
    print(printed)
    assert "electrical_violations = 2" in printed
