import math

import pytest

from beard import startup
from beard.measure import MeasureError

RESISTANCE = 1e6
STEP = 0.5e-6


def record(path, currents, step=STEP, resistance=RESISTANCE):
    lines = []
    for index, current in enumerate(currents):
        time = index * step
        lines.append(f"{time:.6e} {current:.6e} {time:.6e} {current * resistance:.6e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def good_start(tau=20e-6, final=37e-9, end=400e-6):
    # Rise with a time constant tau, so the 1 % point lies at tau ln 100
    count = int(end / STEP) + 1
    return [final * (1.0 - math.exp(-index * STEP / tau)) for index in range(count)]


def test_good_start_settles_at_known_time(tmp_path):
    times, currents, voltages = startup.read_record(record(tmp_path / "good.txt", good_start()))
    settled, reason = startup.judge(times, currents, voltages, 27.0)
    print(f"settled after {settled:.2f} us")
    assert reason is None
    assert settled == pytest.approx(20.0 * math.log(100.0), abs=1.0)


def test_slower_start_is_not_mistaken_for_a_faster_one(tmp_path):
    times, currents, voltages = startup.read_record(record(tmp_path / "slow.txt", good_start(tau=40e-6)))
    settled, reason = startup.judge(times, currents, voltages, 27.0)
    assert reason is None
    assert settled == pytest.approx(40.0 * math.log(100.0), abs=1.0)


def test_dead_bias_fails(tmp_path):
    # A dead loop settles at picoamps of leakage within microseconds
    dead = [3e-12 * (1.0 - math.exp(-index * STEP / 2e-6)) for index in range(801)]
    times, currents, voltages = startup.read_record(record(tmp_path / "dead.txt", dead))
    settled, reason = startup.judge(times, currents, voltages, 0.0)
    print(f"dead bias: {reason}")
    assert settled is None
    assert "V(SENSE)" in reason


def test_current_still_moving_fails(tmp_path):
    count = 801
    moving = [37e-9 * (1.0 + 0.1 * index / count) for index in range(count)]
    times, currents, voltages = startup.read_record(record(tmp_path / "moving.txt", moving))
    settled, reason = startup.judge(times, currents, voltages, 27.0)
    print(f"moving current: {reason}")
    assert settled is None
    assert "last fifth" in reason


def test_sensor_voltage_follows_temperature():
    assert startup.sensor_voltage(27.0) == pytest.approx(35.84e-3, rel=1e-3)
    assert startup.sensor_voltage(70.0) == pytest.approx(40.97e-3, rel=1e-3)


def test_truncated_file_fails(tmp_path):
    path = record(tmp_path / "short.txt", good_start()[:5])
    with pytest.raises(MeasureError):
        startup.read_record(path)


def test_cut_line_fails(tmp_path):
    path = record(tmp_path / "cut.txt", good_start())
    text = path.read_text()
    path.write_text(text[: len(text) // 2 + 7])
    with pytest.raises(MeasureError):
        startup.read_record(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0.0 1e-9 0.0 nonsense\n" * 20)
    with pytest.raises(MeasureError):
        startup.read_record(path)


def test_missing_files_print_failing_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert startup.main() != 0
    output = capsys.readouterr().out
    print(output)
    assert "settle_50k_us = 1e+09" in output
    assert "settle_1m_us = 1e+09" in output


def test_missing_temperature_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert startup.main() != 0
    assert "settle_1m_us = 1e+09" in capsys.readouterr().out


def test_good_run_prints_both_figures(tmp_path, monkeypatch, capsys):
    record(tmp_path / "startup_50k.txt", good_start(tau=5e-6, final=0.72e-6), resistance=50e3)
    record(tmp_path / "startup_1m.txt", good_start())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert startup.main() == 0
    output = capsys.readouterr().out
    print(output)
    assert "settle_50k_us = 23." in output
    assert "settle_1m_us = 9" in output


def test_dead_bias_prints_a_failing_figure(tmp_path, monkeypatch, capsys):
    # A judged dead bias is a result that fails the row, not a run that could not be read
    dead = [3e-12 * (1.0 - math.exp(-index * STEP / 2e-6)) for index in range(801)]
    record(tmp_path / "startup_50k.txt", good_start(tau=5e-6, final=0.72e-6), resistance=50e3)
    record(tmp_path / "startup_1m.txt", dead)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert startup.main() == 0
    output = capsys.readouterr().out
    print(output)
    assert "1m FAILED" in output
    assert "settle_1m_us = 1e+09" in output
