"""Precharge residue log checks."""
import pytest

from beard import residue
from beard.measure import MeasureError

FIGURES = {
    "sense_mv": 37.42061, "vth_v": 0.3742015, "start_mv": 5.014146, "residue_closed_mv": -0.01381093,
    "residue_mv": 0.04645685, "start_below_mv": -4.985855, "residue_closed_below_mv": -0.01801858,
    "residue_below_mv": 0.04114152,
}


def run_log(figures=FIGURES, analyses=2, extra=""):
    lines = ["Circuit: * residue at tt"]
    for run in range(analyses):
        lines += ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "start_edge          =  5.014146e-03"]
    lines += [f"{name} = {value:.10e}" for name, value in figures.items()]
    lines.append(extra)
    return "\n".join(lines) + "\n"


def test_good_record_is_read():
    figures = residue.check(run_log(), 27.0)
    print(f"residue {figures['residue_mv']} mV")
    assert figures == pytest.approx(FIGURES)


def test_missing_figure_fails():
    figures = dict(FIGURES)
    del figures["residue_below_mv"]
    with pytest.raises(MeasureError, match="residue_below_mv"):
        residue.check(run_log(figures), 27.0)


def test_garbled_figure_fails():
    text = run_log().replace("residue_mv = 4.6456850000e-02", "residue_mv = 4.64568-02x")
    with pytest.raises(MeasureError, match="residue_mv"):
        residue.check(text, 27.0)


def test_cut_log_fails():
    text = run_log()
    with pytest.raises(MeasureError):
        residue.check(text[: text.index("residue_closed_below_mv")], 27.0)


def test_missing_run_fails():
    with pytest.raises(MeasureError, match="analyses"):
        residue.check(run_log(analyses=1), 27.0)


def test_fallback_operating_point_fails():
    with pytest.raises(MeasureError, match="fell back"):
        residue.check(run_log(extra="Note: Transient op started"), 27.0)


def test_starved_bias_fails():
    with pytest.raises(MeasureError, match="SENSE"):
        residue.check(run_log(dict(FIGURES, sense_mv=2.1)), 27.0)


def test_missing_log_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert residue.main() == 1
    assert "FAILED" in capsys.readouterr().out


def test_good_log_passes(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(run_log())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert residue.main() == 0
    assert "FAILED" not in capsys.readouterr().out
