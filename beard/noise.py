"""Comparator input noise and the conversion error it adds."""
import math
import os
import pathlib
import re
import sys

from beard.loop import check_operating_points
from beard.measure import MeasureError, finite_numbers

SENSORS = (("50k", 50e3), ("1m", 1e6))
RUN_LOG = "run.log"
WIDTH_PER_CR = 44.96
CLOCK_PERIOD_S = 250e-9
MINIMUM_GAIN = 1e3
TRIP_WINDOW_V = 0.05
TOP_DECADE_SHARE = 0.01
HEADER = ["frequency", "onoise_spectrum", "inoise_spectrum"]
LABEL = ("These figures are estimates from a .noise run at the trip point: ngspice has no periodic "
         "noise analysis and its devices are silent in transient.")


def read_spectrum(path):
    """Frequencies and output and input noise densities from a wrdata file of the .noise run."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0] != HEADER:
        raise MeasureError(f"{path} does not start with the columns {' '.join(HEADER)}")
    if len(lines) < 11:
        raise MeasureError(f"{path} holds {len(lines) - 1} points, too few for a spectrum")
    frequency, output, referred = [], [], []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, expected {len(HEADER)}")
        values = finite_numbers(fields, f"{path} line {number}")
        if min(values) <= 0.0:
            raise MeasureError(f"{path} line {number} holds a value that is not positive")
        frequency.append(values[0])
        output.append(values[1])
        referred.append(values[2])
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise MeasureError(f"{path} frequencies do not rise")
    return frequency, output, referred


def band_power(frequency, density):
    """Integral of density squared over frequency, trapezoidal in log frequency."""
    if len(frequency) != len(density) or len(frequency) < 2:
        raise MeasureError("spectrum is missing or truncated")
    power = 0.0
    for index in range(1, len(frequency)):
        low = density[index - 1] ** 2 * frequency[index - 1]
        high = density[index] ** 2 * frequency[index]
        power += 0.5 * (low + high) * math.log(frequency[index] / frequency[index - 1])
    if not math.isfinite(power) or power <= 0.0:
        raise MeasureError("noise power is not a positive number")
    return power


def input_noise(frequency, output, referred):
    """Output noise over the sweep divided by the low-frequency gain, in volts rms.

    This is the input noise within the comparator's own noise bandwidth. The gain is read
    from the ratio of output to input density at the lowest frequency.
    """
    gain = output[0] / referred[0]
    if gain < MINIMUM_GAIN:
        raise MeasureError(f"low-frequency gain is {gain:.3g}, so the comparator is not at its trip point")

    # Check that the sweep reaches past the bandwidth
    power = band_power(frequency, output)
    top = [index for index, value in enumerate(frequency) if value >= frequency[-1] / 10.0]
    if len(top) >= 2:
        share = band_power([frequency[index] for index in top], [output[index] for index in top]) / power
        if share > TOP_DECADE_SHARE:
            raise MeasureError(f"the top decade of the sweep holds {share * 100:.2g} % of the output noise, "
                               "so the sweep stops inside the comparator's bandwidth")
    return math.sqrt(power) / gain, gain


def conversion_error_pct(noise_v, current_a, capacitance_f, resistance_ohm):
    """Rms error of t1 - t2 from two independent crossings, in percent of the width."""
    for name, value in (("noise", noise_v), ("ramp current", current_a),
                        ("ramp capacitance", capacitance_f), ("resistance", resistance_ohm)):
        if value is None or not math.isfinite(value) or value <= 0.0:
            raise MeasureError(f"{name} is {value}, not a positive number")
    slope = current_a / capacitance_f
    jitter = noise_v / slope
    width = WIDTH_PER_CR * capacitance_f * resistance_ohm
    return 100.0 * math.sqrt(2.0) * jitter / width


def log_figures(path, names):
    """Values that the deck printed as 'name = number', each exactly once."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = {name: [] for name in names}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in found:
            found[match.group(1)].append(match.group(2))
    values = {}
    for name, texts in found.items():
        if len(texts) != 1:
            raise MeasureError(f"{path} prints {name} {len(texts)} times, expected once")
        values[name] = finite_numbers(texts, f"{name} in {path}")[0]
    return values


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    supply = os.environ.get("SIGNOFF_VDD")
    if not folder or not supply:
        raise MeasureError("SIGNOFF_DIR and SIGNOFF_VDD must be set; run this through signoff")
    folder = pathlib.Path(folder)
    middle = float(supply) / 2.0

    # Check the operating points
    analyses = check_operating_points(folder / RUN_LOG)
    print(f"{analyses} analyses in {folder}, none fell back to a transient operating point", flush=True)

    # Read the deck's own figures
    names = ["ramp_cap_pf"]
    for sensor, _ in SENSORS:
        names += [f"ramp_current_{sensor}_na", f"output_{sensor}_v", f"threshold_{sensor}_mv",
                  f"pair_thermal_{sensor}_pct", f"pair_flicker_{sensor}_pct"]
    figures = log_figures(folder / RUN_LOG, names)
    capacitance = figures["ramp_cap_pf"] * 1e-12

    for sensor, resistance in SENSORS:
        # Check the trip point and the input pair's noise
        output = figures[f"output_{sensor}_v"]
        if abs(output - middle) > TRIP_WINDOW_V:
            raise MeasureError(f"OUT sits at {output:.4g} V at {sensor}, not at mid-supply {middle:.4g} V")
        thermal, flicker = figures[f"pair_thermal_{sensor}_pct"], figures[f"pair_flicker_{sensor}_pct"]
        if thermal <= 0.0 or flicker <= 0.0:
            raise MeasureError(f"the input pair is silent at {sensor}: thermal {thermal:g} %, flicker {flicker:g} %")

        # Integrate the spectrum
        frequency, spectrum_out, spectrum_in = read_spectrum(folder / f"noise_{sensor}.txt")
        noise, gain = input_noise(frequency, spectrum_out, spectrum_in)
        current = figures[f"ramp_current_{sensor}_na"] * 1e-9
        error = conversion_error_pct(noise, current, capacitance, resistance)
        slope = current / capacitance
        width = WIDTH_PER_CR * capacitance * resistance
        print(f"{sensor}: threshold {figures[f'threshold_{sensor}_mv']:.1f} mV, I/5 {current * 1e9:.4g} nA, "
              f"C_r {capacitance * 1e12:.4g} pF, slope {slope * 1e-3:.4g} mV/us, gain {20.0 * math.log10(gain):.1f} dB, "
              f"input pair {thermal:.3g} % thermal and {flicker:.3g} % flicker of the output noise, "
              f"jitter {noise / slope * 1e9:.4g} ns rms a crossing, width {width * 1e6:.4g} us", flush=True)
        print(f"noise_input_{sensor}_uv = {noise * 1e6:.2f}", flush=True)
        print(f"noise_error_{sensor}_pct = {error:.4f}", flush=True)
        if sensor == "1m":
            print(f"noise_error_1m_counts = {error / 100.0 * width / CLOCK_PERIOD_S:.3f}", flush=True)

    print(LABEL, flush=True)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ValueError) as error:
        print(f"noise measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
