"""Start-up settling of the reference current, with the dead-bias rule."""
import math
import os
import pathlib
import sys

from beard.measure import MeasureError, finite_numbers, settle_time

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
TOLERANCE = 0.01
RAMP_START_S = 0.0
FAILED_US = 1e9
SENSORS = (("50k", "startup_50k.txt"), ("1m", "startup_1m.txt"))


def sensor_voltage(temperature_c):
    """U_T ln 4 at the given temperature, in volts."""
    return BOLTZMANN * (temperature_c + 273.15) / CHARGE * math.log(4.0)


def read_record(path):
    """Times, currents and sensor voltages from a wrdata file of two vectors."""
    times, currents, voltages = [], [], []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, expected 4")
        values = finite_numbers(fields, f"{path}: line {number}")
        times.append(values[0])
        currents.append(values[1])
        voltages.append(values[3])
    if len(times) < 10:
        raise MeasureError(f"{path}: only {len(times)} points")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return times, currents, voltages


def judge(times, currents, voltages, temperature_c):
    """Settling time in us after the ramp start, or a reason why the bias is not settled."""
    final_current = currents[-1]
    final_voltage = voltages[-1]
    expected = sensor_voltage(temperature_c)

    # Reject a bias that never started
    if not 0.75 * expected <= final_voltage <= 1.5 * expected:
        return None, (f"final V(SENSE) {final_voltage * 1e3:.3g} mV lies outside "
                      f"{0.75 * expected * 1e3:.3g} to {1.5 * expected * 1e3:.3g} mV")

    # Reject a current still moving at the end
    tail_start = times[-1] - 0.2 * (times[-1] - times[0])
    tail = [current for time, current in zip(times, currents) if time >= tail_start]
    drift = max(abs(current - final_current) for current in tail) / abs(final_current)
    if drift > TOLERANCE:
        return None, f"current moves by {drift * 100:.3g} % over the last fifth of the record"

    settled = settle_time(times, currents, TOLERANCE)
    return (settled - RAMP_START_S) * 1e6, None


def run_context(bench, figures):
    """The run folder and temperature, or None once each figure is printed as failed."""
    directory = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        print(f"{bench}: SIGNOFF_TEMP is not set, so the dead-bias rule cannot be applied")
        for figure in figures:
            print(f"{figure} = {FAILED_US:g}")
        return None
    print(f"{bench}: reading {directory} at {float(temperature):g} C")
    return directory, float(temperature)


def main():
    context = run_context("startup", [f"settle_{name}_us" for name, _ in SENSORS])
    if context is None:
        return 1
    directory, temperature_c = context

    # A record that cannot be read voids the run; a bias judged dead prints a failing figure
    status = 0
    for name, file_name in SENSORS:
        try:
            times, currents, voltages = read_record(directory / file_name)
            settled_us, reason = judge(times, currents, voltages, temperature_c)
        except (MeasureError, OSError) as error:
            print(f"startup: {name} FAILED: {error}")
            print(f"settle_{name}_us = {FAILED_US:g}")
            status = 1
            continue
        if reason is not None:
            print(f"startup: {name} FAILED: {reason}")
            print(f"settle_{name}_us = {FAILED_US:g}")
            continue
        print(f"startup: {name} final I = {currents[-1] * 1e9:.4g} nA, "
              f"V(SENSE) = {voltages[-1] * 1e3:.4g} mV")
        print(f"sense_{name}_mv = {voltages[-1] * 1e3:.4f}")
        print(f"settle_{name}_us = {settled_us:.3f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
