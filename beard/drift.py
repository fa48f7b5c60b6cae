"""Temperature drift of the 100k width after a trim search at 27 C."""
import pathlib
import sys

from beard import convert, offset, spice

RESISTANCE = 100e3
TEMPERATURES = (0, 27, 70)


def drift_ppm_per_c(widths):
    """Width change from 0 to 70 C over 70 K, relative to the 27 C width, in ppm/C."""
    return (widths[70] - widths[0]) / (70.0 * widths[27]) * 1e6


def main():
    vdd = float(spice.environment("SIGNOFF_VDD"))
    folder = pathlib.Path(spice.environment("SIGNOFF_DIR"))

    # Search the trim code at 27 C
    print("searching the trim code at 27 C", flush=True)
    search = folder / "trim"
    search.mkdir(parents=True, exist_ok=True)
    offset.spiceinit(search)

    def measure(code):
        text = offset.bench(spice.environment("SIGNOFF_HEADER"), spice.environment("SIGNOFF_NETLIST"), vdd, code,
                            offset.offset_control(27), sensor_ohms=RESISTANCE)
        figures = offset.run_deck(search, f"offset_code{code:02d}", text, ["offset_mv"])
        print(f"code {code:2d}: offset {figures['offset_mv']:+.4f} mV", flush=True)
        return figures["offset_mv"]

    code, trimmed, _ = offset.find_trim(measure)
    print(f"trim code {code}: offset {trimmed:+.4f} mV", flush=True)

    # Convert 100k at three temperatures
    runs = {}
    for temperature in TEMPERATURES:
        print(f"starting the 100k conversion at {temperature} C", flush=True)
        runs[temperature] = convert.start_conversion(folder / f"{temperature}C", RESISTANCE, code, vdd, temperature)
    widths = {}
    with spice.stop_on_failure(runs):
        logs = {temperature: spice.finish(folder / f"{temperature}C", process) for temperature, process in runs.items()}
    for temperature, log in logs.items():
        result = convert.evaluate(folder / f"{temperature}C", vdd)
        widths[temperature] = result["t1"] - result["t2"]
        print(f"{temperature} C: width {widths[temperature] * 1e6:.5f} us, CODE {result['code']}, "
              f"{spice.cpu_seconds(log):.1f} CPU seconds", flush=True)

    drift = drift_ppm_per_c(widths)
    print(f"signed drift {drift:.2f} ppm/C")
    print(f"drift_ppm_per_c = {abs(drift):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
