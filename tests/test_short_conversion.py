import pytest

from beard import convert
from beard.measure import MeasureError
from beard.short_conversion import outcome

NAMES = convert.BITS + ["done_d", "ovr_d", "undr_d", "err_d"]


def dump(values):
    """A value change dump whose last state of each signal is given."""
    header = [f"$var wire 1 s{index} {name} $end" for index, name in enumerate(NAMES)]
    initial = [f"0s{index}" for index in range(len(NAMES))]
    final = [f"{values.get(name, '0')}s{index}" for index, name in enumerate(NAMES)]
    return "\n".join(["$timescale 1 ps $end", *header, "$enddefinitions $end", "$dumpvars", *initial, "$end",
                      "#528000000", *final, ""])


def test_undr_from_the_dump():
    print("a short that ends in DONE with UNDR reads as such")
    result = outcome(dump({"done_d": "1", "undr_d": "1"}))
    assert result == {"code": 0, "done": 1, "ovr": 0, "undr": 1, "err": 0}


def test_ovr_and_code_from_the_dump():
    print("an open-sensor ending keeps its CODE and OVR apart from UNDR")
    result = outcome(dump({"done_d": "1", "ovr_d": "1", "code0_d": "1", "code11_d": "1"}))
    assert result["code"] == 2049 and result["ovr"] == 1 and result["undr"] == 0


def test_unknown_or_missing_flag_fails():
    print("an unknown flag or a missing signal is an error")
    with pytest.raises(MeasureError):
        outcome(dump({"done_d": "1", "undr_d": "x"}))
    with pytest.raises(MeasureError):
        outcome(dump({}).replace("undr_d", "other_d"))
