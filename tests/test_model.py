"""Model transfer: INL from transition levels, the model log, and the model run itself."""
import shutil
import subprocess

import pytest

from beard import model, transfer

ROOT = model.spice.ROOT


def bowed_levels(bow_ohms, codes=range(10, 75, 1), sign=1.0):
    """Levels on a line from 50k to 1M plus a parabola that peaks at bow_ohms mid-span."""
    codes = list(codes)
    first, last = codes[0], codes[-1]
    levels = []
    for code in codes:
        fraction = (code - first) / (last - first)
        levels.append((code, 50e3 + 950e3 * fraction + sign * 4 * bow_ohms * fraction * (1 - fraction)))
    return levels


def test_inl_of_a_known_bow():
    inl, code, _ = transfer.inl_pct_fs(bowed_levels(950.0))
    assert inl == pytest.approx(0.1, rel=1e-3)
    assert code in (42, 43)


def test_inl_sign_is_kept_in_the_deviations():
    _, code, deviations = transfer.inl_pct_fs(bowed_levels(950.0, sign=-1.0))
    assert dict(deviations)[code] == pytest.approx(-0.1, rel=1e-3)


def test_inl_does_not_depend_on_order():
    levels = bowed_levels(1900.0)
    forward = transfer.inl_pct_fs(levels)[0]
    backward = transfer.inl_pct_fs(list(reversed(levels)))[0]
    assert forward == backward == pytest.approx(0.2, rel=1e-3)


@pytest.mark.parametrize("first_larger", [True, False])
def test_inl_picks_the_larger_of_two_bumps(first_larger):
    levels = dict(bowed_levels(0.0))
    big, small = (20, 60) if first_larger else (60, 20)
    levels[big] += 950e3 * 0.3 / 100
    levels[small] -= 950e3 * 0.1 / 100
    inl, code, _ = transfer.inl_pct_fs(sorted(levels.items()))
    assert inl == pytest.approx(0.3, rel=1e-6)
    assert code == big


def test_inl_refuses_bad_levels():
    with pytest.raises(transfer.TransferError):
        transfer.inl_pct_fs([(1, 50e3), (2, 60e3)])
    with pytest.raises(transfer.TransferError):
        transfer.inl_pct_fs([(1, 50e3), (1, 60e3), (3, 70e3)])
    with pytest.raises(transfer.TransferError):
        transfer.inl_pct_fs([(1, 70e3), (2, 60e3), (3, 50e3)])


GOOD_LOG = """point 5.000000e+04 ohm: t1 1.250000000e-05 s, t2 1.258993000e-06 s, code 45, flags 0
point 1.000000e+06 ohm: t1 2.500000000e-04 s, t2 2.517985600e-05 s, code 900, flags 0
level 46 5.100021e+04 ohm
level 473 5.250000e+05 ohm
level 900 1.000000e+06 ohm
reversals 3 in 3401 conversions
flagged 0
model run done
"""


def test_model_log_is_read():
    points, levels, counts = transfer.read_model_log(GOOD_LOG)
    assert points[0]["code"] == 45 and points[1]["ohms"] == 1e6
    assert counts == {"reversals": 3, "conversions": 3401, "flagged": 0}
    transfer.refuse_flags(points, counts)
    assert points[0]["t1"] - points[0]["t2"] == pytest.approx(11.241007e-6)
    assert levels == [(46, 5.100021e4), (473, 5.25e5), (900, 1e6)]


@pytest.mark.parametrize("log", [
    GOOD_LOG.replace("model run done\n", ""),
    GOOD_LOG.replace("code 45", "code x"),
    GOOD_LOG.replace("level 473 5.250000e+05", "level 473 nan"),
    GOOD_LOG.replace("t2 1.258993000e-06 s", "t2 s"),
    GOOD_LOG.replace("reversals 3 in 3401 conversions\n", ""),
    GOOD_LOG.replace("flagged 0\n", ""),
    GOOD_LOG.replace("flagged 0", "flagged x"),
    GOOD_LOG.replace("flagged 0", "flagged 0\nflagged 0"),
    "model run done\n",
])
def test_model_log_garbled_or_short_fails(log):
    with pytest.raises(transfer.TransferError):
        transfer.read_model_log(log)


@pytest.mark.parametrize("log", [
    GOOD_LOG.replace("code 900, flags 0", "code 900, flags 1"),
    GOOD_LOG.replace("flagged 0", "flagged 2"),
])
def test_flagged_conversions_fail(log):
    points, _, counts = transfer.read_model_log(log)
    with pytest.raises(transfer.TransferError):
        transfer.refuse_flags(points, counts)


def test_width_error():
    assert transfer.width_error_pct(11.5e-6, 11.0e-6) == pytest.approx(4.545454, rel=1e-5)
    assert transfer.width_error_pct(10.5e-6, 11.0e-6) == pytest.approx(4.545454, rel=1e-5)
    with pytest.raises(transfer.TransferError):
        transfer.width_error_pct(-1.0, 11.0e-6)


# Ideal figures of each corner: C_r, C_s and V_R at 50k as the model bench's front-end runs gave them
CORNERS = {
    "tt": {"ramp_farads": 5.08331e-12, "share_farads": 5.7665e-13, "sense_volts": 37.535e-3},
    "slow_cold": {"ramp_farads": 5.58576e-12, "share_farads": 6.3252e-13, "sense_volts": 33.225e-3},
    "fast_hot": {"ramp_farads": 4.58105e-12, "share_farads": 5.3103e-13, "sense_volts": 43.865e-3},
}


def run_ideal(tmp_path, corner, levels=64, sweep=2):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog and vvp are needed for the model run")
    figures = {ohms: {"sense_volts": corner["sense_volts"]} for ohms in model.TABLE_OHMS}
    path = tmp_path / "figures.txt"
    path.write_text(model.figures_text(figures, {"ramp_farads": corner["ramp_farads"],
                                                  "share_farads": corner["share_farads"]}))
    points, levels, _ = transfer.read_model_log(model.run_model(tmp_path, path, levels=levels, sweep=sweep,
                                                                    reversal_steps=100))
    return points, levels


def test_ideal_model_width_is_the_ramp_equation(tmp_path):
    corner = {"ramp_farads": 5e-12, "share_farads": 0.56e-12, "sense_volts": 35.8e-3}
    points, _ = run_ideal(tmp_path, corner, levels=3, sweep=2)
    for point in points:
        width = point["t1"] - point["t2"]
        assert width == pytest.approx(44.964 * 5e-12 * point["ohms"], rel=2e-4)
        assert abs(point["code"] - width / 250e-9) <= 1.0


@pytest.mark.xfail(strict=True, reason="listed miss: pulse 2 is counted on its own, so its rounding of up to "
                                       "one count stays in every transition level (about 0.07 % FS)")
@pytest.mark.parametrize("name", sorted(CORNERS))
def test_zero_error_model_inl(tmp_path, name):
    _, levels = run_ideal(tmp_path, CORNERS[name])
    inl, code, _ = transfer.inl_pct_fs(levels)
    print(f"{name}: zero-error INL {inl:.4f} % FS at code {code}")
    assert inl < 0.01
