import math
import os
import textwrap

import pytest

from beard import gain_stage
from beard.gain_stage import OperatingPointError, SolveError, code_bits, parse_figures, run_deck
from beard.offset import find_trim


def line(offset_mv, step_mv=0.5):
    return lambda code: offset_mv + step_mv * (code - 32)


def test_known_answer():
    print("straight DAC, 3.3 mV untrimmed")
    code, residual, _ = find_trim(line(-3.3))
    assert code == 39
    assert residual == pytest.approx(0.2)


def test_factor_of_two_step_moves_code():
    print("half step moves the code twice as far")
    assert find_trim(line(-3.3, 0.25))[0] == 45
    assert find_trim(line(-3.3, 1.0))[0] == 35


def test_sign_of_offset():
    print("opposite offsets land either side of mid-code")
    assert find_trim(line(2.1))[0] == 28
    assert find_trim(line(-2.1))[0] == 36


def test_search_is_short():
    print("bisection plus neighbours stays under a third of the codes")
    calls = []

    def measure(code):
        calls.append(code)
        return line(-7.9)(code)

    find_trim(measure)
    assert len(set(calls)) <= 12


def test_non_monotonic_carry():
    print("step backwards at the major carry")
    offsets = {code: 0.5 * (code - 32) + 0.15 for code in range(64)}
    offsets[31] = 0.35
    offsets[32] = -0.05
    code, residual, _ = find_trim(offsets.__getitem__)
    assert code == 32
    assert residual == pytest.approx(-0.05)


def test_tie_goes_to_lower_code_either_order():
    print("equal magnitudes, negative first")
    offsets = {code: 0.5 * (code - 32) + 0.25 for code in range(64)}
    assert find_trim(offsets.__getitem__)[0] == 31
    print("equal magnitudes, positive first")
    offsets = {code: 0.5 * (code - 32) - 0.25 for code in range(64)}
    offsets[32] = 0.25
    offsets[33] = -0.25
    offsets[34] = 0.75
    assert find_trim(offsets.__getitem__)[0] == 32


def test_out_of_range_clips_to_end_code():
    print("offset beyond the DAC range")
    code, residual, _ = find_trim(line(-40.0))
    assert code == 63
    assert residual == pytest.approx(-24.5)


def test_failed_simulation_fails():
    print("a failed or garbled measurement stops the search")
    with pytest.raises(SolveError):
        find_trim(lambda code: math.nan)
    with pytest.raises(SolveError):
        find_trim(lambda code: None)

    def broken(code):
        raise SolveError("ngspice failed")

    with pytest.raises(SolveError):
        find_trim(broken)


def test_code_bits():
    print("pins of code 37")
    assert code_bits(37, 1.2) == [1.2, 0.0, 1.2, 0.0, 0.0, 1.2]
    with pytest.raises(SolveError):
        code_bits(64, 1.2)


def test_parse_figures():
    print("figures from ngspice output")
    text = "Doing analysis\noffset_mv = -1.25\ngain = 10.0012\n"
    assert parse_figures(text, ["offset_mv", "gain"]) == {"offset_mv": -1.25, "gain": 10.0012}
    with pytest.raises(SolveError):
        parse_figures("gain = 10\n", ["offset_mv"])
    with pytest.raises(SolveError):
        parse_figures("offset_mv = \n", ["offset_mv"])
    with pytest.raises(SolveError):
        parse_figures("offset_mv = nan\n", ["offset_mv"])


def fake_ngspice(folder, monkeypatch, converges_when):
    """An ngspice stand-in that falls back to a transient operating point unless the deck holds a marker."""
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text(textwrap.dedent(f"""\
        #!/bin/sh
        deck=$(cat "$2")
        case "$deck" in
          *{converges_when!r}*) echo "Note: Dynamic gmin stepping completed" ;;
          *) echo "Note: Transient op started"; echo "Note: Transient op finished successfully" ;;
        esac
        echo "threshold = 0.3342"
        echo "tap_ratio = 9.9856"
        echo "offset_mv = -0.125"
        """))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{script.parent}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))


def test_fallback_operating_point_fails(tmp_path, monkeypatch):
    print("a transient operating point is a failure, not a figure")
    fake_ngspice(tmp_path, monkeypatch, "never in any deck")
    with pytest.raises(OperatingPointError):
        run_deck(tmp_path, "offset", "* deck\n.end\n", ["offset_mv"])
    assert issubclass(OperatingPointError, SolveError)


def test_threshold_retries_with_looser_tolerances(tmp_path, monkeypatch):
    print("the cold threshold falls back to the looser direct solve")
    fake_ngspice(tmp_path, monkeypatch, gain_stage.COLD_OPTIONS)
    threshold = gain_stage.settled_threshold(tmp_path / "run", 50e3, 32, 1.08, 0.0)
    assert threshold == pytest.approx(0.3342)
    assert (tmp_path / "run" / "threshold.log").is_file()
    assert (tmp_path / "run" / "threshold_relaxed.log").is_file()


def test_threshold_fails_when_retry_fails(tmp_path, monkeypatch):
    print("a retry that also falls back stops the bench")
    fake_ngspice(tmp_path, monkeypatch, "never in any deck")
    with pytest.raises(OperatingPointError):
        gain_stage.settled_threshold(tmp_path / "run", 50e3, 32, 1.08, 0.0)


def test_threshold_control():
    print("control lines of the three threshold solves")
    assert gain_stage.threshold_control(27.0).startswith("op")
    assert gain_stage.threshold_control(0.0).startswith("dc temp 27 0 -1")
    assert gain_stage.threshold_control(70.0).startswith("dc temp 27 70 1")
    relaxed = gain_stage.threshold_control(0.0, relaxed=True).splitlines()
    assert relaxed[:3] == [f"option {gain_stage.COLD_OPTIONS}", "option temp=0", "op"]
    direct = gain_stage.threshold_control(70.0, direct=True).splitlines()
    assert direct[:2] == ["option temp=70", "op"]
    for temperature, relaxed in ((27.0, False), (0.0, False), (0.0, True)):
        text = gain_stage.threshold_control(temperature, relaxed)
        assert 'echo "threshold = $&threshold"' in text and 'echo "tap_ratio = $&tap_ratio"' in text
