"""Whole-converter conversions on transistors, with widths timed from edges."""
import pathlib
import sys

from beard import measure, offset, spice

CLOCK_PERIOD = 250e-9
RAMP_CAPACITANCE = 9 * 0.5615e-12
TRACK_CLOCKS = 2048
BENCH_CLOCKS = 64 + TRACK_CLOCKS + 64 + 64 + 16
CLOCK_FIRST_EDGE = 52e-9
BITS = [f"code{bit}_d" for bit in range(11, -1, -1)]
FLAGS = ["err", "ovr", "undr"]
SIGNALS = ["ramp_en", "comp_raw", "hold", "done", "supply_current", "vdda", "ramp", "vth", "vref", "sense"]

# Gain-stage nodes of a threshold solve and their names in the converter
START_NODES = {"v(out)": "xafe.vref", "v(tap)": "xafe.tap", "v(xafe.vref)": "xafe.vref", "v(xafe.tap)": "xafe.tap"}
START_PREFIXES = {"v(xdivider.": "xafe.xdiv.", "v(xafe.xdiv.": "xafe.xdiv."}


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


def threshold_control(temperature, relaxed=False, raw=None, nodes=offset.GAIN_NODES, direct=False):
    """Control lines that print the gain stage's VREF as threshold, and write every node to raw."""
    out, tap = f"v({nodes['out']})", f"v({nodes['tap']})"
    if relaxed:
        # At slow_cold the divider carries about 0.2 pA and Newton never meets reltol 1e-4 there,
        # so the retry solves the corner temperature directly with looser tolerances.
        control = [f"option {COLD_OPTIONS}", f"option temp={temperature:g}", "op",
                   f"let threshold = {out}", f"let tap_ratio = {out} / {tap}"]
    elif round(temperature) == 27:
        control = ["op", f"let threshold = {out}", f"let tap_ratio = {out} / {tap}"]
    elif direct:
        # A temperature sweep of the whole front end takes minutes, so that deck solves directly.
        control = [f"option temp={temperature:g}", "op", f"let threshold = {out}", f"let tap_ratio = {out} / {tap}"]
    else:
        control = [f"dc temp 27 {temperature:g} {-1 if temperature < 27 else 1}",
                   f"let sweep = {out}", "let threshold = sweep[length(sweep) - 1]",
                   f"let ratios = {out} / {tap}", "let tap_ratio = ratios[length(ratios) - 1]"]
    control += ['echo "threshold = $&threshold"', 'echo "tap_ratio = $&tap_ratio"']
    if raw:
        control += ["set filetype=ascii", f"write {raw}"]
    return "\n".join(control)


def solve_threshold(folder, resistance, trim_code, vdd, temperature, front_end=False):
    """The gain stage at this sensor, code and temperature: its figures and its node voltages.

    With front_end the solve runs on the whole front end in TRACK, which draws the same mismatch as
    the conversion deck.
    """
    folder.mkdir(parents=True, exist_ok=True)
    offset.spiceinit(folder)

    def solve(name, relaxed):
        nodes = offset.AFE_NODES if front_end else offset.GAIN_NODES
        control = threshold_control(temperature, relaxed, raw=f"{name}.raw", nodes=nodes, direct=front_end)
        bench = offset.afe_bench if front_end else offset.bench
        text = bench(spice.environment("SIGNOFF_HEADER"), spice.environment("SIGNOFF_NETLIST"), vdd,
                     trim_code, control, sensor_ohms=resistance)
        return offset.run_deck(folder, name, text, ["threshold", "tap_ratio"]), folder / f"{name}.raw"

    # try the sweep or the direct solve, then the looser direct solve
    try:
        figures, raw = solve("threshold", False)
    except offset.OperatingPointError as error:
        print(f"{folder.name}: {error}; retrying with {COLD_OPTIONS}", flush=True)
        figures, raw = solve("threshold_relaxed", True)
    print(f"{folder.name}: VREF/TAP {figures['tap_ratio']:.5f}", flush=True)
    return figures, raw


def settled_threshold(folder, resistance, trim_code, vdd, temperature):
    """VREF of the gain stage at this sensor, code and temperature, from an operating point."""
    figures, _ = solve_threshold(folder, resistance, trim_code, vdd, temperature)
    return figures["threshold"]


def start_voltages(threshold, nodes):
    """Converter nodes held through its operating point: C_h, the ramp, C_s and the divider string."""
    start = {"xafe.vth": threshold, "xafe.ramp": 0.0, "xafe.cs": 0.0}
    for name, value in nodes.items():
        if "#" in name:
            continue
        if name in START_NODES:
            start[START_NODES[name]] = value
        for prefix, target in START_PREFIXES.items():
            if name.startswith(prefix) and name.endswith(")"):
                start[target + name[len(prefix):-1]] = value
    if "xafe.vref" not in start or "xafe.tap" not in start or len(start) < 8:
        raise spice.SimulationError("the threshold solve gave no divider string voltages")
    return start


def settled_start(folder, resistance, trim_code, vdd, temperature, front_end=False):
    """Settled gain stage at this sensor, code and temperature, as node voltages for the converter."""
    figures, raw = solve_threshold(folder, resistance, trim_code, vdd, temperature, front_end)
    start = start_voltages(figures["threshold"], spice.read_raw(raw))
    print(f"{folder.name}: C_h starts at the settled VREF of {figures['threshold']:.5f} V, "
          f"{len(start) - 3} gain-stage nodes held", flush=True)
    return start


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
    start = settled_start(folder, resistance, trim_code, vdd, temperature)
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
