"""100k conversions entered with the boost capacitors drained or with C_h off, against a settled one."""
import pathlib
import sys

from beard import convert, gain_stage, spice
from beard.gain_stage import parse_figures as offset_figures

RESISTANCE = 100e3
SWITCHES = ["xhold", "xreset", "xshare", "xcsreset", "xpre"]
HOLD_ERROR = 0.05

# Drain each boost capacitor with a bench transistor while the controller holds the switches closed,
# as a long DONE would leave them. WAKE runs from the reset at 1 us to about 17 us.
DRAIN = """
* drain every boost capacitor during WAKE
Vdrain drain_gate 0 pwl(0 0 6u 0 6.1u {vdd_boost} 11u {vdd_boost} 11.1u 0)
""" + "".join(f"Xdrain_{name} xafe.{name}.top drain_gate xafe.{name}.bottom 0 sg13_hv_nmos w=1u l=0.45u\n"
              for name in SWITCHES)


def drained_deck(resistance, vdd, temperature, start):
    """The conversion deck with the drain transistors before its control block."""
    text = convert.conversion_deck(resistance, 32, vdd, temperature, start)
    drain = DRAIN.replace("{vdd_boost}", f"{vdd + 1.0:.3f}")
    if text.count(".control") != 1 or text.count("rusage time") != 1:
        raise spice.SimulationError("the conversion deck has no single control block")
    text = text.replace(".control", drain + "\n.control\nsave v(xafe.xhold.gate) v(xafe.vth)")
    probes = ("meas tran hold_gate_drained find v(xafe.xhold.gate) at=15u\n"
              "meas tran hold_gate_recharged find v(xafe.xhold.gate) at=25u\n")
    return text.replace("rusage time", probes + "rusage time")


def main():
    vdd = float(spice.environment("SIGNOFF_VDD"))
    temperature = float(spice.environment("SIGNOFF_TEMP"))
    folder = pathlib.Path(spice.environment("SIGNOFF_DIR"))

    # Start the three conversions from the same settled gain stage
    start = gain_stage.settled_start(folder / "threshold", RESISTANCE, 32, vdd, temperature)
    off = dict(start)
    off["xafe.vth"] = start["xafe.vth"] + HOLD_ERROR
    runs = {"settled": convert.launch(folder / "settled", RESISTANCE,
                                      convert.conversion_deck(RESISTANCE, 32, vdd, temperature, start)),
            "drained": convert.launch(folder / "drained", RESISTANCE,
                                      drained_deck(RESISTANCE, vdd, temperature, start)),
            "hold_off": convert.launch(folder / "hold_off", RESISTANCE,
                                       convert.conversion_deck(RESISTANCE, 32, vdd, temperature, off))}
    with spice.stop_on_failure(runs):
        logs = {name: spice.finish(folder / name, process) for name, process in runs.items()}

    # Compare each with the settled one
    results = {}
    for name, log in logs.items():
        result = convert.evaluate(folder / name, vdd)
        results[name] = result
        width = result["t1"] - result["t2"]
        print(f"{name}: t1 {result['t1'] * 1e6:.4f} us, t2 {result['t2'] * 1e6:.4f} us, "
              f"width {width / convert.CLOCK_PERIOD:.2f} counts, CODE {result['code']}, ERR {result['err']}, "
              f"{spice.cpu_seconds(log):.1f} CPU seconds", flush=True)
    gates = offset_figures(logs["drained"], ["hold_gate_drained", "hold_gate_recharged"])
    print(f"drained: hold switch gate {gates['hold_gate_drained']:.4f} V at 15 us (drained), "
          f"{gates['hold_gate_recharged']:.4f} V at 25 us (after the recharge clocks)", flush=True)
    for name, figure in (("drained", "boost"), ("hold_off", "hold_off")):
        difference = results[name]["code"] - results["settled"]["code"]
        print(f"{figure}_code_difference = {abs(difference)}")
        if abs(difference) > 1 or results[name]["err"]:
            print(f"FAIL the {name} conversion differs by {difference} counts or raised ERR", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
