"""Temperature drift of the 100k width after a trim search at 27 C."""
import pathlib
import sys

from beard import convert, gain_stage, offset, spice

RESISTANCE = 100e3
TEMPERATURES = (0, 27, 70)


def drift_ppm_per_c(widths):
    """Width change from 0 to 70 C over 70 K, relative to the 27 C width, in ppm/C."""
    return (widths[70] - widths[0]) / (70.0 * widths[27]) * 1e6


def main():
    vdd = float(spice.environment("SIGNOFF_VDD"))
    folder = pathlib.Path(spice.environment("SIGNOFF_DIR"))

    # Search the trim code at 27 C on the front end's own netlist
    print("searching the trim code at 27 C", flush=True)
    search = folder / "trim"
    search.mkdir(parents=True, exist_ok=True)
    gain_stage.spiceinit(search)

    def solve(name, code, control):
        text = gain_stage.track_deck(spice.environment("SIGNOFF_HEADER"), spice.environment("SIGNOFF_NETLIST"), vdd, code,
                                control, sensor_ohms=RESISTANCE)
        return gain_stage.run_deck(search, name, text, ["offset_mv"])

    def measure(code):
        control = offset.offset_control(27, gain_stage.AFE_NODES)
        # Retry at the cold solve's looser tolerances, because gmin and source stepping failed on
        # some codes of some samples with the whole front end at reltol 1e-4.
        try:
            figures = solve(f"offset_code{code:02d}", code, control)
        except gain_stage.OperatingPointError as error:
            print(f"code {code:2d}: {error}; retrying with {gain_stage.COLD_OPTIONS}", flush=True)
            figures = solve(f"offset_code{code:02d}_relaxed", code, f"option {gain_stage.COLD_OPTIONS}\n{control}")
        print(f"code {code:2d}: offset {figures['offset_mv']:+.4f} mV", flush=True)
        return figures["offset_mv"]

    code, trimmed, _ = offset.find_trim(measure)
    print(f"trim code {code}: offset {trimmed:+.4f} mV", flush=True)

    # Convert 100k at three temperatures
    runs, thresholds = {}, {}
    for temperature in TEMPERATURES:
        print(f"starting the 100k conversion at {temperature} C", flush=True)
        run = folder / f"{temperature}C"
        start = gain_stage.settled_start(run, RESISTANCE, code, vdd, temperature, front_end=True)
        thresholds[temperature] = start["xafe.vth"]
        runs[temperature] = convert.launch(run, RESISTANCE,
                                           convert.conversion_deck(RESISTANCE, code, vdd, temperature, start))
    widths, gains = {}, {}
    with spice.stop_on_failure(runs):
        logs = {temperature: spice.finish(folder / f"{temperature}C", process) for temperature, process in runs.items()}
    for temperature, log in logs.items():
        result = convert.evaluate(folder / f"{temperature}C", vdd)
        widths[temperature] = result["t1"] - result["t2"]
        gains[temperature] = result["vth_start"] / result["sense_start"]
        moved = result["vth_start"] - thresholds[temperature]
        print(f"{temperature} C: width {widths[temperature] * 1e6:.5f} us, CODE {result['code']}, "
              f"{spice.cpu_seconds(log):.1f} CPU seconds", flush=True)
        print(f"{temperature} C: V_th {result['vth_start'] * 1e3:.4f} mV at the ramp start, solve "
              f"{thresholds[temperature] * 1e3:.4f} mV, moved {moved * 1e3:+.4f} mV "
              f"({moved / gains[temperature] * 1e3:+.4f} mV input-referred)", flush=True)

    # Split off the gain stage's share
    # V_th/V(SENSE) at the ramp start carries the trimmed offset and the DAC step, and the rest of the
    # width drift comes from the ramp current, the buffer and the comparator.
    drift = drift_ppm_per_c(widths)
    threshold_drift = drift_ppm_per_c(gains)
    print(f"V_th/V(SENSE) at the ramp start: {gains[0]:.5f}, {gains[27]:.5f}, {gains[70]:.5f} at 0, 27, 70 C, "
          f"{threshold_drift:+.2f} ppm/C; the rest of the width drift is {drift - threshold_drift:+.2f} ppm/C",
          flush=True)
    print(f"signed drift {drift:.2f} ppm/C")
    print(f"drift_ppm_per_c = {abs(drift):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
