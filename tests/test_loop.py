import cmath
import math
import os
import subprocess
import sys

import pytest

from beard.loop import (CURRENT_RUN, RUN_LOG, VOLTAGE_RUN, MeasureError, boost_levels, check_operating_points,
                        loop_gain, peak_db, phase_margin, read_wrdata, thresholds, tian)

FREQUENCIES = [10 ** (index / 20.0) for index in range(0, 181)]
CONVERGED_LOG = ("Doing analysis at TEMP = 0.000000 and TNOM = 27.000000\n"
                 "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n") * 3
FALLBACK_LOG = CONVERGED_LOG + ("Doing analysis at TEMP = 0.000000 and TNOM = 27.000000\n"
                                "Warning: source stepping failed\nNote: Transient op started\n"
                                "Note: Transient op finished successfully\n")
CASES = [f"{loop}_{sensor}" for loop in ("gain", "buffer_idle", "buffer_precharge", "betamult")
         for sensor in ("50k", "1m")]


def two_pole(dc_gain, first_pole, second_pole):
    return lambda frequency: dc_gain / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / second_pole))


def exact_crossing(loop):
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return low


def exact_margin(loop):
    return 180.0 + math.degrees(cmath.phase(loop(exact_crossing(loop))))


def probe_data(loop, frequency, output_impedance=2e3, input_admittance=1e-4 + 3e-9j):
    # Build the four probe readings of a bilateral loop whose return ratio is loop(frequency).
    admittance = input_admittance * (1 + 1j * frequency / 1e5)
    source_gain = -loop(frequency) * (1 + output_impedance * admittance)
    determinant = 1 - source_gain + output_impedance * admittance
    return (1 / determinant, -admittance / determinant,
            output_impedance / determinant, (1 - source_gain) / determinant)


def write_runs(folder, loops):
    voltage_columns, current_columns = [], []
    for case in CASES:
        voltage_columns += [f"v(probe_{case})", f"i(vtian_{case})"]
    header = "frequency " + " ".join(f"{name} {name}" for name in voltage_columns)
    voltage_lines, current_lines = [header], [header]
    for frequency in FREQUENCIES:
        voltage_row, current_row = [f"{frequency:.8e}"], [f"{frequency:.8e}"]
        for case in CASES:
            a, b, c, d = probe_data(loops[case], frequency)
            voltage_row += [f"{value:.10e}" for value in (a.real, a.imag, b.real, b.imag)]
            current_row += [f"{value:.10e}" for value in (c.real, c.imag, d.real, d.imag)]
        voltage_lines.append(" ".join(voltage_row))
        current_lines.append(" ".join(current_row))
    (folder / VOLTAGE_RUN).write_text("\n".join(voltage_lines) + "\n")
    (folder / CURRENT_RUN).write_text("\n".join(current_lines) + "\n")
    (folder / RUN_LOG).write_text(CONVERGED_LOG)


def default_loops():
    loops = {case: two_pole(1000.0, 10.0, 2e4) for case in CASES}
    loops["betamult_50k"] = two_pole(90.0, 100.0, 1e7)
    loops["betamult_1m"] = two_pole(100.0, 10.0, 1e6)
    return loops


def run_module(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "beard.loop", "measure"], env=environment,
                          capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def test_tian_unilateral():
    gains = tian([1 / 51.0] * 2, [-1e-4 / 51.0] * 2, [0.0] * 2, [1.0] * 2)
    assert gains == pytest.approx([50.0, 50.0])


def test_known_margin(tmp_path):
    print("checking a two-pole loop of known margin")
    loop = two_pole(1000.0, 10.0, 2e4)
    write_runs(tmp_path, {case: loop for case in CASES})
    frequency, gains = loop_gain(read_wrdata(tmp_path / VOLTAGE_RUN), read_wrdata(tmp_path / CURRENT_RUN),
                                 "gain_50k")
    margin, crossing = phase_margin(frequency, gains)
    expected = exact_margin(loop)
    assert 60.0 < expected < 70.0
    assert margin == pytest.approx(expected, abs=0.5)
    assert crossing == pytest.approx(exact_crossing(loop), rel=0.02)


def test_double_gain_differs():
    print("checking that twice the gain gives a different margin")
    loop = two_pole(2000.0, 10.0, 2e4)
    gains = [loop(frequency) for frequency in FREQUENCIES]
    margin, _ = phase_margin(FREQUENCIES, gains)
    assert margin == pytest.approx(exact_margin(loop), abs=0.5)
    assert abs(margin - exact_margin(two_pole(1000.0, 10.0, 2e4))) > 8.0


def test_sign_error_fails():
    print("checking that positive feedback fails")
    loop = two_pole(-1000.0, 10.0, 2e4)
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCIES, [loop(frequency) for frequency in FREQUENCIES])


def test_never_crosses_fails():
    print("checking loops that never cross unity")
    low = two_pole(0.5, 10.0, 2e4)
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCIES, [low(frequency) for frequency in FREQUENCIES])
    high = two_pole(1e12, 1e6, 1e8)
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCIES, [high(frequency) for frequency in FREQUENCIES])


@pytest.mark.parametrize("order", ["50k_worse", "1m_worse"])
def test_worst_of_both_orders(tmp_path, order):
    print(f"checking worst-of selection with the {order.replace('_', ' ')}")
    loops = default_loops()
    poor, good = two_pole(1000.0, 10.0, 8e3), two_pole(1000.0, 10.0, 8e4)
    first, second = (poor, good) if order == "50k_worse" else (good, poor)
    for loop in ("gain", "buffer_idle", "buffer_precharge"):
        loops[f"{loop}_50k"], loops[f"{loop}_1m"] = first, second
    write_runs(tmp_path, loops)
    result = run_module(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    for loop in ("gain", "buffer_idle", "buffer_precharge"):
        assert values[f"pm_{loop}_deg"] == pytest.approx(exact_margin(poor), abs=0.5)
    assert values["betamult_loop_peak_db"] == pytest.approx(20 * math.log10(100.0), abs=0.05)


def test_peak():
    gains = [0.5, 2.0 + 0j, -4.0, 1.0]
    assert peak_db(gains) == pytest.approx(12.0412, abs=1e-3)
    assert peak_db(list(reversed(gains))) == pytest.approx(12.0412, abs=1e-3)


def test_probe_outside_loop_fails():
    print("checking a probe that reads no loop")
    with pytest.raises(MeasureError):
        peak_db([1e-9, 3e-10j])


def test_truncated_file_fails(tmp_path):
    print("checking a truncated probe file")
    write_runs(tmp_path, default_loops())
    path = tmp_path / CURRENT_RUN
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    result = run_module(tmp_path)
    assert result.returncode != 0
    assert "line" in result.stderr


def test_garbled_file_fails(tmp_path):
    print("checking a garbled probe file")
    write_runs(tmp_path, default_loops())
    path = tmp_path / VOLTAGE_RUN
    lines = path.read_text().splitlines()
    fields = lines[40].split()
    fields[3] = "nan"
    lines[40] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert run_module(tmp_path).returncode != 0
    fields[3] = "1.0e-3x"
    lines[40] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert run_module(tmp_path).returncode != 0


def test_missing_input_fails(tmp_path):
    print("checking a missing probe file and a missing probe")
    result = run_module(tmp_path)
    assert result.returncode != 0
    write_runs(tmp_path, default_loops())
    path = tmp_path / VOLTAGE_RUN
    path.write_text(path.read_text().replace("v(probe_gain_1m)", "v(probe_other)"))
    assert run_module(tmp_path).returncode != 0
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt")


def test_converged_operating_points(tmp_path):
    print("checking a log whose operating points all converged")
    path = tmp_path / RUN_LOG
    path.write_text(CONVERGED_LOG)
    assert check_operating_points(path) == 3


def test_fallback_operating_point_fails(tmp_path):
    print("checking a log with a transient operating point")
    write_runs(tmp_path, default_loops())
    (tmp_path / RUN_LOG).write_text(FALLBACK_LOG)
    with pytest.raises(MeasureError, match="1 of 4"):
        check_operating_points(tmp_path / RUN_LOG)
    result = run_module(tmp_path)
    assert result.returncode != 0
    assert "fell back" in result.stderr


def test_missing_or_empty_log_fails(tmp_path):
    print("checking a missing and an empty simulator log")
    write_runs(tmp_path, default_loops())
    (tmp_path / RUN_LOG).unlink()
    assert run_module(tmp_path).returncode != 0
    (tmp_path / RUN_LOG).write_text("")
    with pytest.raises(MeasureError):
        check_operating_points(tmp_path / RUN_LOG)


BOOST_LOG = ("boost_hold_50k_v = 1.12842\nboost_hold_1m_v = 1.12845\n"
             "boost_precharge_50k_v = 1.12842\nboost_precharge_1m_v = 1.12845\n")
THRESHOLD_LOG = "vth_50k_v = 3.7608e-01\nvth_1m_v = 3.7473e-01\n"


def test_boost_levels(tmp_path):
    print("checking the boost levels that the stability deck takes")
    path = tmp_path / RUN_LOG
    path.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" + BOOST_LOG)
    levels = boost_levels(path)
    assert levels["boost_precharge_1m"] == pytest.approx(1.12845)
    assert len(levels) == 4


def test_thresholds(tmp_path):
    print("checking the thresholds of the stability deck's first run")
    path = tmp_path / RUN_LOG
    path.write_text("sense_50k_mv = 3.7541e+01\n" + THRESHOLD_LOG)
    assert thresholds(path) == {"vth_50k": pytest.approx(0.37608), "vth_1m": pytest.approx(0.37473)}
    for bad in ("vth_1m_v = nan\n", "vth_1m_v = 0.04\n", "vth_1m_v = \n", ""):
        path.write_text(THRESHOLD_LOG.replace("vth_1m_v = 3.7473e-01\n", bad))
        with pytest.raises(MeasureError):
            thresholds(path)


@pytest.mark.parametrize("change", [("boost_hold_1m_v = 1.12845\n", ""),
                                    ("boost_precharge_50k_v = 1.12842", "boost_precharge_50k_v = "),
                                    ("boost_precharge_50k_v = 1.12842", "boost_precharge_50k_v = 0.01"),
                                    ("boost_hold_50k_v = 1.12842", "boost_hold_50k_v = inf"),
                                    ("boost_hold_50k_v = 1.12842\n", "boost_hold_50k_v = 1.12842\n" * 2)])
def test_bad_boost_levels_fail(tmp_path, change):
    print(f"checking that {change[0].strip()!r} made {change[1].strip()!r} fails")
    path = tmp_path / RUN_LOG
    path.write_text(BOOST_LOG.replace(*change))
    with pytest.raises(MeasureError):
        boost_levels(path)
    with pytest.raises(MeasureError):
        boost_levels(tmp_path / "absent.log")


def test_gain_core_post(tmp_path):
    print("checking the drawn gain core's post on probe runs of a known margin")
    loop = two_pole(1000.0, 10.0, 2e4)
    write_runs(tmp_path, {case: loop for case in CASES})
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "beard.gain_loop"], env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["pm_gain_deg"] == pytest.approx(exact_margin(loop), abs=0.5)
    (tmp_path / CURRENT_RUN).unlink()
    assert subprocess.run([sys.executable, "-m", "beard.gain_loop"], env=environment).returncode != 0
