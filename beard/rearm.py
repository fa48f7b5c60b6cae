"""Bias recovery after electrode contact."""
import pathlib
import sys

from beard import startup
from beard.measure import MeasureError, edges, finite_numbers

CONTACT_LEVEL = 0.1
COLLAPSED = 0.01
FAILED_US = 1e9
CASES = (("open_50k", "rearm_open50k.txt"), ("open_1m", "rearm_open1m.txt"),
         ("late_50k", "rearm_late50k.txt"), ("late_1m", "rearm_late1m.txt"))


def read_record(path):
    """Times, currents, sensor voltages, contact controls and start-up node voltages."""
    columns = ([], [], [], [], [])
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 8:
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, expected 8")
        values = finite_numbers(fields, f"{path}: line {number}")
        for column, value in zip(columns, (values[0], values[1], values[3], values[5], values[7])):
            column.append(value)
    times = columns[0]
    if len(times) < 10:
        raise MeasureError(f"{path}: only {len(times)} points")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def judge(times, currents, voltages, controls, temperature_c):
    """Contact time, current just before it, and the settling time in us after it."""
    # Take the contact where the switch starts to close, at the bottom of its control range
    closings = edges(times, controls, CONTACT_LEVEL, True)
    if not closings:
        raise MeasureError("the contact never closes")
    contact = closings[-1]

    # Reject a case in which the bias never stopped before the contact
    before = [current for time, current in zip(times, currents) if time < contact]
    if not before:
        raise MeasureError("no point before the contact")
    start = next(index for index, time in enumerate(times) if time >= contact)
    final = currents[-1]
    if final != 0 and abs(before[-1]) > COLLAPSED * abs(final):
        return contact, before[-1], None, (f"the current before the contact is {before[-1] * 1e9:.4g} nA, "
                                           f"not under {COLLAPSED * 100:g} % of the final {final * 1e9:.4g} nA")

    settled_us, reason = startup.judge(times[start:], currents[start:], voltages[start:], temperature_c)
    if reason is not None:
        return contact, before[-1], None, reason
    return contact, before[-1], settled_us - contact * 1e6, None


def main():
    context = startup.run_context("rearm", [f"rearm_{name}_us" for name, _ in CASES])
    if context is None:
        return 1
    directory, temperature_c = context

    # Judge each case from its contact
    status = 0
    for name, file_name in CASES:
        try:
            times, currents, voltages, controls, nodes = read_record(directory / file_name)
            contact, before, settled_us, reason = judge(times, currents, voltages, controls, temperature_c)
        except (MeasureError, OSError) as error:
            print(f"rearm: {name} FAILED: {error}")
            print(f"rearm_{name}_us = {FAILED_US:g}")
            status = 1
            continue
        node = next(node for time, node in zip(times, nodes) if time >= contact)
        print(f"rearm: {name} contact at {contact * 1e3:.4f} ms, current before it {before * 1e9:.3g} nA, "
              f"start-up node {node * 1e3:.4g} mV")
        if reason is not None:
            print(f"rearm: {name} FAILED: {reason}")
            print(f"rearm_{name}_us = {FAILED_US:g}")
            status = 1
            continue
        print(f"rearm: {name} final I = {currents[-1] * 1e9:.4g} nA, V(SENSE) = {voltages[-1] * 1e3:.4g} mV")
        print(f"rearm_{name}_us = {settled_us:.3f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
