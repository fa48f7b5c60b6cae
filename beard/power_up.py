"""Gain-stage settling after a supply ramp."""
import bisect
import math
import os
import pathlib
import sys

from beard.loop import check_operating_points
from beard.measure import MeasureError, finite_numbers, printed_once
from beard.spice import SimulationError, read_columns

TOLERANCE_MV = 0.2
WAKE_S = 512e-6
CLOCK_S = 250e-9
CHECK_TIMES_S = ((WAKE_S, ""), (2e-3, "_2ms"), (10e-3, "_10ms"), (20e-3, "_20ms"))
RECORD_S = 25e-3
NEVER_MS = 1e9
SENSE_AGREEMENT = 0.01
SETTLED = ("vref", "vth", "sense", "tap")
COLUMNS = ("vdda", "sense", "vref", "vth", "tap", "clear")
SETTLED_FILE = "settled.txt"
RECORD_FILE = "record.txt"
RUN_LOG = "run.log"


def read_settled(path):
    """VREF, C_h, SENSE and tap of the operating point, in volts, from 'settled_NAME = value' lines."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    printed = printed_once(path.read_text(), [f"settled_{name}" for name in SETTLED], str(path))
    settled = {name: printed[f"settled_{name}"] for name in SETTLED}
    if not 0.0 < settled["sense"] < settled["vref"]:
        raise MeasureError(f"{path}: VREF {settled['vref']:.4g} V and SENSE {settled['sense']:.4g} V "
                           "are no operating point of the gain stage")
    return settled


def read_record(path, length=RECORD_S):
    """Times and the named waves of a wrdata file with a time column before each wave."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        times, waves = read_columns(path, COLUMNS)
    except SimulationError as error:
        raise MeasureError(str(error)) from None
    for name, wave in (("time", times),) + tuple(waves.items()):
        finite_numbers(wave, f"{path}: {name}")
    if len(times) < 100:
        raise MeasureError(f"{path}: only {len(times)} points")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time does not increase")

    # A transient that stopped early leaves a short record
    if times[-1] < length * (1.0 - 1e-6):
        raise MeasureError(f"{path}: the record ends at {times[-1] * 1e3:.4g} ms, before {length * 1e3:g} ms")
    return times, waves


def value_at(times, values, time):
    """Linear interpolation of a wave at one time inside the record."""
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"{time * 1e3:.4g} ms lies outside the record")
    index = bisect.bisect_left(times, time)
    if times[index] == time:
        return values[index]
    fraction = (time - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def settle_time(times, errors_mv, tolerance_mv=TOLERANCE_MV):
    """Time after which the error stays within tolerance to the end, or None.

    A wave that comes within tolerance only over the last fifth of the record has not shown that
    it stays there, so it counts as unsettled.
    """
    if abs(errors_mv[-1]) > tolerance_mv:
        return None
    index = len(errors_mv) - 1
    while index > 0 and abs(errors_mv[index - 1]) <= tolerance_mv:
        index -= 1
    if times[index] > times[-1] - 0.2 * (times[-1] - times[0]):
        return None
    return times[index]


def clear_release(times, clear, vdd):
    """Time at which CLEAR falls through half the supply after being high, in seconds."""
    high = [index for index, value in enumerate(clear) if value > 0.5 * vdd]
    if not high:
        raise MeasureError("CLEAR is never high, so the divider was not cleared")
    if clear[-1] > 0.5 * vdd:
        raise MeasureError("CLEAR is still high at the end of the record")
    index = high[-1]
    if index + 1 >= len(times):
        raise MeasureError("CLEAR falls only at the end of the record")
    fraction = (clear[index] - 0.5 * vdd) / (clear[index] - clear[index + 1])
    return times[index] + fraction * (times[index + 1] - times[index])


def judge(settled, times, waves, vdd):
    """Figures of one run as (name, value) pairs, and notes to print."""
    figures, notes = [], []

    # Check that the record ends in the state of the operating point
    if abs(waves["vdda"][-1] - vdd) > 0.01 * vdd:
        raise MeasureError(f"the supply ends at {waves['vdda'][-1]:.4g} V, not {vdd:g} V")
    sense_end = waves["sense"][-1]
    if abs(sense_end - settled["sense"]) > SENSE_AGREEMENT * settled["sense"]:
        raise MeasureError(f"SENSE ends at {sense_end * 1e3:.4g} mV but the operating point has "
                           f"{settled['sense'] * 1e3:.4g} mV, so the two are different states")
    gain = settled["vref"] / settled["sense"]
    notes.append(f"settled VREF {settled['vref'] * 1e3:.3f} mV, C_h {settled['vth'] * 1e3:.3f} mV, "
                 f"tap {settled['tap'] * 1e3:.4f} mV, SENSE {settled['sense'] * 1e3:.4f} mV")
    figures += [("settled_vref_v", settled["vref"]), ("settled_sense_mv", settled["sense"] * 1e3),
                ("settled_gain", gain)]

    # Check that CLEAR held the divider and released it
    release = clear_release(times, waves["clear"], vdd)
    figures.append(("clear_release_us", release * 1e6))
    notes.append(f"CLEAR falls at {release * 1e6:.2f} us, {release / CLOCK_S:.0f} clocks of 250 ns")

    # Read the tap's excess at the end of WAKE
    tap_mv = 1e3 * (value_at(times, waves["tap"], WAKE_S) - settled["tap"])
    figures.append(("tap_error_mv", tap_mv))

    # Compare VREF and C_h with the operating point
    for wave, name in (("vref", "vref"), ("vth", "hold")):
        errors_mv = [1e3 * (value - settled[wave]) for value in waves[wave]]
        for time, suffix in CHECK_TIMES_S + ((times[-1], "_end"),):
            figures.append((f"{name}_error{suffix}_mv", value_at(times, errors_mv, time)))
        settled_at = settle_time(times, errors_mv)
        if settled_at is None:
            notes.append(f"{name} does not stay within {TOLERANCE_MV:g} mV over the last fifth of the "
                         f"{times[-1] * 1e3:.3g} ms record (error {errors_mv[-1]:+.3f} mV at its end), "
                         f"so {name}_settle_ms is printed as {NEVER_MS:g}, meaning not settled")
            figures.append((f"{name}_settle_ms", NEVER_MS))
        else:
            figures.append((f"{name}_settle_ms", settled_at * 1e3))
            if name == "hold":
                figures.append(("hold_settle_clocks", math.ceil(settled_at / CLOCK_S)))
    return figures, notes


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    label = f"power_up {os.environ.get('SIGNOFF_CORNER', '?')} rsense={os.environ.get('SIGNOFF_RSENSE', '?')}"
    print(f"{label}: reading {folder}", flush=True)

    # Void the run on a record that cannot be read, and print an unsettled one's figures
    try:
        vdd = os.environ.get("SIGNOFF_VDD")
        if vdd is None:
            raise MeasureError("SIGNOFF_VDD is not set")
        check_operating_points(folder / RUN_LOG)
        settled = read_settled(folder / SETTLED_FILE)
        times, waves = read_record(folder / RECORD_FILE)
        figures, notes = judge(settled, times, waves, float(vdd))
    except (MeasureError, OSError, ValueError) as error:
        print(f"{label}: FAILED: {error}", flush=True)
        return 1
    for note in notes:
        print(f"{label}: {note}", flush=True)
    for name, value in figures:
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
