import math

import pytest

from beard.offset import TrimError, code_bits, find_trim, parse_figures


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
    with pytest.raises(TrimError):
        find_trim(lambda code: math.nan)
    with pytest.raises(TrimError):
        find_trim(lambda code: None)

    def broken(code):
        raise TrimError("ngspice failed")

    with pytest.raises(TrimError):
        find_trim(broken)


def test_code_bits():
    print("pins of code 37")
    assert code_bits(37, 1.2) == [1.2, 0.0, 1.2, 0.0, 0.0, 1.2]
    with pytest.raises(TrimError):
        code_bits(64, 1.2)


def test_parse_figures():
    print("figures from ngspice output")
    text = "Doing analysis\noffset_mv = -1.25\ngain = 10.0012\n"
    assert parse_figures(text, ["offset_mv", "gain"]) == {"offset_mv": -1.25, "gain": 10.0012}
    with pytest.raises(TrimError):
        parse_figures("gain = 10\n", ["offset_mv"])
    with pytest.raises(TrimError):
        parse_figures("offset_mv = \n", ["offset_mv"])
    with pytest.raises(TrimError):
        parse_figures("offset_mv = nan\n", ["offset_mv"])
