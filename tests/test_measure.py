import math

import pytest

from beard.measure import (MeasureError, average, code_from_bits, code_from_logic, crossing, edges,
                           line_error_pct, settle_time, vcd_final, width, worst)


def pulse(start, stop, step=0.1e-6, end=30e-6, edge=5e-9):
    times, values = [], []
    t = 0.0
    while t <= end:
        times.append(t)
        values.append(1.2 if start + edge < t < stop else 0.0)
        t += step
    return times, values


def test_width_off_grid():
    times = [index * 7e-9 for index in range(4000)]
    release = [1.2 if t > 1.013e-6 else 0.0 for t in times]
    output = [1.2 if t > 13.271e-6 else 0.0 for t in times]
    measured = width(times, release, output, 0.6)
    assert measured == pytest.approx(12.258e-6, abs=8e-9)


def test_width_swapped_edge_differs():
    times = [index * 5e-9 for index in range(3000)]
    wave = [1.2 if 2e-6 < t < 9e-6 else 0.0 for t in times]
    rising_to_falling = width(times, wave, wave, 0.6, True, False)
    assert rising_to_falling == pytest.approx(7e-6, abs=6e-9)
    with pytest.raises(MeasureError):
        width(times, wave, wave, 0.6, False, False, after=10e-6)


def test_crossing_sign():
    times = [0.0, 1.0, 2.0]
    assert crossing(times, [0.0, 1.0, 2.0], 0.5, True) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        crossing(times, [0.0, 1.0, 2.0], 0.5, False)


def test_truncated_and_garbled_fail():
    with pytest.raises(MeasureError):
        crossing([0.0], [0.0], 0.5, True)
    with pytest.raises(MeasureError):
        crossing([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0], 0.5, True)
    with pytest.raises(MeasureError):
        settle_time([0.0, 1.0], [1.0])


def test_settle_time():
    times = [index * 1e-6 for index in range(300)]
    values = [1.0 - math.exp(-t / 20e-6) for t in times]
    expected = -20e-6 * math.log(0.01 * (1.0 - math.exp(-299e-6 / 20e-6)) / math.exp(0))
    assert settle_time(times, values) == pytest.approx(expected, abs=1.5e-6)


def test_worst_both_orders():
    assert worst([61.0, 57.5]) == 57.5
    assert worst([57.5, 61.0]) == 57.5
    assert worst([12.0, 180.0], lower_is_worse=False) == 180.0
    assert worst([180.0, 12.0], lower_is_worse=False) == 180.0
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([1.0, None])


def test_line_error():
    assert line_error_pct([50e3, 100e3, 200e3], [12.5e-6, 25e-6, 50e-6]) == pytest.approx(0.0, abs=1e-9)
    bent = line_error_pct([50e3, 100e3, 200e3], [12.5e-6, 25e-6, 51e-6])
    assert 0.3 < bent < 2.0
    assert line_error_pct([50e3, 100e3, 200e3], [25e-6, 50e-6, 100e-6]) == pytest.approx(0.0, abs=1e-9)


def test_edges_both_directions():
    times = [index * 1e-9 for index in range(1000)]
    wave = [1.2 if (100.5e-9 < t < 300.5e-9) or (600.5e-9 < t < 900.5e-9) else 0.0 for t in times]
    assert edges(times, wave, 0.6, True) == pytest.approx([100.5e-9, 600.5e-9], abs=1e-12)
    assert edges(times, wave, 0.6, False) == pytest.approx([300.5e-9, 900.5e-9], abs=1e-12)
    with pytest.raises(MeasureError):
        edges(times[:1], wave[:1], 0.6, True)


def test_average_known():
    times = [0.0, 1.0, 2.0, 4.0]
    values = [0.0, 2.0, 2.0, 6.0]
    assert average(times, values, 0.0, 4.0) == pytest.approx((1.0 + 2.0 + 8.0) / 4.0)
    assert average(times, values, 0.5, 1.5) == pytest.approx(1.75)
    with pytest.raises(MeasureError):
        average(times, values, 1.0, 5.0)
    with pytest.raises(MeasureError):
        average(times, [0.0, float("nan"), 1.0, 1.0], 0.0, 4.0)


def test_code_from_bits():
    assert code_from_bits([1.2, 0.0, 0.0, 1.19], 0.6) == 9
    assert code_from_bits([0.0, 0.0, 1.2, 0.0], 0.6) == 2
    with pytest.raises(MeasureError):
        code_from_bits([1.2, 0.61], 0.6)
    with pytest.raises(MeasureError):
        code_from_bits([], 0.6)


DUMP = """$date December 22, 2026 $end
$version ngspice 45 $end
$timescale 1 ps $end
$var wire 1 ! code2_d $end
$var wire 1 " code1_d $end
$var wire 1 # code0_d $end
$var wire 1 $ done_d $end
$enddefinitions $end
$dumpvars
0!
0"
0#
0$
$end
#52000
1"
#113303100
1!
0"
1#
1$
"""


def test_vcd_last_states():
    states = vcd_final(DUMP, ["code2_d", "code1_d", "code0_d", "done_d"])
    assert states == {"code2_d": "1", "code1_d": "0", "code0_d": "1", "done_d": "1"}
    assert code_from_logic([states[name] for name in ("code2_d", "code1_d", "code0_d")]) == 5


def test_vcd_missing_or_garbled_fails():
    with pytest.raises(MeasureError):
        vcd_final(DUMP, ["code3_d"])
    with pytest.raises(MeasureError):
        vcd_final(DUMP.replace("1#\n", "1?\n"), ["code0_d"])
    with pytest.raises(MeasureError):
        vcd_final(DUMP.split("$enddefinitions")[0], ["code0_d"])
    with pytest.raises(MeasureError):
        vcd_final("", ["code0_d"])


def test_code_from_logic_order_and_unknowns():
    assert code_from_logic(["1", "0", "1", "1", "0", "0"]) == 44
    assert code_from_logic(["0", "0", "1", "1", "0", "1"]) == 13
    with pytest.raises(MeasureError):
        code_from_logic(["1", "x"])
    with pytest.raises(MeasureError):
        code_from_logic([])
