"""Gain-stage offset and trim search."""
import math
import os
import pathlib
import resource
import sys

from beard.gain_stage import CODES, GAIN_NODES, SolveError, code_bits, run_deck, spiceinit, stage_deck

MID_CODE = 32
WINDOW = 2
STEP_TEMPERATURES = (0, 27, 70)


def find_trim(measure, codes=CODES, window=WINDOW):
    """Code whose offset is nearest zero, for an offset that rises with the code.

    Bisection finds the first code at or above zero, then the codes within
    window of it are compared, so a small step backwards at a major carry
    still gives the best code. A tie goes to the lower code.
    """
    offsets = {}

    def offset(code):
        if code not in offsets:
            value = measure(code)
            if value is None or not isinstance(value, (int, float)) or math.isnan(value):
                raise SolveError(f"no offset for code {code}")
            offsets[code] = float(value)
        return offsets[code]

    # bisect for the first code at or above zero
    low, high = 0, codes - 1
    while low < high:
        middle = (low + high) // 2
        if offset(middle) < 0.0:
            low = middle + 1
        else:
            high = middle

    # compare the neighbours
    best_code = None
    for code in range(max(0, low - window), min(codes, low + window + 1)):
        if best_code is None or abs(offset(code)) < abs(offset(best_code)):
            best_code = code
    return best_code, offsets[best_code], dict(offsets)


def offset_control(temperature, nodes=GAIN_NODES):
    out, tap, sense = (f"v({nodes[name]})" for name in ("out", "tap", "sense"))
    # Reach a corner temperature by a sweep from 27 C, because a cold operating point alone failed to converge.
    if round(temperature) == 27:
        lines = ["op", f"let offset_mv = 1000 * ({tap} - {sense})", f"let gain = {out} / {sense}",
                 f"let sense_mv = 1000 * {sense}"]
    else:
        lines = [f"dc temp 27 {temperature:g} {-1 if temperature < 27 else 1}",
                 f"let last = length({tap}) - 1",
                 f"let sweep = 1000 * ({tap} - {sense})",
                 "let offset_mv = sweep[last]",
                 f"let ratio = {out} / {sense}",
                 "let gain = ratio[last]",
                 f"let sense = 1000 * {sense}",
                 "let sense_mv = sense[last]"]
    lines += ['echo "offset_mv = $&offset_mv"', 'echo "gain = $&gain"', 'echo "sense_mv = $&sense_mv"']
    return "\n".join(lines)


def step_control(vdd):
    # Sweep the temperature from 27 C to each end, so every point starts from its neighbour.
    lines = []
    for code in (0, CODES - 1):
        for bit, level in enumerate(code_bits(code, vdd)):
            lines.append(f"alter VT{bit} dc={level}")
        for temperature in STEP_TEMPERATURES:
            if temperature == 27:
                lines.append("op")
                lines.append(f"let offset_{temperature}_{code} = 1000 * (v(TAP) - v(SENSE))")
            else:
                lines.append(f"dc temp 27 {temperature} {-3 if temperature < 27 else 3}")
                lines.append("let sweep = 1000 * (v(TAP) - v(SENSE))")
                lines.append(f"let offset_{temperature}_{code} = sweep[length(sweep) - 1]")
            lines.append(f'echo "offset_{temperature}c_code{code}_mv = $&offset_{temperature}_{code}"')
    return "\n".join(lines)


def main():
    directory = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    directory.mkdir(parents=True, exist_ok=True)
    spiceinit(directory)

    def measure(code):
        figures = run_deck(directory, f"offset_code{code:02d}", stage_deck(header, netlist, vdd, code, offset_control(temperature)),
                           ["offset_mv", "gain", "sense_mv"])
        print(f"code {code:2d}: offset {figures['offset_mv']:+.4f} mV, gain {figures['gain']:.5f}", flush=True)
        return figures["offset_mv"]

    # measure mid-code, then search
    print(f"offset bench, sample seed {os.environ.get('SIGNOFF_SEED', 'none')}, corner {os.environ.get('SIGNOFF_CORNER', 'none')}",
          flush=True)
    untrimmed = measure(MID_CODE)
    code, trimmed, offsets = find_trim(lambda c: untrimmed if c == MID_CODE else measure(c))
    print(f"search took {len(offsets)} codes", flush=True)

    # step over the range at three temperatures
    names = [f"offset_{t}c_code{c}_mv" for t in STEP_TEMPERATURES for c in (0, CODES - 1)]
    ends = run_deck(directory, "offset_step", stage_deck(header, netlist, vdd, 0, step_control(vdd)), names)
    print(f"offset_untrimmed_mv = {untrimmed:.5g}")
    print(f"offset_trimmed_mv = {abs(trimmed):.5g}")
    print(f"trim_code = {code}")
    for temperature in STEP_TEMPERATURES:
        step = (ends[f"offset_{temperature}c_code{CODES - 1}_mv"] - ends[f"offset_{temperature}c_code0_mv"]) / (CODES - 1)
        print(f"dac_step_{temperature}c_mv = {step:.5g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (SolveError, KeyError, OSError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
