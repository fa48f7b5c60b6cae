"""Whole-converter conversions on transistors, with widths timed from edges."""
import pathlib
import sys

from beard import gain_stage, measure, spice

CLOCK_PERIOD = 250e-9
RAMP_CAPACITANCE = 9 * 0.5615e-12
TRACK_CLOCKS = 2048
BENCH_CLOCKS = 64 + TRACK_CLOCKS + 64 + 64 + 16
CLOCK_FIRST_EDGE = 52e-9
BITS = [f"code{bit}_d" for bit in range(11, -1, -1)]
FLAGS = ["err", "ovr", "undr"]
SIGNALS = ["ramp_en", "comp_raw", "hold", "done", "supply_current", "vdda", "ramp", "vth", "vref", "sense"]


def controller():
    path = spice.ROOT / "build/rtl/beard_ctrl_bench"
    if not path.exists():
        raise spice.SimulationError(f"{path} is missing; run make rtl first")
    return path


def stop_time(resistance):
    """Reset, WAKE, TRACK, precharge and share clocks, both ramps with margin."""
    first = 50 * RAMP_CAPACITANCE * resistance
    return 1e-6 + BENCH_CLOCKS * CLOCK_PERIOD + 1.5 * first + 10e-6


def value_at(times, values, time):
    """Linear interpolation of a recorded wave at one time inside the record."""
    if not times[0] <= time <= times[-1]:
        raise measure.MeasureError(f"{time:.6e} s lies outside the record")
    for index in range(1, len(times)):
        if times[index] >= time:
            span = times[index] - times[index - 1]
            if span <= 0.0:
                return values[index]
            fraction = (time - times[index - 1]) / span
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


def clock_edges(stop):
    """d_source lines of the 4 MHz clock up to stop."""
    lines = ["0 0s"]
    for period in range(int((stop - CLOCK_FIRST_EDGE) / CLOCK_PERIOD) + 1):
        edge = CLOCK_FIRST_EDGE + period * CLOCK_PERIOD
        lines += [f"{edge:.12e} 1s", f"{edge + CLOCK_PERIOD / 2:.12e} 0s"]
    return "\n".join(lines) + "\n"


# CLEAR held low where the run starts from the settled string, which a clamp would undo
CLEAR_HELD = """* CLEAR held low, because the run starts from the settled divider string
Rclear clear 0 1k
Rclear_out clear_out 0 1meg"""


def conversion_deck(resistance, trim_code, vdd, temperature, start, clear_joined=False):
    """The converter deck; with clear_joined the controller's CLEAR buffer drives the divider clamp."""
    body = (spice.ROOT / "benches/converter.sp").read_text()
    if clear_joined:
        body = body.replace("Xclear_buf clear_out ", "Xclear_buf clear ").replace("{clear}", "")
    else:
        body = body.replace("{clear}", CLEAR_HELD)
    initial = "\n".join(f".ic v({node})={value:.9g}" for node, value in start.items())
    body = body.replace("{initial}", initial)
    body = body.replace("{controller}", str(controller()))
    body = body.replace("{half_vdd}", f"{vdd / 2:.4f}")
    body = body.replace("{tstop}", f"{stop_time(resistance):.4e}")
    body = f".temp {temperature}\n" + body
    params = {"rsense": f"{resistance:.6g}"}
    params.update({f"trim_bit{bit}": (trim_code >> bit) & 1 for bit in range(6)})
    stdcells = spice.kit() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return spice.deck(f"BEARD conversion at {resistance:.0f} ohm", body, params,
                      [spice.ROOT / "spice/beard_afe.sp", stdcells])


def launch(folder, resistance, text):
    """Write the clock for this conversion and start its ngspice."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "clock.txt").write_text(clock_edges(stop_time(resistance) + 10 * CLOCK_PERIOD))
    return spice.start(folder, text)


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

    # read CODE and the flags from the controller's own record
    dump = folder / "result.vcd"
    if not dump.exists():
        raise measure.MeasureError(f"{folder.name}: the controller's record result.vcd was not written")
    states = measure.vcd_final(dump.read_text(), BITS + ["done_d"] + [f"{name}_d" for name in FLAGS])
    if states["done_d"] != "1":
        raise measure.MeasureError(f"{folder.name}: the controller never reached DONE")
    code = measure.code_from_logic([states[name] for name in BITS])
    flags = {}
    for name in FLAGS:
        if states[f"{name}_d"] not in ("0", "1"):
            raise measure.MeasureError(f"{folder.name}: {name.upper()} is {states[name + '_d']!r}")
        flags[name] = int(states[f"{name}_d"] == "1")
    return {"t1": first_end - releases[0], "t2": second_end - releases[1], "code": code,
            "power": power, "vth_start": value_at(times, wave["vth"], releases[0]),
            "sense_start": value_at(times, wave["sense"], releases[0]), **flags}


def start_conversion(folder, resistance, trim_code, vdd, temperature):
    """Settle the gain stage, then start the whole conversion in its own ngspice."""
    start = gain_stage.settled_start(folder, resistance, trim_code, vdd, temperature)
    return launch(folder, resistance, conversion_deck(resistance, trim_code, vdd, temperature, start))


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
