import math

import pytest

from beard import short
from beard.measure import MeasureError

STEP = 1e-6
CONTACT = 0.4e-3
RELEASE = 1e-3
RESISTANCE = 50e3
FINAL = 0.75e-6
SUPPLY = 1.2


def record(path, supply_in_short=10e-6, tau=5e-6, release=True, end=1.4e-3, rise=2e-6, fall=3e-6,
           detected=True):
    # Supply current steps from the short's figure to 5 uA at the release, and the sensor
    # current rises with time constant tau, so the 1 % point lies at tau ln 100 after it.
    # SHORT is high from rise after the contact to fall after the release.
    lines = []
    for index in range(int(round(end / STEP)) + 1):
        time = index * STEP
        opened = release and index >= round(RELEASE / STEP)
        shorted = index >= round(CONTACT / STEP) and not opened
        supply = 5e-6 if opened else supply_in_short
        current = FINAL * (1.0 - math.exp(-(time - RELEASE) / tau)) if opened else 0.0
        control = 1.2 if shorted else 0.0
        steps = (round((CONTACT + rise) / STEP), round((RELEASE + fall) / STEP) if release else index + 1)
        high = detected and steps[0] <= index < steps[1]
        short_level = 0.98 * SUPPLY if high else 0.01 * SUPPLY
        values = (supply, current, current * RESISTANCE, 0.6, 0.5, control, short_level, SUPPLY)
        lines.append(" ".join(f"{time:.9e} {value:.9e}" for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_short_figures_have_known_values(tmp_path):
    times, waves = short.read_record(record(tmp_path / "short.txt"))
    figures, reason = short.judge(times, waves, 27.0)
    print(figures)
    assert reason is None
    assert figures["supply_ua"] == pytest.approx(10.0, rel=1e-3)
    assert figures["vth_mv"] == pytest.approx(600.0, rel=1e-6)
    # The release is timed where the control falls through 1.1 V, 0.917 us before the step
    assert figures["recovery_us"] == pytest.approx(5.0 * math.log(100.0) + 0.917, abs=1.2)
    assert figures["short_before"] == pytest.approx(0.01)
    assert figures["short_during"] == pytest.approx(0.98)
    assert figures["short_after"] == pytest.approx(0.01)


def test_detector_edges_have_known_times(tmp_path):
    # The contact and release are timed where the control crosses 0.1 V and 1.1 V, 0.917 us
    # before each step, and SHORT crosses half of VDDA 0.495 us before its rising step and
    # 0.505 us before its falling one
    times, waves = short.read_record(record(tmp_path / "edges.txt", rise=20e-6, fall=6e-6))
    figures, _ = short.judge(times, waves, 27.0)
    print(figures)
    assert figures["short_rise_us"] == pytest.approx(20.0 + 0.917 - 0.495, abs=0.01)
    assert figures["short_fall_us"] == pytest.approx(6.0 + 0.917 - 0.505, abs=0.01)


def test_slower_detector_reads_longer(tmp_path):
    fast = short.judge(*short.read_record(record(tmp_path / "fast.txt", rise=10e-6, fall=10e-6)), 27.0)[0]
    slow = short.judge(*short.read_record(record(tmp_path / "slow.txt", rise=40e-6, fall=30e-6)), 27.0)[0]
    print(fast, slow)
    assert slow["short_rise_us"] - fast["short_rise_us"] == pytest.approx(30.0, abs=0.1)
    assert slow["short_fall_us"] - fast["short_fall_us"] == pytest.approx(20.0, abs=0.1)


def test_detector_that_never_rises_gives_levels_alone(tmp_path):
    times, waves = short.read_record(record(tmp_path / "quiet.txt", detected=False))
    figures, _ = short.judge(times, waves, 27.0)
    assert "short_rise_us" not in figures and "short_fall_us" not in figures
    assert figures["short_during"] == pytest.approx(0.01)


def test_detector_held_high_reads_high_after(tmp_path):
    times, waves = short.read_record(record(tmp_path / "stuck.txt", fall=1.0))
    figures, _ = short.judge(times, waves, 27.0)
    assert "short_fall_us" not in figures
    assert figures["short_after"] == pytest.approx(0.98)


def test_slower_recovery_reads_longer(tmp_path):
    fast = short.judge(*short.read_record(record(tmp_path / "fast.txt", tau=5e-6)), 27.0)[0]
    slow = short.judge(*short.read_record(record(tmp_path / "slow.txt", tau=10e-6)), 27.0)[0]
    print(f"fast {fast['recovery_us']:.2f} us, slow {slow['recovery_us']:.2f} us")
    assert slow["recovery_us"] == pytest.approx(2.0 * fast["recovery_us"], rel=0.1)


def test_short_never_released_fails(tmp_path):
    times, waves = short.read_record(record(tmp_path / "held.txt", release=False))
    with pytest.raises(MeasureError):
        short.judge(times, waves, 27.0)


def test_record_that_stops_early_fails(tmp_path):
    with pytest.raises(MeasureError):
        short.read_record(record(tmp_path / "early.txt", end=1.1e-3))


def test_garbled_line_fails(tmp_path):
    path = record(tmp_path / "garbled.txt")
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        short.read_record(path)


def write_log(folder, name, supply_ua):
    run = folder / name
    run.mkdir(parents=True)
    edges = "" if "1000000000000000.0" in name else "short_rise_us = 2\nshort_fall_us = 3\n"
    (run / short.POST_LOG).write_text(
        f"short: reading {run}\nsupply_ua = {supply_ua}\nsense_mv = 1\nvth_mv = 600\nrecovery_us = 5\n"
        f"short_before = 0.01\nshort_during = 0.98\nshort_after = 0.02\n{edges}")


def write_corner(folder, corner, reference_ua, short_ua):
    for rsense in short.SENSORS:
        write_log(folder / corner, f"{corner}_rsense_{rsense}_rshort_1000000000000000.0", reference_ua)
        write_log(folder / corner, f"{corner}_rsense_{rsense}_rshort_1.0", short_ua)
        write_log(folder / corner, f"{corner}_rsense_{rsense}_rshort_1k", short_ua)


def test_summary_compares_with_twice_each_corners_reference(tmp_path):
    write_corner(tmp_path, "tt", 5.0, 15.0)
    write_corner(tmp_path, "fast_hot", 6.0, 9.0)
    table = short.summary(tmp_path)
    print(table)
    assert "| tt | 50k | 1 | 15.000 | 10.000 | 3.00 |" in table
    assert "| fast_hot | 50k | 1 | 9.000 | 12.000 | 1.50 |" in table
    assert "| 0.010, 0.980, 0.020 | 2.000, 3.000 |" in table
    assert "| 0.010, 0.980, 0.020 | none |" in table


def test_summary_without_detector_edge_fails(tmp_path):
    write_corner(tmp_path, "tt", 5.0, 15.0)
    log = tmp_path / "tt" / "tt_rsense_50k_rshort_1k" / short.POST_LOG
    log.write_text(log.read_text().replace("short_fall_us = 3\n", ""))
    with pytest.raises(MeasureError):
        short.summary(tmp_path)


def test_resistances_read_with_their_suffix():
    assert short.ohms("1.0") == 1.0
    assert short.ohms("1k") == 1e3
    assert short.ohms("1meg") == 1e6
    assert short.ohms("1000000000000000.0") == 1e15
    with pytest.raises(MeasureError):
        short.ohms("1kohm")


def test_summary_without_reference_fails(tmp_path):
    write_log(tmp_path / "tt", "tt_rsense_50k_rshort_1.0", 15.0)
    with pytest.raises(MeasureError):
        short.summary(tmp_path)


def test_summary_with_missing_run_fails(tmp_path):
    write_corner(tmp_path, "tt", 5.0, 15.0)
    missing = tmp_path / "tt" / "tt_rsense_1meg_rshort_1k" / short.POST_LOG
    missing.unlink()
    with pytest.raises(MeasureError, match="tt 1meg 1000"):
        short.summary(tmp_path)


def test_summary_with_missing_figure_fails(tmp_path):
    write_log(tmp_path / "tt", "tt_rsense_50k_rshort_1000000000000000.0", 5.0)
    log = tmp_path / "tt" / "tt_rsense_50k_rshort_1000000000000000.0" / short.POST_LOG
    log.write_text(log.read_text().replace("vth_mv = 600\n", ""))
    with pytest.raises(MeasureError):
        short.summary(tmp_path)
