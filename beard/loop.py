"""Loop gain and phase margin from a Tian probe.

The bench first runs benches/boost.sp, a transient of the bootstrapped switch onto each closed
switch's load, and then benches/stability.sp with each closed gate held at the level it gave.
"""
import cmath
import math
import os
import pathlib
import sys

from beard import spice
from beard.measure import MeasureError, finite_numbers, printed_once, worst

LOOPS = ("gain", "buffer_idle", "buffer_precharge")
SENSORS = ("50k", "1m")
VOLTAGE_RUN = "tian_voltage.txt"
CURRENT_RUN = "tian_current.txt"
RUN_LOG = "run.log"
FALLBACK = "Transient op started"
BOOSTS = ("hold_50k", "hold_1m", "precharge_50k", "precharge_1m")
THRESHOLDS = ("vth_50k", "vth_1m")
PRINTED = ("sense_50k_mv", "sense_1m_mv", "vref_50k_v", "vref_1m_v", "buffer_idle_offset_50k_mv",
           "buffer_drive_offset_50k_mv")


def tian(v_voltage, i_voltage, v_current, i_current):
    """Loop gain from the probe node voltage and probe source current of both runs.

    The series source is placed with its positive end on the loop input node x,
    and the shunt source drives current into x.
    """
    count = len(v_voltage)
    if count < 2 or any(len(column) != count for column in (i_voltage, v_current, i_current)):
        raise MeasureError("probe vectors are missing or of unequal length")
    gains = []
    for a, b, c, d in zip(v_voltage, i_voltage, v_current, i_current):
        inner = 2.0 * (b * c - a * d) + a + d
        if inner == 0 or inner == 1:
            raise MeasureError("probe data give no loop gain")
        gains.append(-1.0 / (1.0 - 1.0 / inner))
    return gains


def read_log(path):
    """The text of a run's log, which must be there."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path.read_text(errors="replace")


def check_operating_points(path):
    """Fail when the deck's log is missing or any operating point fell back to a transient one."""
    text = read_log(path)
    analyses = text.count("Doing analysis at TEMP")
    if analyses == 0:
        raise MeasureError(f"{path} shows no analysis")
    fallbacks = text.count(FALLBACK)
    if fallbacks:
        raise MeasureError(f"{fallbacks} of {analyses} operating points fell back to a transient one, see {path}")
    return analyses


def boost_levels(path, cases=BOOSTS):
    """Gate minus switched node of each closed bootswitch once boosted, from the boost deck's log.

    The stability deck holds each closed gate at this level, so a missing or implausible level means
    that the probe runs would read a switch that the product does not have.
    """
    printed = printed_once(read_log(path), [f"boost_{case}_v" for case in cases], str(path))
    levels = {}
    for case in cases:
        level = printed[f"boost_{case}_v"]
        if not 0.5 < level < 2.0:
            raise MeasureError(f"boost_{case}_v is {level:.4g} V, not a boosted gate")
        levels[f"boost_{case}"] = level
    return levels


def thresholds(path):
    """The corner's threshold at each sensor, from the gain pieces of the stability deck's first run."""
    printed = printed_once(read_log(path), [f"{name}_v" for name in THRESHOLDS], str(path))
    levels = {name: printed[f"{name}_v"] for name in THRESHOLDS}
    for name, level in levels.items():
        if not 0.2 < level < 0.6:
            raise MeasureError(f"{name} is {level:.4g} V, outside the threshold's range")
    return levels


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    header, rows = lines[0], lines[1:]
    if header[0] != "frequency" or (len(header) - 1) % 2:
        raise MeasureError(f"{path} does not start with a frequency column and complex pairs")
    names = header[1::2]
    if header[1::2] != header[2::2]:
        raise MeasureError(f"{path} has a column that is not a complex pair")
    frequency = []
    columns = {name: [] for name in names}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path} line {number} has {len(row)} fields, expected {len(header)}")
        values = finite_numbers(row, f"{path} line {number}")
        frequency.append(values[0])
        for index, name in enumerate(names):
            columns[name].append(complex(values[1 + 2 * index], values[2 + 2 * index]))
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise MeasureError(f"{path} frequencies do not rise")
    return frequency, columns


def loop_gain(voltage_run, current_run, case):
    """Frequencies and loop gain of one probe, named probe_CASE with source vtian_CASE."""
    frequency, first = voltage_run
    frequency_current, second = current_run
    if frequency != frequency_current:
        raise MeasureError("the two probe runs use different frequencies")
    node, source = f"v(probe_{case})", f"i(vtian_{case})"
    for name in (node, source):
        if name not in first or name not in second:
            raise MeasureError(f"{name} is missing from the probe runs")
    return frequency, tian(first[node], first[source], second[node], second[source])


def phase_deg(gains):
    """Phase of each point in degrees, unwrapped from the first point."""
    phases, previous = [], None
    for gain in gains:
        angle = math.degrees(cmath.phase(gain))
        if previous is not None:
            angle += 360.0 * round((previous - angle) / 360.0)
        phases.append(angle)
        previous = angle
    return phases


def phase_margin(frequency, gains):
    """Smallest phase margin over the unity-gain crossings, and the first crossing's frequency."""
    if len(frequency) != len(gains) or len(gains) < 2:
        raise MeasureError("loop gain is missing or truncated")
    magnitude = [abs(gain) for gain in gains]
    if magnitude[0] <= 1.0:
        raise MeasureError(f"loop gain is {magnitude[0]:.3g} at the lowest frequency, below unity")
    phases = phase_deg(gains)
    if abs(phases[0]) > 45.0:
        raise MeasureError(f"loop phase is {phases[0]:.1f} deg at the lowest frequency, so the feedback is not negative")
    margins, crossings = [], []
    for index in range(1, len(gains)):
        before, after = magnitude[index - 1], magnitude[index]
        if before > 1.0 >= after:
            fraction = math.log(before) / (math.log(before) - math.log(after))
            log_frequency = math.log(frequency[index - 1]) + fraction * (
                math.log(frequency[index]) - math.log(frequency[index - 1]))
            phase = phases[index - 1] + fraction * (phases[index] - phases[index - 1])
            crossings.append(math.exp(log_frequency))
            margins.append(180.0 + phase)
    if not margins:
        raise MeasureError("loop gain never falls through unity")
    return worst(margins), crossings[0]


def peak_db(gains):
    """Largest loop gain magnitude in dB."""
    if not gains:
        raise MeasureError("loop gain is missing")
    peak = max(abs(gain) for gain in gains)
    if peak < 1e-6:
        raise MeasureError(f"loop gain peaks at {peak:.3g}, so the probe does not sit inside a loop")
    return 20.0 * math.log10(peak)


def worst_margin(voltage_run, current_run, loop, sensors=SENSORS):
    """Smallest phase margin of one loop over the sensors, each printed."""
    margins = []
    for sensor in sensors:
        frequency, gains = loop_gain(voltage_run, current_run, f"{loop}_{sensor}")
        margin, crossing = phase_margin(frequency, gains)
        print(f"{loop} at {sensor}: dc gain {20.0 * math.log10(abs(gains[0])):.1f} dB, "
              f"crossing {crossing:.4g} Hz, margin {margin:.1f} deg", flush=True)
        margins.append(margin)
    return worst(margins)


def run_decks(folder):
    """The stability deck's operating point, the boost transient at its thresholds, then the probe runs.

    Returns the folder of the probe runs.
    """
    if not os.environ.get("SIGNOFF_NETLIST"):
        raise MeasureError("SIGNOFF_NETLIST is not set; run this bench through signoff")
    vdd = float(spice.environment("SIGNOFF_VDD"))
    body = (spice.ROOT / "benches/stability.sp").read_text().replace("$ROOT", str(spice.ROOT))
    marker = "* probe runs\n"
    if body.count(marker) != 1 or body.count(".endc") != 1:
        raise MeasureError("benches/stability.sp does not hold one probe-run marker and one .endc")

    # Find the thresholds with every closed gate 0.93 VDDA above its node
    start_folder = folder / "operating_point"
    placeholders = {"vth_50k": 0.4, "vth_1m": 0.4, **{f"boost_{case}": f"{0.93 * vdd:.4f}" for case in BOOSTS}}
    first = body[:body.index(marker)] + "rusage time\n.endc\n"
    process = spice.start(start_folder, spice.deck("loop operating point", first, {"vdd": vdd, **placeholders}))
    if spice.wait_for(start_folder, process) != 0:
        raise MeasureError(f"ngspice failed in {start_folder}")
    check_operating_points(start_folder / RUN_LOG)
    levels = thresholds(start_folder / RUN_LOG)

    # Boost each reference cell at those thresholds
    boost_folder = folder / "boost"
    text = spice.deck("boost levels", (spice.ROOT / "benches/boost.sp").read_text(), {"vdd": vdd, **levels})
    spice.finish(boost_folder, spice.start(boost_folder, text))
    levels.update(boost_levels(boost_folder / RUN_LOG))
    for name, level in levels.items():
        print(f"{name}_v = {level:.5f}", flush=True)

    # Probe every loop with the closed gates held there
    loop_folder = folder / "loops"
    text = spice.deck("loop stability", body, {"vdd": vdd, **{name: f"{level:.6f}" for name, level in levels.items()}})
    if spice.wait_for(loop_folder, spice.start(loop_folder, text)) != 0:
        raise MeasureError(f"ngspice failed in {loop_folder}")
    for name, value in printed_once(read_log(loop_folder / RUN_LOG), PRINTED, str(loop_folder / RUN_LOG)).items():
        print(f"{name} = {value:.6g}", flush=True)
    return loop_folder


def probe_runs(folder):
    """Both probe runs of the deck in folder, once its operating points are checked."""
    folder = pathlib.Path(folder)

    # Check the operating points
    analyses = check_operating_points(folder / RUN_LOG)
    print(f"{analyses} operating points converged", flush=True)

    # Read both probe runs
    print(f"reading probe runs in {folder}", flush=True)
    return read_wrdata(folder / VOLTAGE_RUN), read_wrdata(folder / CURRENT_RUN)


def signoff_dir():
    """The bench's run folder that signoff names in SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set; run this bench through signoff")
    return pathlib.Path(folder)


def main(arguments):
    """Run the decks in SIGNOFF_DIR and measure; with 'measure', measure the probe runs already there."""
    if arguments not in ([], ["measure"]):
        raise MeasureError(f"unknown arguments {' '.join(arguments)}; give none, or 'measure'")
    folder = signoff_dir()
    voltage_run, current_run = probe_runs(folder if arguments else run_decks(folder))

    # Find each loop's margin
    for loop in LOOPS:
        print(f"pm_{loop}_deg = {worst_margin(voltage_run, current_run, loop):.2f}", flush=True)

    # Find the beta multiplier's peak
    peaks = []
    for sensor in SENSORS:
        frequency, gains = loop_gain(voltage_run, current_run, f"betamult_{sensor}")
        peak = peak_db(gains)
        at = frequency[max(range(len(gains)), key=lambda index: abs(gains[index]))]
        margin, crossing = phase_margin(frequency, gains)
        print(f"betamult at {sensor}: peak loop gain {peak:.2f} dB at {at:.4g} Hz, "
              f"crossing {crossing:.4g} Hz, margin {margin:.1f} deg", flush=True)
        peaks.append(peak)
    print(f"betamult_loop_peak_db = {worst(peaks, lower_is_worse=False):.2f}", flush=True)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, spice.SimulationError, OSError) as error:
        print(f"loop measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
