"""Phase margin of the drawn gain core's loop."""
import sys

from beard.loop import probe_runs, signoff_dir, worst_margin
from beard.measure import MeasureError


def main():
    voltage_run, current_run = probe_runs(signoff_dir())
    print(f"pm_gain_deg = {worst_margin(voltage_run, current_run, 'gain'):.2f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"gain loop measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
