"""Temperature drift of the 100k width after a trim search at 27 C."""
import pathlib
import sys

from beard import convert, measure, spice

RESISTANCE = 100e3
TEMPERATURES = (0, 27, 70)
CODES = range(64)


def offset_deck():
    """Gain stage at 100k and 27 C, input offset printed for every trim code."""
    lines = ["Vsupply supply 0 {vdd}", "Rsupply supply vdda 10", "Rsense sense 0 100k", "Csense sense 0 20p",
             "XBIAS vdda 0 sense iramp vbp vbpc betamult", "Vramp iramp 0 0.3",
             "XOTA vdda 0 sense tap vref foldp foldn vbp vbpc gain_ota", "XDIV vref tap 0 gain_divider",
             "XTRIM vdda 0 t0 t1 t2 t3 t4 t5 foldp foldn vbp vbpc trim_dac",
             "Chold vref 0 2.2p"]
    lines += [f"Vtrim{bit} t{bit} 0 0" for bit in range(6)]
    lines += [".control", "let code = 0", f"while code < {len(CODES)}"]
    for bit in range(6):
        lines.append(f"  let level = floor(code / {2 ** bit}) - 2 * floor(code / {2 ** (bit + 1)})")
        lines.append(f"  alter Vtrim{bit} = $&level * {{vdd_value}}")
    lines += ["  op", "  let offset_mv = 1000 * (v(vref) / 10 - v(sense))",
              "  echo \"trim $&code offset $&offset_mv\"", "  let code = code + 1", "end", ".endc"]
    return "\n".join(lines)


def offsets_from_log(log):
    """Offset in millivolts for every code, from the echo lines."""
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "trim" and fields[2] == "offset":
            found[int(float(fields[1]))] = float(fields[3])
    missing = [code for code in CODES if code not in found]
    if missing:
        raise measure.MeasureError(f"no offset printed for codes {missing[:5]}")
    return found


def nearest_zero(offsets):
    """The code whose offset is smallest in magnitude; the lower code wins a tie."""
    if not offsets:
        raise measure.MeasureError("no offsets to search")
    return min(sorted(offsets), key=lambda code: abs(offsets[code]))


def drift_ppm_per_c(widths):
    """Width change from 0 to 70 C over 70 K, relative to the 27 C width, in ppm/C."""
    return (widths[70] - widths[0]) / (70.0 * widths[27]) * 1e6


def main():
    vdd = float(spice.environment("SIGNOFF_VDD"))
    folder = pathlib.Path(spice.environment("SIGNOFF_DIR"))

    # Search the trim code at 27 C
    print("searching the trim code at 27 C", flush=True)
    text = spice.deck("BEARD trim search", ".temp 27\n" + offset_deck().replace("{vdd_value}", f"{vdd}"), {})
    log = spice.finish(folder / "trim", spice.start(folder / "trim", text))
    offsets = offsets_from_log(log)
    code = nearest_zero(offsets)
    print(f"trim code {code}: offset {offsets[code]:.4f} mV (mid-code {offsets[32]:.4f} mV)", flush=True)

    # Convert 100k at three temperatures
    runs = {}
    for temperature in TEMPERATURES:
        print(f"starting the 100k conversion at {temperature} C", flush=True)
        runs[temperature] = spice.start(folder / f"{temperature}C",
                                        convert.conversion_deck(RESISTANCE, code, vdd, temperature))
    widths = {}
    for temperature, process in runs.items():
        log = spice.finish(folder / f"{temperature}C", process)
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
