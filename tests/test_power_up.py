import math

import pytest

from beard import power_up
from beard.measure import MeasureError

VDD = 1.2
SENSE = 0.0374
VREF = 0.3743
TAP = 0.03742
STEP = 10e-6
TAU = 1e-3
START_ERROR = -0.3
# CLEAR steps between the 100 us and 110 us samples, so it crosses half the supply at 105 us
RELEASE = 102e-6


def record_text(tau=TAU, end=power_up.RECORD_S, sense=SENSE, release=RELEASE, start_error=START_ERROR, creep=0.0):
    # VREF and C_h approach the settled level exponentially, plus a linear creep in volts per second
    lines = []
    for index in range(int(round(end / STEP)) + 1):
        time = index * STEP
        vref = VREF + start_error * math.exp(-time / tau) + creep * time
        tap = TAP + 0.01 * math.exp(-time / tau)
        clear = VDD if time < release else 0.0
        values = (VDD, sense, vref, vref, tap, clear)
        lines.append(" ".join(f"{time:.10e} {value:.10e}" for value in values))
    return "\n".join(lines) + "\n"


def run_folder(path, record=None, log="Doing analysis at TEMP = 27.000000\n"):
    path.mkdir(exist_ok=True)
    if record is not None:
        (path / power_up.RECORD_FILE).write_text(record)
    (path / power_up.RUN_LOG).write_text(log)
    return path


def figures_of(text):
    values = {}
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            values[name] = float(value)
    return values


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    status = power_up.main()
    output = capsys.readouterr().out
    print(output)
    return status, figures_of(output)


def test_good_record_settles_at_known_time(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path / "good", record_text())
    status, figures = run_main(folder, monkeypatch, capsys)
    expected_ms = TAU * math.log(abs(START_ERROR) * 1e3 / power_up.TOLERANCE_MV) * 1e3
    assert status == 0
    assert figures["vref_error_mv"] == pytest.approx(START_ERROR * 1e3 * math.exp(-0.512), rel=1e-3)
    assert figures["vref_settle_ms"] == pytest.approx(expected_ms, abs=0.02)
    assert figures["hold_settle_ms"] == pytest.approx(expected_ms, abs=0.02)
    assert figures["settled_gain"] == pytest.approx(VREF / SENSE, rel=1e-5)
    assert abs(figures["hold_end_drift_mv"]) < 1e-6
    assert figures["clear_release_us"] == pytest.approx(105.0, abs=0.01)
    assert figures["hold_settle_clocks"] == pytest.approx(expected_ms * 4000, abs=100)


def test_clear_never_high_fails(tmp_path, monkeypatch, capsys):
    print("a record without the clamp pulse cannot be judged")
    folder = run_folder(tmp_path / "no_clear", record_text(release=-1.0))
    status, figures = run_main(folder, monkeypatch, capsys)
    assert status == 1
    assert not figures


def test_clear_stuck_high_fails(tmp_path, monkeypatch, capsys):
    print("a clamp that is never released cannot be judged")
    folder = run_folder(tmp_path / "stuck", record_text(release=1.0))
    status, _ = run_main(folder, monkeypatch, capsys)
    assert status == 1


def test_unsettled_record_prints_the_sentinel(tmp_path, monkeypatch, capsys):
    # 30 mV below with a 50 ms time constant keeps VREF/SENSE near 10 at the end
    folder = run_folder(tmp_path / "slow", record_text(tau=50e-3, start_error=-0.03))
    status, figures = run_main(folder, monkeypatch, capsys)
    assert status == 0
    assert figures["vref_settle_ms"] == power_up.NEVER_MS
    # The slope over the record's last fifth is close to the exponential's at that window's middle
    window_ms = power_up.END_FRACTION * power_up.RECORD_S * 1e3
    middle_ms = power_up.RECORD_S * 1e3 - window_ms / 2
    expected_slope = 30.0 / 50.0 * math.exp(-middle_ms / 50.0)
    assert figures["vref_end_slope_mv_per_ms"] == pytest.approx(expected_slope, rel=1e-2)
    assert figures["vref_end_drift_mv"] == pytest.approx(window_ms * expected_slope, rel=1e-2)


def test_both_directions_keep_their_sign(tmp_path, monkeypatch, capsys):
    for start_error in (0.3, -0.2):
        print(f"approach from {start_error * 1e3:+.0f} mV")
        folder = run_folder(tmp_path / f"from_{start_error:+.1f}", record_text(start_error=start_error))
        status, figures = run_main(folder, monkeypatch, capsys)
        expected_ms = TAU * math.log(abs(start_error) * 1e3 / power_up.TOLERANCE_MV) * 1e3
        assert status == 0
        assert figures["hold_error_mv"] == pytest.approx(start_error * 1e3 * math.exp(-0.512), rel=1e-3)
        assert figures["hold_settle_ms"] == pytest.approx(expected_ms, abs=0.02)


def test_creeping_end_is_unsettled(tmp_path, monkeypatch, capsys):
    # 6 uV/ms of creep stays within tolerance of the final value over the last 33 ms but drifts
    # by 6 uV a millisecond of the record's last fifth
    folder = run_folder(tmp_path / "creep", record_text(creep=0.006e-3 / 1e-3))
    status, figures = run_main(folder, monkeypatch, capsys)
    assert status == 0
    window_ms = power_up.END_FRACTION * power_up.RECORD_S * 1e3
    assert figures["vref_end_drift_mv"] == pytest.approx(0.006 * window_ms, rel=1e-3)
    assert figures["vref_settle_ms"] == power_up.NEVER_MS
    assert figures["hold_settle_ms"] == power_up.NEVER_MS
    assert "hold_settle_clocks" not in figures


def test_late_entry_counts_as_unsettled():
    # Within tolerance only over the last tenth of the record
    times = [index * 1e-3 for index in range(21)]
    errors = [-1.0] * 19 + [0.1, 0.1]
    assert power_up.settle_time(times, errors) is None


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path / "missing", None)
    status, figures = run_main(folder, monkeypatch, capsys)
    assert status == 1
    assert not figures


def test_garbled_record_fails(tmp_path):
    lines = record_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        power_up.read_record(path)


def test_cut_record_fails(tmp_path):
    text = record_text()
    path = tmp_path / "cut.txt"
    path.write_text(text[: len(text) // 2 + 7])
    with pytest.raises(MeasureError):
        power_up.read_record(path)


def test_short_transient_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(record_text(end=0.6 * power_up.RECORD_S))
    with pytest.raises(MeasureError, match="ends at"):
        power_up.read_record(path)


def test_transient_operating_point_fails(tmp_path, monkeypatch, capsys):
    log = "Doing analysis at TEMP = 0.000000\nNote: Transient op started\n"
    folder = run_folder(tmp_path / "fallback", record_text(), log=log)
    status, _ = run_main(folder, monkeypatch, capsys)
    assert status == 1


def test_other_bias_state_fails(tmp_path, monkeypatch, capsys):
    # A record that ends in another state of the beta multiplier is no reference
    folder = run_folder(tmp_path / "state", record_text(sense=0.0461))
    status, _ = run_main(folder, monkeypatch, capsys)
    assert status == 1


