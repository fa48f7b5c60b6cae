"""Supply current into a shorted electrode, the detector's output, and the bias after the short goes."""
import os
import pathlib
import re
import sys

from beard import startup
from beard.measure import MeasureError, average, edges, finite_numbers, printed_once

RECORD_FILE = "short.txt"
POST_LOG = "post.log"
WINDOW_S = (0.79e-3, 0.99e-3)
SETTLED_S = 0.2e-3
CONTACT_LEVEL = 0.1
RELEASE_LEVEL = 1.1
RECORD_S = 1.4e-3
FAILED = 1e9
COLUMNS = ("supply", "current", "sense", "vth", "vbp", "control", "short", "vdda")
FIGURES = ("supply_ua", "sense_mv", "vth_mv", "recovery_us", "short_before", "short_during", "short_after")
EDGE_FIGURES = ("short_rise_us", "short_fall_us")
REFERENCE_SENSOR = "50k"
SENSORS = ("50k", "1meg")
SHORTS = (1.0, 1e3, 1e15)
OPEN_OHMS = 1e12


def read_record(path):
    """Times and the named waves of a wrdata file with a time column before each wave."""
    path = pathlib.Path(path)
    waves = {name: [] for name in COLUMNS}
    times = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(COLUMNS):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, expected {2 * len(COLUMNS)}")
        values = finite_numbers(fields, f"{path}: line {number}")
        times.append(values[0])
        for index, name in enumerate(COLUMNS):
            waves[name].append(values[2 * index + 1])
    if len(times) < 100:
        raise MeasureError(f"{path}: only {len(times)} points")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time does not increase")

    # A transient that stopped early leaves a short record
    if times[-1] < RECORD_S * (1.0 - 1e-6):
        raise MeasureError(f"{path}: the record ends at {times[-1] * 1e3:.4g} ms, before {RECORD_S * 1e3:g} ms")
    return times, waves


def detector(times, waves, contact_s, release_s):
    """SHORT as a share of VDDA before, during and after the short, and its edge times in us.

    The levels are the highest share from the settled bias to the contact, the share at the end of
    the window, and the highest share from 0.2 ms after the release to the end. An edge that never
    comes is left out, so that a run without a short gives levels alone.
    """
    # Take SHORT as a share of VDDA once the supply has settled
    first = next((index for index, time in enumerate(times) if time >= SETTLED_S), None)
    if first is None or not all(supply > 0.0 for supply in waves["vdda"][first:]):
        raise MeasureError("VDDA is not up from the settled bias to the end of the record")
    times = times[first:]
    share = [level / supply for level, supply in zip(waves["short"][first:], waves["vdda"][first:])]

    at_end = max(index for index, time in enumerate(times) if time <= WINDOW_S[1])
    before = [value for time, value in zip(times, share) if time < contact_s]
    after = [value for time, value in zip(times, share) if time >= release_s + SETTLED_S]
    if not before or not after:
        raise MeasureError("the record holds no settled SHORT before the contact or after the release")
    figures = {"short_before": max(before), "short_during": share[at_end], "short_after": max(after)}

    # Time each edge of SHORT at half of VDDA
    rises = edges(times, share, 0.5, True)
    rises = [time for time in rises if contact_s <= time < release_s]
    if rises:
        figures["short_rise_us"] = (rises[0] - contact_s) * 1e6
        falls = [time for time in edges(times, share, 0.5, False) if time >= release_s]
        if falls:
            figures["short_fall_us"] = (falls[0] - release_s) * 1e6
    return figures


def judge(times, waves, temperature_c):
    """Supply current, SENSE and V_th in the short, the detector, and the bias recovery after the release."""
    supply = average(times, waves["supply"], *WINDOW_S)
    at_end = max(index for index, time in enumerate(times) if time <= WINDOW_S[1])
    figures = {"supply_ua": supply * 1e6,
               "sense_mv": waves["sense"][at_end] * 1e3,
               "vth_mv": waves["vth"][at_end] * 1e3}

    # Find where the short starts to close and to open
    contacts = edges(times, waves["control"], CONTACT_LEVEL, True)
    releases = edges(times, waves["control"], RELEASE_LEVEL, False)
    if not contacts:
        raise MeasureError("the short is never applied")
    if not releases:
        raise MeasureError("the short is never released")
    figures.update(detector(times, waves, contacts[0], releases[0]))

    # Time the recovery from the point where the short starts to open
    start = next(index for index, time in enumerate(times) if time >= releases[0])
    settled_us, reason = startup.judge(times[start:], waves["current"][start:], waves["sense"][start:],
                                       temperature_c)
    if reason is not None:
        return figures, reason
    figures["recovery_us"] = settled_us - releases[0] * 1e6
    return figures, None


def ohms(text):
    """A resistance as signoff names it in a run folder: 1.0, 1k, 1meg or a plain float."""
    found = re.fullmatch(r"([0-9.]+(?:e[0-9+-]+)?)(k|meg)?", text)
    if found is None:
        raise MeasureError(f"{text} is no resistance")
    return float(found.group(1)) * {None: 1.0, "k": 1e3, "meg": 1e6}[found.group(2)]


def summary(folder):
    """Table of every run's figures under folder, each against twice its corner's 50k reference."""
    runs = {}
    for log in sorted(pathlib.Path(folder).glob(f"**/{POST_LOG}")):
        found = re.fullmatch(r"(\w+?)_rsense_([\w.]+)_rshort_([\w.]+)", log.parent.name)
        if found is None:
            raise MeasureError(f"{log.parent.name} names no corner, rsense and rshort")
        corner, rsense, rshort = found.groups()
        text = log.read_text()
        figures = printed_once(text, FIGURES, str(log))
        if ohms(rshort) < OPEN_OHMS:
            figures.update(printed_once(text, EDGE_FIGURES, str(log)))
        runs[(corner, rsense, ohms(rshort))] = figures
    if not runs:
        raise MeasureError(f"{folder} holds no run")

    # Every corner found must hold each sensor with each short
    corners = sorted({corner for corner, _, _ in runs})
    missing = [f"{corner} {rsense} {rshort:g}" for corner in corners for rsense in SENSORS
               for rshort in SHORTS if (corner, rsense, rshort) not in runs]
    if missing:
        raise MeasureError(f"no figures from {', '.join(missing)}")

    # Take each corner's reference from its 50k run without a short
    references = {corner: figures["supply_ua"] for (corner, rsense, rshort), figures in runs.items()
                  if rsense == REFERENCE_SENSOR and rshort >= OPEN_OHMS}
    lines = ["| corner | sensor | short, ohm | supply, uA | twice 50k, uA | ratio to 50k | SENSE, mV | V_th, mV | recovery, us "
             "| SHORT before, during, after, of VDDA | SHORT rise, fall, us |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for (corner, rsense, rshort), figures in sorted(runs.items()):
        if corner not in references:
            raise MeasureError(f"{corner} has no 50k reference run")
        reference = references[corner]
        short = "none" if rshort >= OPEN_OHMS else f"{rshort:g}"
        levels = f"{figures['short_before']:.3f}, {figures['short_during']:.3f}, {figures['short_after']:.3f}"
        timing = (f"{figures['short_rise_us']:.3f}, {figures['short_fall_us']:.3f}"
                  if rshort < OPEN_OHMS else "none")
        lines.append(f"| {corner} | {rsense} | {short} | {figures['supply_ua']:.3f} | {2.0 * reference:.3f} | "
                     f"{figures['supply_ua'] / reference:.2f} | {figures['sense_mv']:.4g} | "
                     f"{figures['vth_mv']:.4g} | {figures['recovery_us']:.1f} | {levels} | {timing} |")
    return "\n".join(lines)


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "summary":
        try:
            print(summary(sys.argv[2]))
        except (MeasureError, OSError) as error:
            print(f"short: summary FAILED: {error}")
            return 1
        return 0

    directory = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        print("short: SIGNOFF_TEMP is not set, so the dead-bias rule cannot be applied")
        return 1
    print(f"short: reading {directory} at {float(temperature):g} C")

    # Print every figure, or fail the run
    try:
        times, waves = read_record(directory / RECORD_FILE)
        figures, reason = judge(times, waves, float(temperature))
    except (MeasureError, OSError) as error:
        print(f"short: FAILED: {error}")
        return 1
    if reason is not None:
        print(f"short: bias after the release FAILED: {reason}")
        figures["recovery_us"] = FAILED
    for name in FIGURES + EDGE_FIGURES:
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")
        else:
            print(f"short: no {name}, SHORT has no such edge in this run")
    return 0


if __name__ == "__main__":
    sys.exit(main())
