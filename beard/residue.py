"""Precharge residue run check."""
import os
import pathlib
import sys

from beard.loop import FALLBACK
from beard.measure import MeasureError, printed_once
from beard.startup import sensor_voltage

FIGURES = ("sense_mv", "vth_v", "start_mv", "residue_closed_mv", "residue_mv",
           "start_below_mv", "residue_closed_below_mv", "residue_below_mv")
RUNS = 2
ANALYSIS = "Doing analysis at TEMP"
RUN_LOG = "run.log"


def read_figures(text):
    """Each figure that print wrote, exactly once and finite."""
    return printed_once(text, FIGURES)


def check(text, temperature_c):
    """The figures of a run log, or an error if the run cannot be trusted."""
    # count the transients and their operating points
    analyses = text.count(ANALYSIS)
    if analyses != RUNS:
        raise MeasureError(f"the log shows {analyses} analyses, expected {RUNS}")
    if FALLBACK in text:
        raise MeasureError("an operating point fell back to a transient one, so the bias may be unsettled")
    figures = read_figures(text)

    # reject a starved beta multiplier
    expected = sensor_voltage(temperature_c) * 1e3
    if not 0.75 * expected <= figures["sense_mv"] <= 1.5 * expected:
        raise MeasureError(f"V(SENSE) of {figures['sense_mv']:.4g} mV lies outside "
                           f"{0.75 * expected:.3g} to {1.5 * expected:.3g} mV")

    # reject starts on the wrong side of V_th
    if figures["start_mv"] <= 0 or figures["start_below_mv"] >= 0:
        raise MeasureError(f"RAMP starts {figures['start_mv']:.4g} and {figures['start_below_mv']:.4g} mV "
                           "from V_th, not above and below it")
    return figures


def main():
    directory = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        print("residue: SIGNOFF_TEMP is not set, so V(SENSE) cannot be judged")
        return 1
    path = directory / RUN_LOG
    print(f"residue: reading {path}")
    try:
        figures = check(path.read_text(errors="replace"), float(temperature))
    except (MeasureError, OSError) as error:
        print(f"residue: FAILED: {error}")
        return 1
    print(f"residue: {RUNS} transients, no operating point fell back, V(SENSE) {figures['sense_mv']:.4g} mV")
    print(f"residue: {figures['residue_mv'] * 1e3:.1f} and {figures['residue_below_mv'] * 1e3:.1f} uV "
          "held on C_r after the switch opened")
    return 0


if __name__ == "__main__":
    sys.exit(main())
