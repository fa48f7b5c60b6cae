"""The whole conversion at 1M, with the comparator's recovery after sharing."""
import pathlib
import sys

from beard import convert, gain_stage, measure, spice

RESISTANCE = 1e6


def recorded_deck(vdd, temperature, start):
    """The conversion deck with SHARE and the comparator written to their own record."""
    text = convert.conversion_deck(RESISTANCE, 32, vdd, temperature, start)
    if text.count(".control") != 1 or text.count("rusage time") != 1:
        raise spice.SimulationError("the conversion deck has no single control block")
    text = text.replace(".control", ".control\nsave v(share)")
    return text.replace("rusage time", "wrdata share.txt v(share) v(comp_raw)\nrusage time")


def recovery(folder, vdd):
    """Time from the start of SHARE until the comparator output falls, and its level before SHARE."""
    times, wave = spice.read_columns(folder / "share.txt", ["share", "comp_raw"])
    level = vdd / 2
    shares = measure.edges(times, wave["share"], level, True)
    if not shares:
        raise measure.MeasureError(f"{folder}: SHARE never rose")
    start = shares[0]
    before = [value for time, value in zip(times, wave["comp_raw"]) if time <= start][-1]
    if before < level:
        return 0.0, "low"
    return measure.crossing(times, wave["comp_raw"], level, False, start) - start, "high"


def main():
    vdd = float(spice.environment("SIGNOFF_VDD"))
    temperature = float(spice.environment("SIGNOFF_TEMP"))
    folder = pathlib.Path(spice.environment("SIGNOFF_DIR"))

    # Run the conversion from the settled gain stage
    start = gain_stage.settled_start(folder / "threshold", RESISTANCE, 32, vdd, temperature)
    run = folder / "1m"
    log = spice.finish(run, convert.launch(run, RESISTANCE, recorded_deck(vdd, temperature, start)))

    # Report the result and the recovery
    result = convert.evaluate(run, vdd)
    width = result["t1"] - result["t2"]
    counts = width / convert.CLOCK_PERIOD
    recovered, state = recovery(run, vdd)
    print(f"1M: t1 {result['t1'] * 1e6:.4f} us, t2 {result['t2'] * 1e6:.4f} us, width {width * 1e6:.4f} us "
          f"({counts:.2f} counts), CODE {result['code']}, ERR {result['err']}, OVR {result['ovr']}, "
          f"UNDR {result['undr']}, {spice.cpu_seconds(log):.1f} CPU seconds", flush=True)
    print(f"comparator {state} when SHARE starts; it falls {recovered * 1e9:.1f} ns later", flush=True)
    print(f"code_1m = {result['code']}")
    print(f"err_1m = {result['err']}")
    print(f"width_1m_us = {width * 1e6:.4f}")
    print(f"recovery_1m_ns = {recovered * 1e9:.2f}")
    if abs(result["code"] - counts) > 1.0:
        print(f"FAIL CODE {result['code']} differs from the width of {counts:.2f} counts by more than one")
    if result["err"] or result["ovr"] or result["undr"]:
        print("FAIL a flag is raised")
    return 0


if __name__ == "__main__":
    sys.exit(main())
