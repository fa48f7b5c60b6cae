import re

import pytest

from beard import convert, gain_stage, measure, offset, spice


def instances(text):
    """Instance lines of a deck, in netlist order."""
    return [line.split()[0].lower() for line in text.splitlines() if line[:1] in ("X", "x")]


def test_front_end_draws_first_in_every_deck():
    print("Xafe is the first instance of the conversion deck and of the solve deck")
    body = (spice.ROOT / "benches/converter.sp").read_text()
    assert instances(body)[0] == "xafe"
    solve = gain_stage.track_deck("header.spice", "cells.spice", 1.2, 32, "op")
    assert instances(solve) == ["xafe"]
    assert re.search(r"^\.include .*spice/beard_afe\.sp$", solve, re.MULTILINE)


def test_solve_deck_holds_track():
    print("the solve deck closes the hold and reset switches and opens the rest")
    text = gain_stage.track_deck("header.spice", "cells.spice", 1.08, 5, "op")
    levels = dict(re.findall(r"^V(\w+) \1 0 (\S+)$", text, re.MULTILINE))
    for name in ("hold", "resetsw", "sharereset"):
        assert float(levels[name]) == pytest.approx(1.08)
    for name in ("ramp_en", "share", "precharge", "drive", "clear"):
        assert float(levels[name]) == 0.0
    for switch in ("xhold", "xreset", "xcsreset"):
        assert re.search(rf"^Rboost_{switch} boost_{switch} xafe\.{switch}\.gate 1e12$", text, re.MULTILINE)
    trims = dict(re.findall(r"^Vtrim(\d) trim\d 0 (\S+)$", text, re.MULTILINE))
    assert [float(trims[str(bit)]) for bit in range(6)] == gain_stage.code_bits(5, 1.08)


def test_controls_read_the_front_end_nodes():
    print("trim and threshold solves read the gain stage inside the front end")
    trim = offset.offset_control(27, gain_stage.AFE_NODES)
    assert "1000 * (v(xafe.tap) - v(sense))" in trim
    assert "v(TAP)" not in trim
    assert "v(TAP)" in offset.offset_control(27)
    for temperature in (0.0, 27.0, 70.0):
        threshold = gain_stage.threshold_control(temperature, nodes=gain_stage.AFE_NODES)
        assert "v(xafe.vref)" in threshold and "v(OUT)" not in threshold
        assert "v(OUT)" in gain_stage.threshold_control(temperature)


def test_start_voltages_from_the_front_end():
    print("the front end's string nodes map onto the converter unchanged")
    nodes = {"v(xafe.vref)": 0.38, "v(xafe.tap)": 0.038, "v(sense)": 0.037, "i(vsupply)": -1e-6,
             "v(xafe.xota.tail)": 0.6, "v(n.xafe.xdiv.xm2.nsg13_lv_pmos#gp)": 0.1}
    nodes.update({f"v(xafe.xdiv.n{step})": 0.038 * step for step in range(2, 10)})
    start = gain_stage.start_voltages(0.3801, nodes)
    assert start["xafe.vth"] == pytest.approx(0.3801)
    assert start["xafe.vref"] == pytest.approx(0.38)
    assert start["xafe.tap"] == pytest.approx(0.038)
    assert start["xafe.xdiv.n5"] == pytest.approx(0.19)
    assert "xafe.xota.tail" not in start and "sense" not in start
    assert not any("#" in name for name in start)


def test_start_voltages_hold_the_string_ports():
    print("the string's port nodes of the gain-stage and front-end solves map onto the converter's")
    stage = {"v(out)": 0.38, "v(tap)": 0.038}
    stage.update({f"v(d{step})": 0.038 * step for step in range(2, 10)})
    start = gain_stage.start_voltages(0.3801, stage)
    assert start["xafe.div2"] == pytest.approx(0.076)
    assert start["xafe.div9"] == pytest.approx(0.342)
    front = {"v(xafe.vref)": 0.38, "v(xafe.tap)": 0.038}
    front.update({f"v(xafe.div{step})": 0.038 * step for step in range(2, 10)})
    start = gain_stage.start_voltages(0.3801, front)
    assert start["xafe.div5"] == pytest.approx(0.19)
    assert start["xafe.div7"] == pytest.approx(0.266)
    with pytest.raises(spice.SimulationError):
        gain_stage.start_voltages(0.38, {"v(out)": 0.38, "v(tap)": 0.038})


def test_value_at_interpolates():
    print("a wave read between two points is interpolated, and outside the record it fails")
    times = [0.0, 1e-6, 3e-6]
    values = [0.0, 0.2, 0.6]
    assert convert.value_at(times, values, 2e-6) == pytest.approx(0.4)
    assert convert.value_at(times, values, 1e-6) == pytest.approx(0.2)
    with pytest.raises(measure.MeasureError):
        convert.value_at(times, values, 4e-6)
