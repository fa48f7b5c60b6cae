"""Whole conversions with a shorted electrode, read from the controller's flags."""
import pathlib
import sys

from beard import convert, first_conversion, measure, spice

SENSORS = {"1ohm": 1.0, "1k": 1e3}
FLAG_SIGNALS = ["done_d", "ovr_d", "undr_d", "err_d"]


def outcome(dump_text):
    """CODE and the flags at the end of the run, from the controller's value change dump."""
    states = measure.vcd_final(dump_text, convert.BITS + FLAG_SIGNALS)
    unknown = [name for name in FLAG_SIGNALS if states[name] not in ("0", "1")]
    if unknown:
        raise measure.MeasureError(f"{', '.join(unknown)} not a logic level at the end of the run")
    code = measure.code_from_logic([states[name] for name in convert.BITS])
    return {"code": code, **{name[:-2]: int(states[name] == "1") for name in FLAG_SIGNALS}}


def main():
    vdd = float(spice.environment("SIGNOFF_VDD"))
    temperature = float(spice.environment("SIGNOFF_TEMP"))
    folder = pathlib.Path(spice.environment("SIGNOFF_DIR"))

    # Start each conversion from a supply ramp with the bench's WAKE
    # The short leaves no operating point that Newton finds, and a transient one would leave the
    # controller's latches wherever it stopped.
    runs = {}
    for name, resistance in SENSORS.items():
        print(f"starting the conversion with a {name} sensor", flush=True)
        text = first_conversion.power_up_deck(vdd, temperature, resistance, convert.controller())
        stop = first_conversion.RESET_RELEASE + convert.stop_time(resistance)
        runs[name] = first_conversion.start_from_ramp(folder / name, text, stop)

    # Read CODE and the flags
    failed = []
    with spice.stop_on_failure(runs):
        logs = {name: spice.finish(folder / name, process) for name, process in runs.items()}
    for name in SENSORS:
        dump = folder / name / "result.vcd"
        if not dump.exists():
            raise measure.MeasureError(f"{name}: the controller's record result.vcd was not written")
        result = outcome(dump.read_text())
        print(f"{name}: CODE {result['code']}, DONE {result['done']}, UNDR {result['undr']}, OVR {result['ovr']}, "
              f"ERR {result['err']}, {spice.cpu_seconds(logs[name]):.1f} CPU seconds", flush=True)
        print(f"undr_{name} = {result['undr']}")
        if not (result["done"] and result["undr"] and not result["ovr"]):
            failed.append(f"{name}: the conversion did not end in DONE with UNDR alone")
    for line in failed:
        print(f"FAIL {line}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, OSError) as error:
        print(f"short conversion failed: {error}", file=sys.stderr)
        sys.exit(1)
