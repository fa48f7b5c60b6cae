"""First conversion after a supply ramp, with the product's WAKE."""
import pathlib
import re
import sys

from beard import convert, measure, spice

RESISTANCE = 100e3
SUPPLY_RAMP = 10e-6
RESET_RELEASE = 20e-6


def controller():
    path = spice.ROOT / "build/rtl/beard_ctrl_product"
    if not path.exists():
        raise spice.SimulationError(f"{path} is missing; run make rtl first")
    return path


def wake_clocks(path):
    """WAKE_CLOCKS of a controller build, read from the parameter that Icarus wrote into it."""
    match = re.search(rb'WAKE_CLOCKS" 0 \d+ \d+, \+C4<([01]+)>', path.read_bytes())
    if not match:
        raise spice.SimulationError(f"{path} holds no WAKE_CLOCKS parameter")
    return int(match.group(1), 2)


def power_up_deck(vdd, temperature, resistance=RESISTANCE, build=None):
    """The conversion deck started from zero: both supplies ramp, no operating point, no held node."""
    text = convert.conversion_deck(resistance, 32, vdd, temperature, {}, clear_joined=True)
    replacements = {
        "Vsupply supply 0 {vdd}": f"Vsupply supply 0 PWL(0 0 {SUPPLY_RAMP:.3g} {{vdd}})",
        "Vdigital digital 0 {vdd}": f"Vdigital digital 0 PWL(0 0 {SUPPLY_RAMP:.3g} {{vdd}})",
        "Vreset reset_source 0 pwl(0 0 1u 0 1.002u {vdd})":
            f"Vreset reset_source 0 pwl(0 0 {RESET_RELEASE:.3g} 0 {RESET_RELEASE + 2e-9:.6g} {{vdd}})",
        str(convert.controller()): str(build or controller()),
    }
    for old, new in replacements.items():
        if text.count(old) != 1:
            raise spice.SimulationError(f"the conversion deck does not hold {old!r} once")
        text = text.replace(old, new)

    # Start every node and capacitor from zero, as at power-up
    tran = re.findall(r"^tran .*$", text, re.MULTILINE)
    if len(tran) != 1:
        raise spice.SimulationError("the conversion deck has no single tran line")
    return text.replace(tran[0], tran[0] + " uic")


def start_from_ramp(folder, text, stop):
    """Set the record's length, write its clock and start the run from the supply ramp."""
    text = re.sub(r"(^tran \S+ )\S+", lambda match: f"{match.group(1)}{stop:.4e}", text, count=1, flags=re.MULTILINE)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "clock.txt").write_text(convert.clock_edges(stop + 10 * convert.CLOCK_PERIOD))
    return spice.start(folder, text)


def main():
    vdd = float(spice.environment("SIGNOFF_VDD"))
    temperature = float(spice.environment("SIGNOFF_TEMP"))
    folder = pathlib.Path(spice.environment("SIGNOFF_DIR"))
    wake = wake_clocks(controller())
    stop = RESET_RELEASE + wake * convert.CLOCK_PERIOD + convert.stop_time(RESISTANCE)
    print(f"first conversion at {RESISTANCE / 1e3:.0f}k after a {SUPPLY_RAMP * 1e6:.0f} us supply ramp, "
          f"WAKE of {wake} clocks, record of {stop * 1e3:.2f} ms", flush=True)

    # Run the converter from zero beside a conversion from the settled gain stage
    run = folder / "first"
    runs = {"first": start_from_ramp(run, power_up_deck(vdd, temperature), stop)}
    print("starting the settled 100k conversion", flush=True)
    runs["settled"] = convert.start_conversion(folder / "settled", RESISTANCE, 32, vdd, temperature)
    with spice.stop_on_failure(runs):
        logs = {name: spice.finish(folder / name, process) for name, process in runs.items()}
    result = convert.evaluate(run, vdd)
    settled = convert.evaluate(folder / "settled", vdd)
    log = logs["first"]

    # Hold it against the width
    width = result["t1"] - result["t2"]
    counts = width / convert.CLOCK_PERIOD
    print(f"first conversion: t1 {result['t1'] * 1e6:.4f} us, t2 {result['t2'] * 1e6:.4f} us, "
          f"width {width * 1e6:.4f} us ({counts:.2f} counts), CODE {result['code']}, ERR {result['err']}, "
          f"OVR {result['ovr']}, UNDR {result['undr']}, V_th at the ramp start {result['vth_start']:.5f} V, "
          f"{spice.cpu_seconds(log):.1f} CPU seconds", flush=True)
    print(f"settled conversion: CODE {settled['code']}, width {(settled['t1'] - settled['t2']) * 1e6:.4f} us, "
          f"V_th at the ramp start {settled['vth_start']:.5f} V", flush=True)
    print(f"first_vth_error_mv = {(result['vth_start'] - settled['vth_start']) * 1e3:.4f}")
    print(f"first_code = {result['code']}")
    print(f"first_code_error = {abs(result['code'] - settled['code'])}")
    failed = []
    if result["err"] or result["ovr"] or result["undr"]:
        failed.append("the first conversion raised a flag")
    if abs(result["code"] - counts) > 1.0:
        failed.append("the first conversion's CODE is off its width by more than one count")
    if abs(result["code"] - settled["code"]) > 1:
        failed.append("the first conversion's CODE is off the settled conversion's by more than one count")
    for line in failed:
        print(f"FAIL {line}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, OSError) as error:
        print(f"first conversion bench failed: {error}", file=sys.stderr)
        sys.exit(1)
