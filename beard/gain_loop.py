"""Phase margin of the drawn gain core's loop."""
import math
import os
import pathlib
import sys

from beard.loop import CURRENT_RUN, VOLTAGE_RUN, loop_gain, phase_margin, read_wrdata
from beard.measure import MeasureError, worst

SENSORS = ("50k", "1m")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    folder = pathlib.Path(folder)

    # Refuse a run whose operating point fell back to a transient one
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    if "transient op" in log.read_text(errors="replace").lower():
        raise MeasureError("the operating point fell back to a transient one")

    # Read both probe runs
    print(f"reading probe runs in {folder}", flush=True)
    voltage_run = read_wrdata(folder / VOLTAGE_RUN)
    current_run = read_wrdata(folder / CURRENT_RUN)

    # Find the margin at each sensor
    margins = []
    for sensor in SENSORS:
        frequency, gains = loop_gain(voltage_run, current_run, f"gain_{sensor}")
        margin, crossing = phase_margin(frequency, gains)
        print(f"gain loop at {sensor}: dc gain {20.0 * math.log10(abs(gains[0])):.1f} dB, "
              f"crossing {crossing:.4g} Hz, margin {margin:.1f} deg", flush=True)
        margins.append(margin)
    print(f"pm_gain_deg = {worst(margins):.2f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"gain loop measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
