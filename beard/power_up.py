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
RECORD_S = 120e-3
NEVER_MS = 1e9
END_FRACTION = 0.2
DRIFT_MV = 0.05
GAIN_RANGE = (9.0, 11.0)
SETTLED = ("vref", "vth", "sense", "tap")
COLUMNS = ("vdda", "sense", "vref", "vth", "tap", "clear")
RECORD_FILE = "record.txt"
RUN_LOG = "run.log"


def end_slope(times, values, fraction=END_FRACTION):
    """Least-squares slope of a wave over the last fraction of the record, in units per second."""
    start = times[-1] - fraction * (times[-1] - times[0])
    points = [(time, value) for time, value in zip(times, values) if time >= start]
    if len(points) < 10:
        raise MeasureError(f"only {len(points)} points in the last {fraction:g} of the record")
    mean_time = sum(time for time, _ in points) / len(points)
    mean_value = sum(value for _, value in points) / len(points)
    spread = sum((time - mean_time) ** 2 for time, _ in points)
    return sum((time - mean_time) * (value - mean_value) for time, value in points) / spread


def settled_state(times, waves):
    """VREF, C_h, SENSE and tap at the record's end, in volts, as the settled reference."""
    settled = {name: waves[name][-1] for name in SETTLED}
    if not 0.0 < settled["sense"] < settled["vref"]:
        raise MeasureError(f"VREF {settled['vref']:.4g} V and SENSE {settled['sense']:.4g} V at the "
                           "record's end are no state of the gain stage")
    gain = settled["vref"] / settled["sense"]
    if not GAIN_RANGE[0] < gain < GAIN_RANGE[1]:
        raise MeasureError(f"VREF/SENSE is {gain:.4g} at the record's end, outside {GAIN_RANGE}, "
                           "so the gain stage did not reach its settled state")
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


def judge(times, waves, vdd):
    """Figures of one run as (name, value) pairs, and notes to print."""
    figures, notes = [], []

    # Take the settled state from the record's end
    if abs(waves["vdda"][-1] - vdd) > 0.01 * vdd:
        raise MeasureError(f"the supply ends at {waves['vdda'][-1]:.4g} V, not {vdd:g} V")
    settled = settled_state(times, waves)
    gain = settled["vref"] / settled["sense"]
    notes.append(f"settled VREF {settled['vref'] * 1e3:.3f} mV, C_h {settled['vth'] * 1e3:.3f} mV, "
                 f"tap {settled['tap'] * 1e3:.4f} mV, SENSE {settled['sense'] * 1e3:.4f} mV at "
                 f"{times[-1] * 1e3:.3g} ms")
    figures += [("settled_vref_v", settled["vref"]), ("settled_sense_mv", settled["sense"] * 1e3),
                ("settled_gain", gain)]

    # Check that CLEAR held the divider and released it
    release = clear_release(times, waves["clear"], vdd)
    figures.append(("clear_release_us", release * 1e6))
    notes.append(f"CLEAR falls at {release * 1e6:.2f} us, {release / CLOCK_S:.0f} clocks of 250 ns")

    # Read the tap's excess at the end of WAKE
    tap_mv = 1e3 * (value_at(times, waves["tap"], WAKE_S) - settled["tap"])
    figures.append(("tap_error_mv", tap_mv))

    # Compare VREF and C_h with their final values
    window_s = END_FRACTION * (times[-1] - times[0])
    for wave, name in (("vref", "vref"), ("vth", "hold")):
        errors_mv = [1e3 * (value - settled[wave]) for value in waves[wave]]
        for time, suffix in CHECK_TIMES_S:
            figures.append((f"{name}_error{suffix}_mv", value_at(times, errors_mv, time)))

        # Count a record that still drifts over its last fifth as unsettled
        slope = end_slope(times, waves[wave]) * 1e3 * 1e-3
        drift_mv = slope * window_s * 1e3
        figures.append((f"{name}_end_slope_mv_per_ms", slope))
        figures.append((f"{name}_end_drift_mv", drift_mv))
        settled_at = settle_time(times, errors_mv)
        if abs(drift_mv) > DRIFT_MV:
            notes.append(f"{name} still drifts by {drift_mv:+.3f} mV over the last {window_s * 1e3:.3g} ms, "
                         f"more than {DRIFT_MV:g} mV, so its final value is no settled reference and "
                         f"{name}_settle_ms is printed as {NEVER_MS:g}, meaning not settled")
            settled_at = None
        elif settled_at is None:
            notes.append(f"{name} does not stay within {TOLERANCE_MV:g} mV of its final value over the last "
                         f"fifth of the {times[-1] * 1e3:.3g} ms record, so {name}_settle_ms is printed as "
                         f"{NEVER_MS:g}, meaning not settled")
        if settled_at is None:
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
        times, waves = read_record(folder / RECORD_FILE)
        figures, notes = judge(times, waves, float(vdd))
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
