import math

import pytest

from beard import rearm
from beard.measure import MeasureError

RESISTANCE = 1e6
STEP = 0.5e-6
CONTACT = 1e-3
FINAL = 37e-9


def record(path, currents, controls, step=STEP, resistance=RESISTANCE):
    lines = []
    for index, (current, control) in enumerate(zip(currents, controls)):
        time = index * step
        lines.append(f"{time:.9e} {current:.6e} {time:.9e} {current * resistance:.6e} "
                     f"{time:.9e} {control:.6e} {time:.9e} 0.5")
    path.write_text("\n".join(lines) + "\n")
    return path


def contact_case(tau=20e-6, before=0.0, end=1.4e-3):
    # Open until CONTACT, then a rise with time constant tau, so the 1 % point lies at tau ln 100
    count = int(end / STEP) + 1
    currents, controls = [], []
    for index in range(count):
        time = index * STEP
        closed = time >= CONTACT
        controls.append(1.2 if closed else 0.0)
        currents.append(FINAL * (1.0 - math.exp(-(time - CONTACT) / tau)) if closed else before)
    return currents, controls


def judged(path):
    times, currents, voltages, controls, _ = rearm.read_record(path)
    return rearm.judge(times, currents, voltages, controls, 27.0)


def test_recovery_is_timed_from_the_contact(tmp_path):
    contact, before, settled, reason = judged(record(tmp_path / "good.txt", *contact_case()))
    print(f"contact at {contact * 1e3:.4f} ms, settled {settled:.2f} us after it")
    assert reason is None
    assert contact == pytest.approx(CONTACT, abs=STEP)
    assert settled == pytest.approx(20.0 * math.log(100.0), abs=1.5)


def test_slower_recovery_reads_longer(tmp_path):
    _, _, fast, _ = judged(record(tmp_path / "fast.txt", *contact_case(tau=20e-6)))
    _, _, slow, _ = judged(record(tmp_path / "slow.txt", *contact_case(tau=40e-6)))
    print(f"fast {fast:.2f} us, slow {slow:.2f} us")
    assert slow == pytest.approx(2.0 * fast, rel=0.05)


def test_bias_still_running_at_contact_fails(tmp_path):
    _, _, settled, reason = judged(record(tmp_path / "running.txt", *contact_case(before=FINAL)))
    print(f"running bias: {reason}")
    assert settled is None
    assert "before the contact" in reason


def test_dead_bias_after_contact_fails(tmp_path):
    currents, controls = contact_case()
    dead = [3e-12 if control > 0.6 else 0.0 for control in controls]
    _, _, settled, reason = judged(record(tmp_path / "dead.txt", dead, controls))
    print(f"dead bias: {reason}")
    assert settled is None
    assert "V(SENSE)" in reason


def test_contact_that_never_closes_fails(tmp_path):
    currents, controls = contact_case()
    path = record(tmp_path / "open.txt", currents, [0.0] * len(controls))
    with pytest.raises(MeasureError):
        judged(path)


def test_line_with_missing_fields_fails(tmp_path):
    path = record(tmp_path / "cut.txt", *contact_case())
    text = path.read_text()
    path.write_text(text[: len(text) // 2 + 7])
    with pytest.raises(MeasureError):
        rearm.read_record(path)
