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


def settled_text(vref=VREF, sense=SENSE):
    return (f"settled_vref = {vref:.10e}\nsettled_vth = {vref:.10e}\n"
            f"settled_sense = {sense:.10e}\nsettled_tap = {TAP:.10e}\n")


def record_text(tau=TAU, end=25e-3, sense=SENSE, release=RELEASE):
    # VREF and C_h approach the settled level exponentially from 300 mV below
    lines = []
    for index in range(int(round(end / STEP)) + 1):
        time = index * STEP
        vref = VREF + START_ERROR * math.exp(-time / tau)
        tap = TAP + 0.01 * math.exp(-time / tau)
        clear = VDD if time < release else 0.0
        values = (VDD, sense, vref, vref, tap, clear)
        lines.append(" ".join(f"{time:.10e} {value:.10e}" for value in values))
    return "\n".join(lines) + "\n"


def run_folder(path, record=None, settled=None, log="Doing analysis at TEMP = 27.000000\n"):
    path.mkdir(exist_ok=True)
    if record is not None:
        (path / power_up.RECORD_FILE).write_text(record)
    if settled is not None:
        (path / power_up.SETTLED_FILE).write_text(settled)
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
    folder = run_folder(tmp_path / "good", record_text(), settled_text())
    status, figures = run_main(folder, monkeypatch, capsys)
    expected_ms = TAU * math.log(abs(START_ERROR) * 1e3 / power_up.TOLERANCE_MV) * 1e3
    assert status == 0
    assert figures["vref_error_mv"] == pytest.approx(START_ERROR * 1e3 * math.exp(-0.512), rel=1e-3)
    assert figures["vref_settle_ms"] == pytest.approx(expected_ms, abs=0.02)
    assert figures["hold_settle_ms"] == pytest.approx(expected_ms, abs=0.02)
    assert figures["settled_gain"] == pytest.approx(VREF / SENSE, rel=1e-5)
    assert figures["clear_release_us"] == pytest.approx(105.0, abs=0.01)
    assert figures["hold_settle_clocks"] == pytest.approx(expected_ms * 4000, abs=100)


def test_clear_never_high_fails(tmp_path, monkeypatch, capsys):
    print("a record without the clamp pulse cannot be judged")
    folder = run_folder(tmp_path / "no_clear", record_text(release=-1.0), settled_text())
    status, figures = run_main(folder, monkeypatch, capsys)
    assert status == 1
    assert not figures


def test_clear_stuck_high_fails(tmp_path, monkeypatch, capsys):
    print("a clamp that is never released cannot be judged")
    folder = run_folder(tmp_path / "stuck", record_text(release=1.0), settled_text())
    status, _ = run_main(folder, monkeypatch, capsys)
    assert status == 1


def test_unsettled_record_prints_the_sentinel(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path / "slow", record_text(tau=50e-3), settled_text())
    status, figures = run_main(folder, monkeypatch, capsys)
    assert status == 0
    assert figures["vref_settle_ms"] == power_up.NEVER_MS
    assert figures["vref_error_end_mv"] == pytest.approx(START_ERROR * 1e3 * math.exp(-0.5), rel=1e-3)


def test_late_entry_counts_as_unsettled():
    # Within tolerance only over the last tenth of the record
    times = [index * 1e-3 for index in range(21)]
    errors = [-1.0] * 19 + [0.1, 0.1]
    assert power_up.settle_time(times, errors) is None


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path / "missing", None, settled_text())
    status, figures = run_main(folder, monkeypatch, capsys)
    assert status == 1
    assert not figures


def test_missing_operating_point_fails(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path / "no_op", record_text(), None)
    status, _ = run_main(folder, monkeypatch, capsys)
    assert status == 1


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
    path.write_text(record_text(end=15e-3))
    with pytest.raises(MeasureError, match="ends at"):
        power_up.read_record(path)


def test_transient_operating_point_fails(tmp_path, monkeypatch, capsys):
    log = "Doing analysis at TEMP = 0.000000\nNote: Transient op started\n"
    folder = run_folder(tmp_path / "fallback", record_text(), settled_text(), log=log)
    status, _ = run_main(folder, monkeypatch, capsys)
    assert status == 1


def test_other_bias_state_fails(tmp_path, monkeypatch, capsys):
    # An operating point in another state of the beta multiplier is no reference
    folder = run_folder(tmp_path / "state", record_text(), settled_text(sense=0.0461))
    status, _ = run_main(folder, monkeypatch, capsys)
    assert status == 1


def test_garbled_operating_point_fails(tmp_path):
    path = tmp_path / "settled.txt"
    path.write_text(settled_text().replace("settled_tap = ", "settled_tap = nan"))
    with pytest.raises(MeasureError):
        power_up.read_settled(path)
