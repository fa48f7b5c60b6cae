"""Whole-converter conversions on transistors, with widths timed from edges."""
import pathlib
import sys

from beard import measure, offset, spice

CLOCK_PERIOD = 250e-9
RAMP_CAPACITANCE = 9 * 0.5615e-12
BENCH_CLOCKS = 64 + 256 + 64 + 64 + 16
BITS = [f"code{bit}" for bit in range(11, -1, -1)]
SIGNALS = ["ramp_en", "comp_raw", "hold", "done", "err", "ovr", "undr", "supply_current", "vdda"] + BITS + \
          ["ramp", "vth", "vref", "sense"]


def controller():
    path = spice.ROOT / "build/rtl/beard_ctrl_bench"
    if not path.exists():
        raise spice.SimulationError(f"{path} is missing; run make rtl first")
    return path


def stop_time(resistance):
    """Reset, WAKE, TRACK, precharge and share clocks, both ramps with margin."""
    first = 50 * RAMP_CAPACITANCE * resistance
    return 1e-6 + BENCH_CLOCKS * CLOCK_PERIOD + 1.5 * first + 10e-6


# Newton tolerances of the cold retry
COLD_OPTIONS = "reltol=1e-3 vntol=1e-6 abstol=1e-13 itl1=1000"


def threshold_control(temperature, relaxed=False):
    """Control lines that print the gain stage's VREF as threshold."""
    if relaxed:
        # At slow_cold the divider carries about 0.2 pA and Newton never meets reltol 1e-4 there,
        # so the retry solves the corner temperature directly with looser tolerances.
        control = [f"option {COLD_OPTIONS}", "op", "let threshold = v(OUT)", "let tap_ratio = v(OUT) / v(TAP)"]
    elif round(temperature) == 27:
        control = ["op", "let threshold = v(OUT)", "let tap_ratio = v(OUT) / v(TAP)"]
    else:
        control = [f"dc temp 27 {temperature:g} {-1 if temperature < 27 else 1}",
                   "let sweep = v(OUT)", "let threshold = sweep[length(sweep) - 1]",
                   "let ratios = v(OUT) / v(TAP)", "let tap_ratio = ratios[length(ratios) - 1]"]
    control += ['echo "threshold = $&threshold"', 'echo "tap_ratio = $&tap_ratio"']
    return "\n".join(control)


def settled_threshold(folder, resistance, trim_code, vdd, temperature):
    """VREF of the gain stage alone at this sensor, code and temperature, from an operating point."""
    folder.mkdir(parents=True, exist_ok=True)
    offset.spiceinit(folder)

    def solve(name, relaxed):
        text = offset.bench(spice.environment("SIGNOFF_HEADER"), spice.environment("SIGNOFF_NETLIST"), vdd,
                            trim_code, threshold_control(temperature, relaxed), sensor_ohms=resistance)
        return offset.run_deck(folder, name, text, ["threshold", "tap_ratio"])

    # try the sweep, then the looser direct solve
    try:
        figures = solve("threshold", False)
    except offset.OperatingPointError as error:
        print(f"{folder.name}: {error}; retrying with {COLD_OPTIONS}", flush=True)
        figures = solve("threshold_relaxed", True)
    print(f"{folder.name}: VREF/TAP {figures['tap_ratio']:.5f}", flush=True)
    return figures["threshold"]


def conversion_deck(resistance, trim_code, vdd, temperature, threshold):
    body = (spice.ROOT / "benches/converter.sp").read_text()
    body = body.replace("{threshold}", f"{threshold:.6f}")
    body = body.replace("{controller}", str(controller()))
    body = body.replace("{half_vdd}", f"{vdd / 2:.4f}")
    body = body.replace("{tstop}", f"{stop_time(resistance):.4e}")
    body = f".temp {temperature}\n" + body
    params = {"rsense": f"{resistance:.6g}"}
    params.update({f"trim_bit{bit}": (trim_code >> bit) & 1 for bit in range(6)})
    stdcells = spice.kit() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return spice.deck(f"BEARD conversion at {resistance:.0f} ohm", body, params,
                      [spice.ROOT / "spice/beard_afe.sp", stdcells])


def evaluate(folder, vdd):
    """Edge-timed pulses, CODE, flags and supply power of one conversion."""
    times, wave = spice.read_columns(folder / "record.txt", SIGNALS)
    level = vdd / 2
    releases = measure.edges(times, wave["ramp_en"], level, True)
    if len(releases) < 2:
        raise measure.MeasureError(f"{folder.name}: the ramp was released {len(releases)} times, not twice")
    first_end = measure.crossing(times, wave["comp_raw"], level, True, releases[0])
    second_end = measure.crossing(times, wave["comp_raw"], level, True, releases[1])
    if first_end > releases[1]:
        raise measure.MeasureError(f"{folder.name}: pulse 1 did not end before pulse 2 started")
    track = [edge for edge in measure.edges(times, wave["hold"], level, False) if edge > 1.5e-6]
    done = measure.edges(times, wave["done"], level, True)
    if not track or not done:
        raise measure.MeasureError(f"{folder.name}: no TRACK start or no DONE in the record")
    power = -vdd * measure.average(times, wave["supply_current"], track[0], done[0])
    code = measure.code_from_bits([wave[name][-1] for name in BITS], level)
    flags = {name: int(wave[name][-1] > level) for name in ("err", "ovr", "undr")}
    return {"t1": first_end - releases[0], "t2": second_end - releases[1], "code": code,
            "power": power, **flags}


def start_conversion(folder, resistance, trim_code, vdd, temperature):
    """Settle the threshold, then start the whole conversion in its own ngspice."""
    threshold = settled_threshold(folder, resistance, trim_code, vdd, temperature)
    print(f"{folder.name}: C_h starts at the settled VREF of {threshold:.5f} V", flush=True)
    return spice.start(folder, conversion_deck(resistance, trim_code, vdd, temperature, threshold))


def main():
    vdd = float(spice.environment("SIGNOFF_VDD"))
    temperature = float(spice.environment("SIGNOFF_TEMP"))
    folder = pathlib.Path(spice.environment("SIGNOFF_DIR"))
    resistances = {"50k": 50e3, "100k": 100e3, "200k": 200e3}

    # Start the three conversions
    runs = {}
    for name, resistance in resistances.items():
        print(f"starting the {name} conversion", flush=True)
        runs[name] = start_conversion(folder / name, resistance, 32, vdd, temperature)

    # Measure each one
    results, failed = {}, []
    with spice.stop_on_failure(runs):
        measured = {name: spice.finish(folder / name, process) for name, process in runs.items()}
    for name, log in measured.items():
        result = evaluate(folder / name, vdd)
        result["cpu"] = spice.cpu_seconds(log)
        results[name] = result
        width = result["t1"] - result["t2"]
        counts = width / CLOCK_PERIOD
        print(f"{name}: t1 {result['t1'] * 1e6:.4f} us, t2 {result['t2'] * 1e6:.4f} us, width {width * 1e6:.4f} us "
              f"({counts:.2f} counts), CODE {result['code']}, ERR {result['err']}, OVR {result['ovr']}, "
              f"UNDR {result['undr']}, {result['cpu']:.1f} CPU seconds", flush=True)
        if abs(result["code"] - counts) > 1.0:
            failed.append(f"{name}: CODE {result['code']} differs from the width of {counts:.2f} counts by more than one")
        if result["err"] or result["ovr"] or result["undr"]:
            failed.append(f"{name}: a flag is raised")

    # Compare the three
    widths = [results[name]["t1"] - results[name]["t2"] for name in resistances]
    codes = [results[name]["code"] for name in resistances]
    print(f"edge ratio 200k/50k {widths[2] / widths[0]:.5f}, code ratio {codes[2] / max(codes[0], 1):.5f}", flush=True)
    print(f"linearity_error_pct = {measure.line_error_pct(list(resistances.values()), widths):.4f}")
    print(f"ratio_200k_50k = {widths[2] / widths[0]:.5f}")
    print(f"power_50k_uw = {results['50k']['power'] * 1e6:.4f}")
    for line in failed:
        print(f"FAIL {line}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
